# ff_hot_passives_high

## duty_cycle

    signoff sim runs/crossings/crossings.toml duty_cycle --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/duty_cycle
    exit 0

    duty_cycle ff_hot_passives_high: wake_high_min=1.201, wake_high_max=1.201, high_half_min=1.2015, high_half_max=1.2015, low_half_min=1.2014, low_half_max=1.2014, low_tenth_min=1.2018, low_tenth_max=1.2018, asleep_min_v=1.4785e-07, rewake_min=1.201, rewake_max=1.201, error_mv=1.85
    row function_typical, met on the schematic: 1.85 mV (at most 50) at ff_hot_passives_high
    row function, met on the schematic: 1.85 mV (at most 50) at ff_hot_passives_high

## regulation

    signoff sim runs/crossings/crossings.toml regulation --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/regulation
    exit 0

    regulation ff_hot_passives_high vdd=1.6: high_half_min=1.2015, high_half_max=1.2015, high_full_min=1.2009, high_full_max=1.2009, low_half_min=1.2013, low_half_max=1.2013, low_none_min=1.203, low_none_max=1.203, high_half_early=1.2015, high_half_late=1.2015, high_full_early=1.2009, high_full_late=1.2009, low_half_early=1.2013, low_half_late=1.2013, low_none_early=1.203, low_none_late=1.203, drift_mv=0, boost_high_half=0.11892, boost_high_full=0.10246, boost_low_half=0.11849, boost_low_none=0.16504, boost_idle_na=0.16504, vout_min_v=1.2009, vout_max_v=1.203
    regulation ff_hot_passives_high vdd=1.95: high_half_min=1.2015, high_half_max=1.2015, high_full_min=1.201, high_full_max=1.201, low_half_min=1.2014, low_half_max=1.2014, low_none_min=1.2029, low_none_max=1.2029, high_half_early=1.2015, high_half_late=1.2015, high_full_early=1.201, high_full_late=1.201, low_half_early=1.2014, low_half_late=1.2014, low_none_early=1.2029, low_none_late=1.2029, drift_mv=0, boost_high_half=0.18536, boost_high_full=0.16398, boost_low_half=0.18442, boost_low_none=0.24271, boost_idle_na=0.24271, vout_min_v=1.201, vout_max_v=1.2029
    row vout_low, met on the schematic: 1.20095 V (at least 1.15) at ff_hot_passives_high vdd=1.6; 2 values from 1.2009 to 1.201
    row vout_high, met on the schematic: 1.20301 V (at most 1.25) at ff_hot_passives_high vdd=1.6; 2 values from 1.2029 to 1.203

## stability

    signoff sim runs/crossings/crossings.toml stability --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/stability
    exit 0

    stability ff_hot_passives_high: settled=1.9222e-07..1.7364e-05, crossing=11195..8.7623e+05, phase_at=-148.75..-107.58, tail_op_error=0.0089262, pm_hs_deg=69.96, pm_hs_light_deg=61.901, pm_lp_deg=61.153, pm_hs_noload_deg=31.248
    row pm_high_speed, met on the schematic: 69.9602 deg (at least 45) at ff_hot_passives_high
    row pm_low_power, met on the schematic: 61.1532 deg (at least 45) at ff_hot_passives_high
    row pm_hs_light, met on the schematic: 61.9011 deg (at least 45) at ff_hot_passives_high

## current_limit

    signoff sim runs/crossings/crossings.toml current_limit --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/current_limit
    exit 0

    current_limit ff_hot_passives_high: idle_ua=0.00034706, tripped=5.4849e-05, trip_ma=3.2336, held_vout=0.55761, pm_deg=106.4
    row pm_current_limit, met on the schematic: 106.4 deg (at least 45) at ff_hot_passives_high

## load_step

    signoff sim runs/crossings/crossings.toml load_step --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/load_step
    exit 0

    load_step ff_hot_passives_high: before=1.2015, lowest=1.1606, undershoot_mv=40.94
    row undershoot, met on the schematic: 40.94 mV (at most 180) at ff_hot_passives_high

## wake

    signoff sim runs/crossings/crossings.toml wake --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/wake
    exit 0

    wake ff_hot_passives_high: en_rise=5.005e-06, final=1.201, entered=9.4305e-06, peak=1.2067, supply_peak=-0.0028091, inrush_ma=2.8091, wake_us=4.4255
    row wake_time, met on the schematic: 4.425487 us (at most 5) at ff_hot_passives_high
    row inrush, met on the schematic: 2.809131 mA (at most 6) at ff_hot_passives_high

## psrr

    signoff sim runs/crossings/crossings.toml psrr --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/psrr
    exit 0

    psrr ff_hot_passives_high: settled=8.1815e-07, rejection_at=39.147, bias_op_error=1.0675e-06, psrr_db=39.147
    psrr ff_hot_passives_high temp=85: settled=8.1815e-07, rejection_at=39.147, bias_op_error=1.0675e-06, psrr_db=39.147
    row psrr, met on the schematic: 39.14744 dB (at least 34) at ff_hot_passives_high
    row psrr_hot, met on the schematic: 39.14744 dB (at least 34) at ff_hot_passives_high temp=85

## quiescent

    signoff sim runs/crossings/crossings.toml quiescent --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/quiescent
    exit 0

    quiescent ff_hot_passives_high: high_ground=4.5749e-05, low_ground=1.7913e-05, low_start=1.7912e-05, low_end=1.7913e-05, iq_hs_ua=45.749, iq_lp_ua=17.913, iq_lp_drift_ua=0.00013
    row iq_low_power, met on the schematic: 17.91251 uA (at most 30) at ff_hot_passives_high
    row iq_high_speed, met on the schematic: 45.74912 uA (at most 150) at ff_hot_passives_high

## divider

    signoff sim runs/crossings/crossings.toml divider --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/divider
    exit 0

    divider ff_hot_passives_high: forced=-6.3423e-06, pass_leak=4.5159e-10, idiv_ua=6.3428
    row divider_current, met on the schematic: 6.342799 uA (at least 5, at most 10) at ff_hot_passives_high

## bias_start

    signoff sim runs/crossings/crossings.toml bias_start --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/bias_start
    exit 0

    bias_start ff_hot_passives_high: edge_final=8.1818e-07, fast_final=8.1819e-07, en_rise=5.005e-06, edge_started=5.0415e-06, fast_started=9.3282e-07, vout_peak_v=1.2933, start_edge_us=0.036498, start_fast_us=-0.067182, zero_start_ratio=1, start_us=0.036498
    row bias_startup, met on the schematic: 0.036498 us (at most 2) at ff_hot_passives_high
    row vout_peak, met on the schematic: 1.29329 V (at most 1.35) at ff_hot_passives_high

## bias_ramp

    signoff sim runs/crossings/crossings.toml bias_ramp --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/bias_ramp
    exit 0

    bias_ramp ff_hot_passives_high: final=8.1819e-07, started=0.0065488, near_end=0.0098, lag_us=-3251.2, start_us=0
    row bias_ramp_startup, met on the schematic: 0 us (at most 2) at ff_hot_passives_high

## shutdown

    signoff sim runs/crossings/crossings.toml shutdown --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/shutdown
    exit 0

    shutdown ff_hot_passives_high temp=85: floating_leak=-1.1143e-08, held_leak=-6.3463e-09, floating_vout=0.042932, floating_ua=0.011143, held_ua=0.0063463, leak_ua=0.011143
    row shutdown_leakage, met on the schematic: 0.01114301 uA (at most 2) at ff_hot_passives_high temp=85

## handover

    signoff sim runs/crossings/crossings.toml handover --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/handover
    exit 0

    handover ff_hot_passives_high: vout_min_v=1.1606, vout_max_v=1.2445
    row handover_low, met on the schematic: 1.160581 V (at least 1.15) at ff_hot_passives_high
    row handover_high, met on the schematic: 1.244468 V (at most 1.25) at ff_hot_passives_high

## lp_step

    signoff sim runs/crossings/crossings.toml lp_step --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/lp_step
    exit 1

    lp_step ff_hot_passives_high: vout_min_v=1.0027, vout_max_v=1.3668
    row lp_step_low, missed on the schematic: 1.002696 V (at least 1.15) at ff_hot_passives_high
    row lp_step_high, missed on the schematic: 1.366783 V (at most 1.25) at ff_hot_passives_high

## model

    signoff sim runs/crossings/crossings.toml model --corner ff_hot_passives_high --samples 0 --out build/crossings/ff_hot_passives_high/model
    exit 0

    model ff_hot_passives_high: undershoot_error_pct=0.42745, undershoot_error_signed_pct=0.42745, transistor_undershoot_mv=40.94, model_undershoot_mv=41.115, model_vout_v=1.2022, transistor_vout_v=1.2015, model_inrush_ma=2.5687, transistor_inrush_ma=2.8091, model_wake_us=3.9531, transistor_wake_us=4.4255, pass_fit_error_pct=0.77638, copy_fit_error_pct=4.9653, pair_fit_error_pct=4.9602
    row model_undershoot, met on the schematic: 0.427455 % (at most 20) at ff_hot_passives_high
    row model_vout_low, met on the schematic: 1.20219 V (at least 1.15) at ff_hot_passives_high
    row model_vout_high, met on the schematic: 1.20219 V (at most 1.25) at ff_hot_passives_high
    row model_undershoot_limit, met on the schematic: 41.115 mV (at most 180) at ff_hot_passives_high
