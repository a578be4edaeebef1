# ff_hot_passives_high

## duty_cycle

    signoff sim runs/crossings/crossings.toml duty_cycle --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/duty_cycle
    exit 0

    duty_cycle ff_hot_passives_high: wake_high_min=1.201, wake_high_max=1.201, high_half_min=1.2015, high_half_max=1.2015, low_half_min=1.2014, low_half_max=1.2014, low_tenth_min=1.2018, low_tenth_max=1.2018, asleep_min_v=1.4784e-07, rewake_min=1.201, rewake_max=1.201, error_mv=1.85
    row function_typical, met on the schematic: 1.85 mV (at most 50) at ff_hot_passives_high
    row function, met on the schematic: 1.85 mV (at most 50) at ff_hot_passives_high

## regulation

    signoff sim runs/crossings/crossings.toml regulation --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/regulation
    exit 0

    regulation ff_hot_passives_high vdd=1.6: high_half_min=1.2015, high_half_max=1.2015, high_full_min=1.2009, high_full_max=1.2009, low_half_min=1.2013, low_half_max=1.2013, low_none_min=1.203, low_none_max=1.203, high_half_early=1.2015, high_half_late=1.2015, high_full_early=1.2009, high_full_late=1.2009, low_half_early=1.2013, low_half_late=1.2013, low_none_early=1.203, low_none_late=1.203, drift_mv=0, boost_high_half=0.11894, boost_high_full=0.10245, boost_low_half=0.11847, boost_low_none=0.16408, boost_idle_na=0.16408, vout_min_v=1.2009, vout_max_v=1.2029
    regulation ff_hot_passives_high vdd=1.95: high_half_min=1.2015, high_half_max=1.2015, high_full_min=1.201, high_full_max=1.201, low_half_min=1.2014, low_half_max=1.2014, low_none_min=1.2029, low_none_max=1.2029, high_half_early=1.2015, high_half_late=1.2015, high_full_early=1.201, high_full_late=1.201, low_half_early=1.2014, low_half_late=1.2014, low_none_early=1.2029, low_none_late=1.2029, drift_mv=0, boost_high_half=0.18523, boost_high_full=0.16398, boost_low_half=0.1844, boost_low_none=0.2415, boost_idle_na=0.2415, vout_min_v=1.201, vout_max_v=1.2029
    row vout_low, met on the schematic: 1.20095 V (at least 1.15) at ff_hot_passives_high vdd=1.6; 2 values from 1.2009 to 1.201
    row vout_high, met on the schematic: 1.20295 V (at most 1.25) at ff_hot_passives_high vdd=1.6; 2 values from 1.2029 to 1.2029

## stability

    signoff sim runs/crossings/crossings.toml stability --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/stability
    exit 0

    stability ff_hot_passives_high: settled=2.0103e-07..1.7368e-05, start_value=-7.4344e-08..1.95, crossing=11768..8.7651e+05, phase_at=-147.62..-107.55, tail_op_error=0.084104, pm_hs_deg=70.002, pm_hs_light_deg=62.003, pm_lp_deg=62.053, pm_hs_noload_deg=32.38
    row pm_high_speed, met on the schematic: 70.0017 deg (at least 45) at ff_hot_passives_high
    row pm_low_power, met on the schematic: 62.0527 deg (at least 45) at ff_hot_passives_high
    row pm_hs_light, met on the schematic: 62.0033 deg (at least 45) at ff_hot_passives_high

## current_limit

    signoff sim runs/crossings/crossings.toml current_limit --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/current_limit
    exit 0

    current_limit ff_hot_passives_high: idle_ua=0.0003852, tripped=5.3774e-05, trip_ma=3.1804, held_vout=0.35555, pm_deg=124.74
    row pm_current_limit, met on the schematic: 124.74 deg (at least 45) at ff_hot_passives_high

## load_step

    signoff sim runs/crossings/crossings.toml load_step --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/load_step
    exit 0

    load_step ff_hot_passives_high: before=1.2015, lowest=1.1608, undershoot_mv=40.715
    row undershoot, met on the schematic: 40.715 mV (at most 180) at ff_hot_passives_high

## wake

    signoff sim runs/crossings/crossings.toml wake --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/wake
    exit 0

    wake ff_hot_passives_high vdd=1.6: en_rise=5.005e-06, final=1.2009, entered=8.5903e-06, peak=1.2056, supply_peak=-0.0026683, inrush_ma=2.6683, wake_us=3.5853
    wake ff_hot_passives_high vdd=1.8: en_rise=5.005e-06, final=1.201, entered=8.4786e-06, peak=1.2062, supply_peak=-0.0027016, inrush_ma=2.7016, wake_us=3.4736
    wake ff_hot_passives_high vdd=1.95: en_rise=5.005e-06, final=1.201, entered=8.3676e-06, peak=1.2066, supply_peak=-0.0027276, inrush_ma=2.7276, wake_us=3.3625
    row wake_time, met on the schematic: 3.585255 us (at most 5) at ff_hot_passives_high vdd=1.6; 3 values from 3.3625 to 3.5853
    row inrush, met on the schematic: 2.727609 mA (at most 6) at ff_hot_passives_high vdd=1.95; 3 values from 2.6683 to 2.7276

## psrr

    signoff sim runs/crossings/crossings.toml psrr --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/psrr
    exit 0

    psrr ff_hot_passives_high: settled=8.1809e-07, start_value=1.4057e-05..1.95, rejection_at=39.147, bias_op_error=0.00017976, psrr_db=39.147
    psrr ff_hot_passives_high temp=85: settled=8.1809e-07, start_value=1.4057e-05..1.95, rejection_at=39.147, bias_op_error=0.00017976, psrr_db=39.147
    row psrr, met on the schematic: 39.14707 dB (at least 34) at ff_hot_passives_high
    row psrr_hot, met on the schematic: 39.14707 dB (at least 34) at ff_hot_passives_high temp=85

## quiescent

    signoff sim runs/crossings/crossings.toml quiescent --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/quiescent
    exit 0

    quiescent ff_hot_passives_high: full_ground=0.00012732, high_ground=3.0955e-05, low_ground=1.9756e-05, low_start=1.9756e-05, low_end=1.9756e-05, ground_full_ua=127.32, iq_hs_ua=30.955, iq_lp_ua=19.756, iq_lp_drift_ua=-1e-05
    row iq_low_power, met on the schematic: 19.75563 uA (at most 30) at ff_hot_passives_high
    row iq_high_speed, met on the schematic: 30.95508 uA (at most 150) at ff_hot_passives_high

## divider

    signoff sim runs/crossings/crossings.toml divider --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/divider
    exit 0

    divider ff_hot_passives_high: forced=-6.3423e-06, pass_leak=4.5159e-10, idiv_ua=6.3428
    row divider_current, met on the schematic: 6.342799 uA (at least 5, at most 10) at ff_hot_passives_high

## bias_start

    signoff sim runs/crossings/crossings.toml bias_start --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/bias_start
    exit 0

    bias_start ff_hot_passives_high: edge_final=8.1821e-07, fast_final=8.1819e-07, en_rise=5.005e-06, edge_started=5.0392e-06, fast_started=9.3736e-07, vout_peak_v=1.2904, edge_limit_final=8.3622e-07, fast_limit_final=8.3621e-07, edge_limit_started=5.0404e-06, fast_limit_started=9.8633e-07, start_edge_us=0.034203, start_fast_us=-0.062645, limit_edge_us=0.035384, limit_fast_us=-0.013666, zero_start_ratio=0.99997, zero_limit_ratio=1, start_us=0.034203, ilim_start_us=0.035384
    bias_start ff_hot_passives_high vdd=1.6: edge_final=7.7596e-07, fast_final=7.7596e-07, en_rise=5.005e-06, edge_started=5.0859e-06, fast_started=1.0942e-06, vout_peak_v=1.3195, edge_limit_final=8.1036e-07, fast_limit_final=8.1036e-07, edge_limit_started=5.1041e-06, fast_limit_started=1.1425e-06, start_edge_us=0.08082, start_fast_us=0.094163, limit_edge_us=0.099049, limit_fast_us=0.14254, zero_start_ratio=1, zero_limit_ratio=1, start_us=0.094163, ilim_start_us=0.14254
    bias_start ff_hot_passives_high vdd=1.8: edge_final=7.9966e-07, fast_final=7.9965e-07, en_rise=5.005e-06, edge_started=5.0516e-06, fast_started=9.9432e-07, vout_peak_v=1.2884, edge_limit_final=8.2513e-07, fast_limit_final=8.2513e-07, edge_limit_started=5.0571e-06, fast_limit_started=1.0381e-06, start_edge_us=0.046528, start_fast_us=-0.0056801, limit_edge_us=0.052105, limit_fast_us=0.038099, zero_start_ratio=0.99998, zero_limit_ratio=1, start_us=0.046528, ilim_start_us=0.052105
    bias_start ff_hot_passives_high vdd=1.95: edge_final=8.1821e-07, fast_final=8.1819e-07, en_rise=5.005e-06, edge_started=5.0392e-06, fast_started=9.3736e-07, vout_peak_v=1.2904, edge_limit_final=8.3622e-07, fast_limit_final=8.3621e-07, edge_limit_started=5.0404e-06, fast_limit_started=9.8633e-07, start_edge_us=0.034203, start_fast_us=-0.062645, limit_edge_us=0.035384, limit_fast_us=-0.013666, zero_start_ratio=0.99997, zero_limit_ratio=1, start_us=0.034203, ilim_start_us=0.035384
    row bias_startup, met on the schematic: 0.034203 us (at most 2) at ff_hot_passives_high
    row vout_peak, met on the schematic: 1.29044 V (at most 1.35) at ff_hot_passives_high
    row ilim_startup, met on the schematic: 0.142542 us (at most 1) at ff_hot_passives_high vdd=1.6; 3 values from 0.035384 to 0.14254

## bias_ramp

    signoff sim runs/crossings/crossings.toml bias_ramp --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/bias_ramp
    exit 0

    bias_ramp ff_hot_passives_high: final=8.1819e-07, started=0.0065488, near_end=0.0098, lag_us=-3251.2, start_us=0
    row bias_ramp_startup, met on the schematic: 0 us (at most 2) at ff_hot_passives_high

## shutdown

    signoff sim runs/crossings/crossings.toml shutdown --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/shutdown
    exit 0

    shutdown ff_hot_passives_high temp=85: floating_leak=-1.1184e-08, held_leak=-6.457e-09, floating_vout=0.041792, floating_ua=0.011184, held_ua=0.006457, leak_ua=0.011184
    row shutdown_leakage, met on the schematic: 0.01118377 uA (at most 2) at ff_hot_passives_high temp=85

## handover

    signoff sim runs/crossings/crossings.toml handover --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/handover
    exit 0

    handover ff_hot_passives_high: vout_min_v=1.1608, vout_max_v=1.2443
    row handover_low, met on the schematic: 1.160803 V (at least 1.15) at ff_hot_passives_high
    row handover_high, met on the schematic: 1.244337 V (at most 1.25) at ff_hot_passives_high

## lp_step

    signoff sim runs/crossings/crossings.toml lp_step --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/lp_step
    exit 1

    lp_step ff_hot_passives_high: vout_min_v=1.0069, vout_max_v=1.3639
    row lp_step_low, missed on the schematic: 1.006858 V (at least 1.15) at ff_hot_passives_high
    row lp_step_high, missed on the schematic: 1.363937 V (at most 1.25) at ff_hot_passives_high

## short_circuit

    signoff sim runs/crossings/crossings.toml short_circuit --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/short_circuit
    exit 0

    short_circuit ff_hot_passives_high: before_ma=0.53095, short_peak_ma=130.83, settling_ma=2.6732, settled_ma=2.6732, short_vout=0.0024899, short_vout_mv=2.4899, short_drift=4.115e-06, short_ma=2.6732
    row short_circuit, met on the schematic: 2.673183 mA (at most 5) at ff_hot_passives_high

## model

    signoff sim runs/crossings/crossings.toml model --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/model
    exit 0

    model ff_hot_passives_high: undershoot_error_pct=0.5821, undershoot_error_signed_pct=0.5821, transistor_undershoot_mv=40.715, model_undershoot_mv=40.952, model_vout_v=1.2022, transistor_vout_v=1.2015, model_inrush_ma=2.5868, transistor_inrush_ma=2.7276, model_wake_us=3.3891, transistor_wake_us=3.3626, wake_error_pct=0.78896, wake_error_signed_pct=0.78896, pass_fit_error_pct=0.77638, copy_fit_error_pct=4.9653, pair_fit_error_pct=4.9602, limit_fit_error_pct=20.752
    row model_undershoot, met on the schematic: 0.582095 % (at most 20) at ff_hot_passives_high
    row model_vout_low, met on the schematic: 1.20219 V (at least 1.15) at ff_hot_passives_high
    row model_vout_high, met on the schematic: 1.20219 V (at most 1.25) at ff_hot_passives_high
    row model_undershoot_limit, met on the schematic: 40.952 mV (at most 180) at ff_hot_passives_high
    row model_wake_error, met on the schematic: 0.788956 % (at most 15) at ff_hot_passives_high
