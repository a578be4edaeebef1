# ff_hot_low_supply

## duty_cycle

    signoff sim runs/crossings/crossings.toml duty_cycle --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/duty_cycle
    exit 0

    duty_cycle ff_hot_low_supply: wake_high_min=1.2056, wake_high_max=1.2056, high_half_min=1.2073, high_half_max=1.2073, low_half_min=1.1939, low_half_max=1.1955, low_tenth_min=1.2051, low_tenth_max=1.2062, asleep_min_v=0.0064755, rewake_min=1.2056, rewake_max=1.2056, error_mv=7.33
    row function_typical, met on the schematic: 7.33 mV (at most 50) at ff_hot_low_supply
    row function, met on the schematic: 7.33 mV (at most 50) at ff_hot_low_supply

## regulation

    signoff sim runs/crossings/crossings.toml regulation --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/regulation
    exit 0

    regulation ff_hot_low_supply vdd=1.6: high_half_min=1.2073, high_half_max=1.2073, high_full_min=1.2056, high_full_max=1.2056, low_half_min=1.1995, low_half_max=1.2006, low_none_min=1.2088, low_none_max=1.2091, vout_min_v=1.1995, vout_max_v=1.2091
    regulation ff_hot_low_supply vdd=1.95: high_half_min=1.2078, high_half_max=1.2078, high_full_min=1.2061, high_full_max=1.2061, low_half_min=1.2003, low_half_max=1.2014, low_none_min=1.2255, low_none_max=1.2293, vout_min_v=1.2003, vout_max_v=1.2293
    row vout_low, met on the schematic: 1.19949 V (at least 1.15) at ff_hot_low_supply vdd=1.6; 2 values from 1.1995 to 1.2003
    row vout_high, met on the schematic: 1.22934 V (at most 1.25) at ff_hot_low_supply vdd=1.95; 2 values from 1.2091 to 1.2293

## stability

    signoff sim runs/crossings/crossings.toml stability --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/stability
    exit 0

    stability ff_hot_low_supply: settled_high=8.9196e-07, settled_low=8.9196e-07, crossing=5961.4..9.464e+05, phase_at=-136.17..-91.268, bias_op_error=3.2696e-05, pm_hs_deg=52.071, pm_lp_deg=73.125, pm_hs_noload_deg=43.832
    row pm_high_speed, met on the schematic: 52.0714 deg (at least 45) at ff_hot_low_supply
    row pm_low_power, met on the schematic: 73.1254 deg (at least 45) at ff_hot_low_supply

## current_limit

    signoff sim runs/crossings/crossings.toml current_limit --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/current_limit
    exit 0

    current_limit ff_hot_low_supply: idle_ua=0.00081035, tripped=5.1728e-05, trip_ma=3.0909, held_vout=0.64019, pm_deg=119.04
    row pm_current_limit, met on the schematic: 119.04 deg (at least 45) at ff_hot_low_supply

## load_step

    signoff sim runs/crossings/crossings.toml load_step --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/load_step
    exit 0

    load_step ff_hot_low_supply: before=1.2073, lowest=1.1815, undershoot_mv=25.858
    row undershoot, met on the schematic: 25.858 mV (at most 180) at ff_hot_low_supply

## wake

    signoff sim runs/crossings/crossings.toml wake --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/wake
    exit 0

    wake ff_hot_low_supply: en_rise=5.005e-06, final=1.2056, entered=7.4527e-06, peak=1.2062, supply_peak=-0.0026043, inrush_ma=2.6043, wake_us=2.4477
    row wake_time, met on the schematic: 2.447681 us (at most 5) at ff_hot_low_supply
    row inrush, met on the schematic: 2.604281 mA (at most 6) at ff_hot_low_supply

## psrr

    signoff sim runs/crossings/crossings.toml psrr --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/psrr
    exit 0

    psrr ff_hot_low_supply: settled=8.9193e-07, rejection_at=39.799, bias_op_error=1.3041e-06, psrr_db=39.799
    psrr ff_hot_low_supply temp=85: settled=8.9193e-07, rejection_at=39.799, bias_op_error=1.3041e-06, psrr_db=39.799
    row psrr, met on the schematic: 39.7988 dB (at least 34) at ff_hot_low_supply
    row psrr_hot, met on the schematic: 39.7988 dB (at least 34) at ff_hot_low_supply temp=85

## quiescent

    signoff sim runs/crossings/crossings.toml quiescent --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/quiescent
    exit 0

    quiescent ff_hot_low_supply: high_ground=4.3783e-05, low_ground=1.3994e-05, low_start=1.3995e-05, low_end=1.3994e-05, iq_hs_ua=43.783, iq_lp_ua=13.994, iq_lp_drift_ua=-0.00098
    row iq_low_power, met on the schematic: 13.99441 uA (at most 30) at ff_hot_low_supply
    row iq_high_speed, met on the schematic: 43.78285 uA (at most 150) at ff_hot_low_supply

## divider

    signoff sim runs/crossings/crossings.toml divider --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/divider
    exit 0

    divider ff_hot_low_supply: forced=-5.1433e-06, pass_leak=2.0774e-06, idiv_ua=7.2207
    row divider_current, met on the schematic: 7.220671 uA (at least 5, at most 10) at ff_hot_low_supply

## bias_start

    signoff sim runs/crossings/crossings.toml bias_start --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/bias_start
    exit 0

    bias_start ff_hot_low_supply: edge_final=8.9197e-07, fast_final=8.9197e-07, en_rise=5.005e-06, edge_started=5.0672e-06, fast_started=1.0818e-06, vout_peak_v=1.2902, start_edge_us=0.062218, start_fast_us=0.081755, zero_start_ratio=1, start_us=0.081755
    row bias_startup, met on the schematic: 0.081755 us (at most 2) at ff_hot_low_supply
    row vout_peak, met on the schematic: 1.290158 V (at most 1.35) at ff_hot_low_supply

## bias_ramp

    signoff sim runs/crossings/crossings.toml bias_ramp --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/bias_ramp
    exit 0

    bias_ramp ff_hot_low_supply: final=8.9197e-07, started=0.0069584, near_end=0.0098, lag_us=-2841.7, start_us=0
    row bias_ramp_startup, met on the schematic: 0 us (at most 2) at ff_hot_low_supply

## shutdown

    signoff sim runs/crossings/crossings.toml shutdown --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/shutdown
    exit 0

    shutdown ff_hot_low_supply temp=85: leak=-5.6565e-06, leak_ua=5.6565
    row shutdown_leakage, missed on the schematic: 5.656521 uA (at most 2) at ff_hot_low_supply temp=85

## handover

    signoff sim runs/crossings/crossings.toml handover --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/handover
    exit 0

    handover ff_hot_low_supply: vout_min_v=1.1815, vout_max_v=1.2308
    row handover_low, met on the schematic: 1.181463 V (at least 1.15) at ff_hot_low_supply
    row handover_high, met on the schematic: 1.230752 V (at most 1.25) at ff_hot_low_supply

## lp_step

    signoff sim runs/crossings/crossings.toml lp_step --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/lp_step
    exit 1

    lp_step ff_hot_low_supply: vout_min_v=0.91254, vout_max_v=1.4428
    row lp_step_low, missed on the schematic: 0.9125373 V (at least 1.15) at ff_hot_low_supply
    row lp_step_high, missed on the schematic: 1.442846 V (at most 1.25) at ff_hot_low_supply
