# Duty record cases

The tests simulate good.sp once per run (`ngspice -b good.sp`, ngspice-45), since its binary output
is a waveform and is not committed. It holds two cycles of en high for 20 us
of every 40 us, with an output that settles at 1.21 V through 0.5 us, so its wake time is 0.5 us
times ln 50, 1.956 us, and its settled error 10 mV. The supply draws 1 mA while en is high and 1 uA
always. The tests cut, rename and corrupt copies of its duty.raw for the garbled cases.

| Log | Expected result |
|---|---|
| good.log | the figures of a run that wrote duty.raw from good.sp |
| truncated.log | OutputError, cut before the end marker |
| garbled.log | OutputError, a letter in the digits of the point count |
| aborted.log | a recorded simulation failure, the transient's timestep too small |
