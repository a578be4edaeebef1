# ff_hot_passives_high

## duty_cycle

    signoff sim runs/crossings/crossings.toml duty_cycle --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/duty_cycle
    exit 0

    duty_cycle ff_hot_passives_high: wake_high_min=1.206, wake_high_max=1.206, high_half_min=1.2077, high_half_max=1.2077, low_half_min=1.1955, low_half_max=1.1967, low_tenth_min=1.2064, low_tenth_max=1.2086, asleep_min_v=0.016523, rewake_min=1.206, rewake_max=1.206, error_mv=8.6
    row function_typical, met on the schematic: 8.6 mV (at most 50) at ff_hot_passives_high
    row function, met on the schematic: 8.6 mV (at most 50) at ff_hot_passives_high

## regulation

    signoff sim runs/crossings/crossings.toml regulation --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/regulation
    exit 1

    regulation ff_hot_passives_high vdd=1.6: high_half_min=1.2072, high_half_max=1.2072, high_full_min=1.2055, high_full_max=1.2055, low_half_min=1.1991, low_half_max=1.2001, low_none_min=1.2119, low_none_max=1.2198, vout_min_v=1.1991, vout_max_v=1.2198
    regulation ff_hot_passives_high vdd=1.95: high_half_min=1.2077, high_half_max=1.2077, high_full_min=1.206, high_full_max=1.206, low_half_min=1.1999, low_half_max=1.2009, low_none_min=1.2462, low_none_max=1.258, vout_min_v=1.1999, vout_max_v=1.258
    row vout_low, met on the schematic: 1.19915 V (at least 1.15) at ff_hot_passives_high vdd=1.6; 2 values from 1.1991 to 1.1999
    row vout_high, missed on the schematic: 1.258 V (at most 1.25) at ff_hot_passives_high vdd=1.95; 2 values from 1.2198 to 1.258, 1 outside

## stability

    signoff sim runs/crossings/crossings.toml stability --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/stability
    exit 0

    stability ff_hot_passives_high: settled_high=8.182e-07, settled_low=8.1818e-07, crossing=2967.6..7.9774e+05, phase_at=-126.43..-67.979, bias_op_error=5.5921e-05, pm_hs_deg=53.569, pm_lp_deg=87.621, pm_hs_noload_deg=112.02
    row pm_high_speed, met on the schematic: 53.5688 deg (at least 45) at ff_hot_passives_high
    row pm_low_power, met on the schematic: 87.6214 deg (at least 45) at ff_hot_passives_high

## current_limit

    signoff sim runs/crossings/crossings.toml current_limit --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/current_limit
    exit 0

    current_limit ff_hot_passives_high: idle_ua=0.0010736, tripped=4.657e-05, trip_ma=2.831, held_vout=0.60144, pm_deg=125.96
    row pm_current_limit, met on the schematic: 125.96 deg (at least 45) at ff_hot_passives_high

## load_step

    signoff sim runs/crossings/crossings.toml load_step --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/load_step
    exit 0

    load_step ff_hot_passives_high: before=1.2077, lowest=1.179, undershoot_mv=28.681
    row undershoot, met on the schematic: 28.681 mV (at most 180) at ff_hot_passives_high

## wake

    signoff sim runs/crossings/crossings.toml wake --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/wake
    exit 0

    wake ff_hot_passives_high: en_rise=5.005e-06, final=1.206, entered=7.7027e-06, peak=1.206, supply_peak=-0.0025604, inrush_ma=2.5604, wake_us=2.6976
    row wake_time, met on the schematic: 2.697645 us (at most 5) at ff_hot_passives_high
    row inrush, met on the schematic: 2.560366 mA (at most 6) at ff_hot_passives_high

## psrr

    signoff sim runs/crossings/crossings.toml psrr --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/psrr
    exit 0

    psrr ff_hot_passives_high: settled=8.1817e-07, rejection_at=38.17, bias_op_error=2.5367e-05, psrr_db=38.17
    psrr ff_hot_passives_high temp=85: settled=8.1817e-07, rejection_at=38.17, bias_op_error=2.5367e-05, psrr_db=38.17
    row psrr, met on the schematic: 38.16966 dB (at least 34) at ff_hot_passives_high
    row psrr_hot, met on the schematic: 38.16966 dB (at least 34) at ff_hot_passives_high temp=85

## quiescent

    signoff sim runs/crossings/crossings.toml quiescent --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/quiescent
    exit 0

    quiescent ff_hot_passives_high: high_ground=4.0834e-05, low_ground=1.284e-05, low_start=1.2806e-05, low_end=1.2865e-05, iq_hs_ua=40.834, iq_lp_ua=12.84, iq_lp_drift_ua=0.05826
    row iq_low_power, met on the schematic: 12.84 uA (at most 30) at ff_hot_passives_high
    row iq_high_speed, met on the schematic: 40.83409 uA (at most 150) at ff_hot_passives_high

## divider

    signoff sim runs/crossings/crossings.toml divider --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/divider
    exit 0

    divider ff_hot_passives_high: forced=-8.2312e-07, pass_leak=5.52e-06, idiv_ua=6.3431
    row divider_current, met on the schematic: 6.34311 uA (at least 5, at most 10) at ff_hot_passives_high

## bias_start

    signoff sim runs/crossings/crossings.toml bias_start --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/bias_start
    exit 0

    bias_start ff_hot_passives_high: edge_final=8.1821e-07, fast_final=8.1819e-07, en_rise=5.005e-06, edge_started=5.0367e-06, fast_started=9.2704e-07, vout_peak_v=1.2876, start_edge_us=0.031696, start_fast_us=-0.072959, zero_start_ratio=0.99997, start_us=0.031696
    row bias_startup, met on the schematic: 0.031696 us (at most 2) at ff_hot_passives_high
    row vout_peak, met on the schematic: 1.287638 V (at most 1.35) at ff_hot_passives_high

## bias_ramp

    signoff sim runs/crossings/crossings.toml bias_ramp --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/bias_ramp
    exit 0

    bias_ramp ff_hot_passives_high: final=8.1819e-07, started=0.0065488, near_end=0.0098, lag_us=-3251.2, start_us=0
    row bias_ramp_startup, met on the schematic: 0 us (at most 2) at ff_hot_passives_high

## shutdown

    signoff sim runs/crossings/crossings.toml shutdown --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/shutdown
    exit 0

    shutdown ff_hot_passives_high temp=85: leak=-6.753e-06, leak_ua=6.753
    row shutdown_leakage, missed on the schematic: 6.752982 uA (at most 2) at ff_hot_passives_high temp=85

## handover

    signoff sim runs/crossings/crossings.toml handover --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/handover
    exit 0

    handover ff_hot_passives_high: vout_min_v=1.179, vout_max_v=1.2342
    row handover_low, met on the schematic: 1.179039 V (at least 1.15) at ff_hot_passives_high
    row handover_high, met on the schematic: 1.234244 V (at most 1.25) at ff_hot_passives_high

## lp_step

    signoff sim runs/crossings/crossings.toml lp_step --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/lp_step
    exit 1

    lp_step ff_hot_passives_high: vout_min_v=0.94122, vout_max_v=1.4508
    row lp_step_low, missed on the schematic: 0.9412168 V (at least 1.15) at ff_hot_passives_high
    row lp_step_high, missed on the schematic: 1.450793 V (at most 1.25) at ff_hot_passives_high
