settled output and ground current against load, high speed 0.5 to 2 mA, then low power 0.5 to 0 mA

.include spice/ldo.spice

* supply, reference and pins through their source impedance
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vin 0.2
vreference reference 0 0.9
rreference reference vref 10k
ven en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
ren en_drive en 1k
vmode mode_drive 0 pwl(0 {vdd} 170u {vdd} 170.01u 0)
rmode mode_drive mode 1k

* 1 nF of mim decoupling and a load in mA that fades out below 50 mV
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
bload vout 0 i = 1m * v(load_setting) * tanh(v(vout) / 0.02)

* High speed takes a new load every 20 us through a 1 us edge. The load returns to 0.5 mA at
* 150 us and mode falls at 170 us with it still drawn. Low power settles with time constants of
* tens of us and its 0.13 uA tail slews the gate slowly, so it takes a new load every 200 us
* through a 20 us edge, and holds no load for 300 us.
vload load_setting 0 pwl(0 0.5 30u 0.5 31u 0.75 50u 0.75 51u 1 70u 1 71u 1.25 90u 1.25 91u 1.5
+ 110u 1.5 111u 1.75 130u 1.75 131u 2 150u 2 151u 0.5 400u 0.5 420u 0.4 600u 0.4 620u 0.3
+ 800u 0.3 820u 0.2 1000u 0.2 1020u 0.1 1200u 0.1 1220u 0.05 1400u 0.05 1420u 0)

xdut vin 0 vref en mode vout ldo

.control
save v(vout) v(load_setting) i(vsupply)
tran 50n 1700u

* points: load in mA, mode, end of the hold in us and the averaging window in us
compose load_table values 0.5 0.75 1 1.25 1.5 1.75 2 0.5 0.4 0.3 0.2 0.1 0.05 0
compose mode_table values 1 1 1 1 1 1 1 0 0 0 0 0 0 0
compose end_table values 30 50 70 90 110 130 150 400 600 800 1000 1200 1400 1700
compose window_table values 5 5 5 5 5 5 5 20 20 20 20 20 20 20

* The settled value is the output's average over the last window of each hold, and the drift is
* that average less the one of the window before it, so a point still moving shows a drift. The
* output is printed as its offset from 1.2 V, since echo keeps six digits. The ground current is
* the supply current less the load's over the same window.
let ground_current = -i(vsupply) - 1m * v(load_setting) * tanh(v(vout) / 0.02)
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let load_ma = load_table[$point]
  let mode_flag = mode_table[$point]
  let read_end = end_table[$point] * 1e-6
  let read_start = read_end - window_table[$point] * 1e-6
  let earlier_start = read_start - window_table[$point] * 1e-6
  meas tran settled avg v(vout) from=$&read_start to=$&read_end
  meas tran earlier avg v(vout) from=$&earlier_start to=$&read_start
  let offset_mv = 1000 * (settled - 1.2)
  let drift_mv = 1000 * (settled - earlier)
  meas tran ground avg ground_current from=$&read_start to=$&read_end
  let ground_ua = 1e6 * ground
  echo point load_ma $&load_ma mode $&mode_flag offset_mv $&offset_mv drift_mv $&drift_mv ground_ua $&ground_ua
end
.endc
.end
