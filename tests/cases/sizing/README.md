# Sizing deck cases

loop.cir is a loop of two integrators that stands in for the regulator under the sizing deck's own
wake-up and PSRR lines (`sizing.ldo.wake_lines` and `sizing.ldo.psrr_lines`), which tests/test_sizing_deck.py
runs on it unchanged. Its elements carry the names that those lines alter: vsupply, ven, vmode, vload
and rresistive.

An error transconductance g_error integrates target minus vout on c_integrator, and a pass
transconductance g_pass draws its current from vin into c_out, which rresistive (600 ohm during the
wake-up) and r_damping load. The output follows the target with

    vout / target = wn^2 / (s^2 + 2 zeta wn s + wn^2),  wn^2 = g_error g_pass / (c_integrator c_out),
    2 zeta wn = (1 / 600 ohm + 1 / r_damping) / c_out,

so the damping sets whether the wake-up overshoots, and the integrator settles it at the target
exactly. The supply reaches vout only through r_couple, so at 10 kHz

    vout / vin = (1 / r_couple) / (s c_out + g_load + 1 / r_couple + g_error g_pass / (s c_integrator)),

where g_load is the conductance of rresistive and r_damping together.

The test computes both answers from these state equations and compares them with what the lines print.

| Case | Damping | Target | Known answer |
|---|---|---|---|
| overdamped | 1.2 | 1.2 V from en | a wake time of about 3.2 us, from a monotonic rise |
| overshoot | 0.6 | 1.2 V from en | a 9.5 % overshoot; the wake ends where the output falls back into the band |
| undershoot | 0.456 | 1.2 V from en | 20 % over, 4 % under, 0.8 % over: the wake ends where it rises back into the band |
| low, high | 1.2 | 1.1 and 1.3 V | no figure: the settled output is outside 1.15 to 1.25 V |
| dead | 1.2 | 0 V | no figure: the output never starts |
| early | 1.2, ten times faster | 1.2 V with the supply's ramp | no figure: the band is reached before en |
| psrr | 1.2 | 1.2 V | a rejection of about 60 dB at 10 kHz through an r_couple of 10 kOhm, 6 dB less through 5 kOhm |
