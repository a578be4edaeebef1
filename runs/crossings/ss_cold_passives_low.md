# ss_cold_passives_low

## duty_cycle

    signoff sim runs/crossings/crossings.toml duty_cycle --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/duty_cycle
    exit 0

    duty_cycle ss_cold_passives_low: wake_high_min=1.2034, wake_high_max=1.2034, high_half_min=1.2047, high_half_max=1.2047, low_half_min=1.1913, low_half_max=1.1946, low_tenth_min=1.2012, low_tenth_max=1.2012, asleep_min_v=1.1501e-08, rewake_min=1.2034, rewake_max=1.2034, error_mv=8.68
    row function_typical, met on the schematic: 8.68 mV (at most 50) at ss_cold_passives_low
    row function, met on the schematic: 8.68 mV (at most 50) at ss_cold_passives_low

## regulation

    signoff sim runs/crossings/crossings.toml regulation --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/regulation
    exit 0

    regulation ss_cold_passives_low vdd=1.6: high_half_min=1.2047, high_half_max=1.2047, high_full_min=1.2034, high_full_max=1.2034, low_half_min=1.1991, low_half_max=1.1996, low_none_min=1.2032, low_none_max=1.2032, vout_min_v=1.1991, vout_max_v=1.2047
    regulation ss_cold_passives_low vdd=1.95: high_half_min=1.2042, high_half_max=1.2042, high_full_min=1.2031, high_full_max=1.2031, low_half_min=1.1996, low_half_max=1.2001, low_none_min=1.2032, low_none_max=1.2032, vout_min_v=1.1996, vout_max_v=1.2042
    row vout_low, met on the schematic: 1.19909 V (at least 1.15) at ss_cold_passives_low vdd=1.6; 2 values from 1.1991 to 1.1996
    row vout_high, met on the schematic: 1.20466 V (at most 1.25) at ss_cold_passives_low vdd=1.6; 2 values from 1.2042 to 1.2047

## stability

    signoff sim runs/crossings/crossings.toml stability --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/stability
    exit 0

    stability ss_cold_passives_low: settled_high=1.1846e-06, settled_low=1.1846e-06, crossing=13363..1.78e+06, phase_at=-175.29..-92.237, bias_op_error=3.7076e-05, pm_hs_deg=47.339, pm_lp_deg=67.582, pm_hs_noload_deg=4.7148
    row pm_high_speed, met on the schematic: 47.3391 deg (at least 45) at ss_cold_passives_low
    row pm_low_power, met on the schematic: 67.5818 deg (at least 45) at ss_cold_passives_low

## current_limit

    signoff sim runs/crossings/crossings.toml current_limit --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/current_limit
    exit 0

    current_limit ss_cold_passives_low: idle_ua=9.3922e-05, tripped=9.0102e-05, trip_ma=5.0117, held_vout=0.88364, pm_deg=74.15
    row pm_current_limit, met on the schematic: 74.15 deg (at least 45) at ss_cold_passives_low

## load_step

    signoff sim runs/crossings/crossings.toml load_step --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/load_step
    exit 0

    load_step ss_cold_passives_low: before=1.2047, lowest=1.1924, undershoot_mv=12.212
    row undershoot, met on the schematic: 12.212 mV (at most 180) at ss_cold_passives_low

## wake

    signoff sim runs/crossings/crossings.toml wake --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/wake
    exit 0

    wake ss_cold_passives_low: en_rise=5.005e-06, final=1.2034, entered=7.2799e-06, peak=1.2307, left_high=7.3969e-06, supply_peak=-0.0028909, inrush_ma=2.8909, wake_us=2.3919
    row wake_time, met on the schematic: 2.39191 us (at most 5) at ss_cold_passives_low
    row inrush, met on the schematic: 2.890865 mA (at most 6) at ss_cold_passives_low

## psrr

    signoff sim runs/crossings/crossings.toml psrr --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/psrr
    exit 0

    psrr ss_cold_passives_low: settled=1.1846e-06, rejection_at=39.33, bias_op_error=2.3468e-05, psrr_db=39.33
    psrr ss_cold_passives_low temp=85: settled=1.1932e-06, rejection_at=43.436, bias_op_error=2.3169e-05, psrr_db=43.436
    row psrr, met on the schematic: 39.32955 dB (at least 34) at ss_cold_passives_low
    row psrr_hot, met on the schematic: 43.43649 dB (at least 34) at ss_cold_passives_low temp=85

## quiescent

    signoff sim runs/crossings/crossings.toml quiescent --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/quiescent
    exit 0

    quiescent ss_cold_passives_low: high_ground=5.0452e-05, low_ground=1.6658e-05, low_start=1.6658e-05, low_end=1.6658e-05, iq_hs_ua=50.452, iq_lp_ua=16.658, iq_lp_drift_ua=0
    row iq_low_power, met on the schematic: 16.65843 uA (at most 30) at ss_cold_passives_low
    row iq_high_speed, met on the schematic: 50.45223 uA (at most 150) at ss_cold_passives_low

## divider

    signoff sim runs/crossings/crossings.toml divider --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/divider
    exit 0

    divider ss_cold_passives_low: forced=-9.15e-06, pass_leak=3.3583e-14, idiv_ua=9.15
    row divider_current, met on the schematic: 9.150037 uA (at least 5, at most 10) at ss_cold_passives_low

## bias_start

    signoff sim runs/crossings/crossings.toml bias_start --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/bias_start
    exit 0

    bias_start ss_cold_passives_low: edge_final=1.1847e-06, fast_final=1.1847e-06, en_rise=5.005e-06, edge_started=5.1303e-06, fast_started=1.25e-06, vout_peak_v=1.287, start_edge_us=0.12526, start_fast_us=0.25002, zero_start_ratio=0.99999, start_us=0.25002
    row bias_startup, met on the schematic: 0.250016 us (at most 2) at ss_cold_passives_low
    row vout_peak, met on the schematic: 1.287027 V (at most 1.35) at ss_cold_passives_low

## bias_ramp

    signoff sim runs/crossings/crossings.toml bias_ramp --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/bias_ramp
    exit 0

    bias_ramp ss_cold_passives_low: final=1.1847e-06, started=0.0080024, near_end=0.0098001, lag_us=-1797.7, start_us=0
    row bias_ramp_startup, met on the schematic: 0 us (at most 2) at ss_cold_passives_low

## shutdown

    signoff sim runs/crossings/crossings.toml shutdown --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/shutdown
    exit 0

    shutdown ss_cold_passives_low temp=85: leak=-3.2446e-07, leak_ua=0.32446
    row shutdown_leakage, met on the schematic: 0.3244554 uA (at most 2) at ss_cold_passives_low temp=85

## handover

    signoff sim runs/crossings/crossings.toml handover --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/handover
    exit 0

    handover ss_cold_passives_low: vout_min_v=1.1893, vout_max_v=1.2149
    row handover_low, met on the schematic: 1.189274 V (at least 1.15) at ss_cold_passives_low
    row handover_high, met on the schematic: 1.214896 V (at most 1.25) at ss_cold_passives_low

## lp_step

    signoff sim runs/crossings/crossings.toml lp_step --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/lp_step
    exit 1

    lp_step ss_cold_passives_low: vout_min_v=1.0018, vout_max_v=1.3615
    row lp_step_low, missed on the schematic: 1.001835 V (at least 1.15) at ss_cold_passives_low
    row lp_step_high, missed on the schematic: 1.36154 V (at most 1.25) at ss_cold_passives_low
