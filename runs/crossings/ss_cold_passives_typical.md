# ss_cold_passives_typical

## duty_cycle

    signoff sim runs/crossings/crossings.toml duty_cycle --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/duty_cycle
    exit 0

    duty_cycle ss_cold_passives_typical: wake_high_min=1.2033, wake_high_max=1.2033, high_half_min=1.2045, high_half_max=1.2045, low_half_min=1.192, low_half_max=1.1944, low_tenth_min=1.2011, low_tenth_max=1.2011, asleep_min_v=1.1571e-08, rewake_min=1.2033, rewake_max=1.2033, error_mv=8.04
    row function_typical, met on the schematic: 8.04 mV (at most 50) at ss_cold_passives_typical
    row function, met on the schematic: 8.04 mV (at most 50) at ss_cold_passives_typical

## regulation

    signoff sim runs/crossings/crossings.toml regulation --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/regulation
    exit 0

    regulation ss_cold_passives_typical vdd=1.6: high_half_min=1.2045, high_half_max=1.2045, high_full_min=1.2033, high_full_max=1.2033, low_half_min=1.1985, low_half_max=1.1991, low_none_min=1.2032, low_none_max=1.2033, vout_min_v=1.1985, vout_max_v=1.2045
    regulation ss_cold_passives_typical vdd=1.95: high_half_min=1.2042, high_half_max=1.2042, high_full_min=1.2031, high_full_max=1.2031, low_half_min=1.199, low_half_max=1.1997, low_none_min=1.2032, low_none_max=1.2033, vout_min_v=1.199, vout_max_v=1.2042
    row vout_low, met on the schematic: 1.19847 V (at least 1.15) at ss_cold_passives_typical vdd=1.6; 2 values from 1.1985 to 1.199
    row vout_high, met on the schematic: 1.20454 V (at most 1.25) at ss_cold_passives_typical vdd=1.6; 2 values from 1.2042 to 1.2045

## stability

    signoff sim runs/crossings/crossings.toml stability --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/stability
    exit 0

    stability ss_cold_passives_typical: settled_high=9.9943e-07, settled_low=9.9942e-07, crossing=10170..1.3928e+06, phase_at=-175.18..-91.932, bias_op_error=5.7569e-05, pm_hs_deg=50.522, pm_lp_deg=67.743, pm_hs_noload_deg=4.8228
    row pm_high_speed, met on the schematic: 50.5224 deg (at least 45) at ss_cold_passives_typical
    row pm_low_power, met on the schematic: 67.743 deg (at least 45) at ss_cold_passives_typical

## current_limit

    signoff sim runs/crossings/crossings.toml current_limit --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/current_limit
    exit 0

    current_limit ss_cold_passives_typical: idle_ua=9.4098e-05, tripped=7.4873e-05, trip_ma=4.2474, held_vout=0.80287, pm_deg=78.82
    row pm_current_limit, met on the schematic: 78.82 deg (at least 45) at ss_cold_passives_typical

## load_step

    signoff sim runs/crossings/crossings.toml load_step --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/load_step
    exit 0

    load_step ss_cold_passives_typical: before=1.2045, lowest=1.1902, undershoot_mv=14.31
    row undershoot, met on the schematic: 14.31 mV (at most 180) at ss_cold_passives_typical

## wake

    signoff sim runs/crossings/crossings.toml wake --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/wake
    exit 0

    wake ss_cold_passives_typical: en_rise=5.005e-06, final=1.2033, entered=7.869e-06, peak=1.2229, supply_peak=-0.0027433, inrush_ma=2.7433, wake_us=2.864
    row wake_time, met on the schematic: 2.863959 us (at most 5) at ss_cold_passives_typical
    row inrush, met on the schematic: 2.743265 mA (at most 6) at ss_cold_passives_typical

## psrr

    signoff sim runs/crossings/crossings.toml psrr --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/psrr
    exit 0

    psrr ss_cold_passives_typical: settled=9.9939e-07, rejection_at=39.476, bias_op_error=1.5546e-05, psrr_db=39.476
    psrr ss_cold_passives_typical temp=85: settled=1.0052e-06, rejection_at=41.304, bias_op_error=1.8057e-06, psrr_db=41.304
    row psrr, met on the schematic: 39.47611 dB (at least 34) at ss_cold_passives_typical
    row psrr_hot, met on the schematic: 41.30414 dB (at least 34) at ss_cold_passives_typical temp=85

## quiescent

    signoff sim runs/crossings/crossings.toml quiescent --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/quiescent
    exit 0

    quiescent ss_cold_passives_typical: high_ground=4.3746e-05, low_ground=1.4169e-05, low_start=1.4169e-05, low_end=1.4169e-05, iq_hs_ua=43.746, iq_lp_ua=14.169, iq_lp_drift_ua=-1e-05
    row iq_low_power, met on the schematic: 14.16889 uA (at most 30) at ss_cold_passives_typical
    row iq_high_speed, met on the schematic: 43.74569 uA (at most 150) at ss_cold_passives_typical

## divider

    signoff sim runs/crossings/crossings.toml divider --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/divider
    exit 0

    divider ss_cold_passives_typical: forced=-7.7999e-06, pass_leak=3.3582e-14, idiv_ua=7.7999
    row divider_current, met on the schematic: 7.79992 uA (at least 5, at most 10) at ss_cold_passives_typical

## bias_start

    signoff sim runs/crossings/crossings.toml bias_start --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/bias_start
    exit 0

    bias_start ss_cold_passives_typical: edge_final=9.9945e-07, fast_final=9.9943e-07, en_rise=5.005e-06, edge_started=5.1571e-06, fast_started=1.2524e-06, vout_peak_v=1.2814, start_edge_us=0.15203, start_fast_us=0.25238, zero_start_ratio=0.99998, start_us=0.25238
    row bias_startup, met on the schematic: 0.252378 us (at most 2) at ss_cold_passives_typical
    row vout_peak, met on the schematic: 1.281367 V (at most 1.35) at ss_cold_passives_typical

## bias_ramp

    signoff sim runs/crossings/crossings.toml bias_ramp --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/bias_ramp
    exit 0

    bias_ramp ss_cold_passives_typical: final=9.9943e-07, started=0.0079296, near_end=0.0098, lag_us=-1870.5, start_us=0
    row bias_ramp_startup, met on the schematic: 0 us (at most 2) at ss_cold_passives_typical

## shutdown

    signoff sim runs/crossings/crossings.toml shutdown --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/shutdown
    exit 0

    shutdown ss_cold_passives_typical temp=85: leak=-3.1111e-07, leak_ua=0.31111
    row shutdown_leakage, met on the schematic: 0.3111132 uA (at most 2) at ss_cold_passives_typical temp=85

## handover

    signoff sim runs/crossings/crossings.toml handover --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/handover
    exit 0

    handover ss_cold_passives_typical: vout_min_v=1.1902, vout_max_v=1.217
    row handover_low, met on the schematic: 1.190215 V (at least 1.15) at ss_cold_passives_typical
    row handover_high, met on the schematic: 1.216976 V (at most 1.25) at ss_cold_passives_typical

## lp_step

    signoff sim runs/crossings/crossings.toml lp_step --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/lp_step
    exit 1

    lp_step ss_cold_passives_typical: vout_min_v=0.99443, vout_max_v=1.3674
    row lp_step_low, missed on the schematic: 0.9944302 V (at least 1.15) at ss_cold_passives_typical
    row lp_step_high, missed on the schematic: 1.367421 V (at most 1.25) at ss_cold_passives_typical
