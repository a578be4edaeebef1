# ss_cold_passives_low

## duty_cycle

    signoff sim runs/crossings/crossings.toml duty_cycle --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/duty_cycle
    exit 0

    duty_cycle ss_cold_passives_low: wake_high_min=1.2003, wake_high_max=1.2003, high_half_min=1.2006, high_half_max=1.2006, low_half_min=1.2004, low_half_max=1.2004, low_tenth_min=1.2006, low_tenth_max=1.2006, asleep_min_v=1.7185e-09, rewake_min=1.2003, rewake_max=1.2003, error_mv=0.65
    row function_typical, met on the schematic: 0.65 mV (at most 50) at ss_cold_passives_low
    row function, met on the schematic: 0.65 mV (at most 50) at ss_cold_passives_low

## regulation

    signoff sim runs/crossings/crossings.toml regulation --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/regulation
    exit 0

    regulation ss_cold_passives_low vdd=1.6: high_half_min=1.2006, high_half_max=1.2006, high_full_min=1.2003, high_full_max=1.2003, low_half_min=1.2004, low_half_max=1.2004, low_none_min=1.2014, low_none_max=1.2014, high_half_early=1.2006, high_half_late=1.2006, high_full_early=1.2003, high_full_late=1.2003, low_half_early=1.2004, low_half_late=1.2004, low_none_early=1.2014, low_none_late=1.2014, drift_mv=0, boost_high_half=4.8676e-07, boost_high_full=4.2455e-07, boost_low_half=4.858e-07, boost_low_none=6.78e-07, boost_idle_na=6.78e-07, vout_min_v=1.2003, vout_max_v=1.2014
    regulation ss_cold_passives_low vdd=1.95: high_half_min=1.2007, high_half_max=1.2007, high_full_min=1.2003, high_full_max=1.2003, low_half_min=1.2005, low_half_max=1.2005, low_none_min=1.2013, low_none_max=1.2013, high_half_early=1.2007, high_half_late=1.2007, high_full_early=1.2003, high_full_late=1.2003, low_half_early=1.2005, low_half_late=1.2005, low_none_early=1.2013, low_none_late=1.2013, drift_mv=0, boost_high_half=8.7985e-07, boost_high_full=7.8534e-07, boost_low_half=8.775e-07, boost_low_none=1.1649e-06, boost_idle_na=1.1649e-06, vout_min_v=1.2003, vout_max_v=1.2013
    row vout_low, met on the schematic: 1.20028 V (at least 1.15) at ss_cold_passives_low vdd=1.6; 2 values from 1.2003 to 1.2003
    row vout_high, met on the schematic: 1.20139 V (at most 1.25) at ss_cold_passives_low vdd=1.6; 2 values from 1.2013 to 1.2014

## stability

    signoff sim runs/crossings/crossings.toml stability --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/stability
    exit 0

    stability ss_cold_passives_low: settled=2.4513e-07..1.7121e-05, crossing=23449..1.3859e+06, phase_at=-152.39..-107.49, tail_op_error=0.0011834, pm_hs_deg=67.937, pm_hs_light_deg=58.371, pm_lp_deg=55.832, pm_hs_noload_deg=27.615
    row pm_high_speed, met on the schematic: 67.9367 deg (at least 45) at ss_cold_passives_low
    row pm_low_power, met on the schematic: 55.8324 deg (at least 45) at ss_cold_passives_low
    row pm_hs_light, met on the schematic: 58.3711 deg (at least 45) at ss_cold_passives_low

## current_limit

    signoff sim runs/crossings/crossings.toml current_limit --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/current_limit
    exit 0

    current_limit ss_cold_passives_low: idle_ua=9.8804e-05, tripped=8.6719e-05, trip_ma=4.835, held_vout=0.83348, pm_deg=95.35
    row pm_current_limit, met on the schematic: 95.35 deg (at least 45) at ss_cold_passives_low

## load_step

    signoff sim runs/crossings/crossings.toml load_step --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/load_step
    exit 0

    load_step ss_cold_passives_low: before=1.2006, lowest=1.1786, undershoot_mv=22.065
    row undershoot, met on the schematic: 22.065 mV (at most 180) at ss_cold_passives_low

## wake

    signoff sim runs/crossings/crossings.toml wake --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/wake
    exit 0

    wake ss_cold_passives_low: en_rise=5.005e-06, final=1.2003, entered=7.6034e-06, peak=1.2348, left_high=7.767e-06, supply_peak=-0.0029194, inrush_ma=2.9194, wake_us=2.762
    row wake_time, met on the schematic: 2.762027 us (at most 5) at ss_cold_passives_low
    row inrush, met on the schematic: 2.919355 mA (at most 6) at ss_cold_passives_low

## psrr

    signoff sim runs/crossings/crossings.toml psrr --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/psrr
    exit 0

    psrr ss_cold_passives_low: settled=1.1845e-06, rejection_at=43.465, bias_op_error=3.8687e-05, psrr_db=43.465
    psrr ss_cold_passives_low temp=85: settled=1.1932e-06, rejection_at=41.124, bias_op_error=8.1395e-06, psrr_db=41.124
    row psrr, met on the schematic: 43.46476 dB (at least 34) at ss_cold_passives_low
    row psrr_hot, met on the schematic: 41.12414 dB (at least 34) at ss_cold_passives_low temp=85

## quiescent

    signoff sim runs/crossings/crossings.toml quiescent --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/quiescent
    exit 0

    quiescent ss_cold_passives_low: high_ground=5.1169e-05, low_ground=2.3362e-05, low_start=2.3362e-05, low_end=2.3362e-05, iq_hs_ua=51.169, iq_lp_ua=23.362, iq_lp_drift_ua=1e-05
    row iq_low_power, met on the schematic: 23.36175 uA (at most 30) at ss_cold_passives_low
    row iq_high_speed, met on the schematic: 51.1689 uA (at most 150) at ss_cold_passives_low

## divider

    signoff sim runs/crossings/crossings.toml divider --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/divider
    exit 0

    divider ss_cold_passives_low: forced=-9.15e-06, pass_leak=5.2691e-18, idiv_ua=9.15
    row divider_current, met on the schematic: 9.150037 uA (at least 5, at most 10) at ss_cold_passives_low

## bias_start

    signoff sim runs/crossings/crossings.toml bias_start --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/bias_start
    exit 0

    bias_start ss_cold_passives_low: edge_final=1.1847e-06, fast_final=1.1847e-06, en_rise=5.005e-06, edge_started=5.1794e-06, fast_started=1.2901e-06, vout_peak_v=1.2819, start_edge_us=0.17437, start_fast_us=0.29011, zero_start_ratio=1, start_us=0.29011
    row bias_startup, met on the schematic: 0.290105 us (at most 2) at ss_cold_passives_low
    row vout_peak, met on the schematic: 1.281912 V (at most 1.35) at ss_cold_passives_low

## bias_ramp

    signoff sim runs/crossings/crossings.toml bias_ramp --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/bias_ramp
    exit 0

    bias_ramp ss_cold_passives_low: final=1.1847e-06, started=0.0080023, near_end=0.0098, lag_us=-1797.7, start_us=0
    row bias_ramp_startup, met on the schematic: 0 us (at most 2) at ss_cold_passives_low

## shutdown

    signoff sim runs/crossings/crossings.toml shutdown --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/shutdown
    exit 0

    shutdown ss_cold_passives_low temp=85: floating_leak=-3.9567e-09, held_leak=-7.6226e-10, floating_vout=0.018704, floating_ua=0.0039567, held_ua=0.00076226, leak_ua=0.0039567
    row shutdown_leakage, met on the schematic: 0.003956703 uA (at most 2) at ss_cold_passives_low temp=85

## handover

    signoff sim runs/crossings/crossings.toml handover --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/handover
    exit 0

    handover ss_cold_passives_low: vout_min_v=1.1786, vout_max_v=1.2243
    row handover_low, met on the schematic: 1.178593 V (at least 1.15) at ss_cold_passives_low
    row handover_high, met on the schematic: 1.224255 V (at most 1.25) at ss_cold_passives_low

## lp_step

    signoff sim runs/crossings/crossings.toml lp_step --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/lp_step
    exit 1

    lp_step ss_cold_passives_low: vout_min_v=1.0424, vout_max_v=1.3154
    row lp_step_low, missed on the schematic: 1.042372 V (at least 1.15) at ss_cold_passives_low
    row lp_step_high, missed on the schematic: 1.315356 V (at most 1.25) at ss_cold_passives_low

## model

    signoff sim runs/crossings/crossings.toml model --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/model
    exit 0

    model ss_cold_passives_low: undershoot_error_pct=4.2556, undershoot_error_signed_pct=4.2556, transistor_undershoot_mv=22.065, model_undershoot_mv=23.004, model_vout_v=1.2014, transistor_vout_v=1.2006, model_inrush_ma=2.7976, transistor_inrush_ma=2.9194, model_wake_us=2.9811, transistor_wake_us=2.762, pass_fit_error_pct=2.7827, copy_fit_error_pct=3.743, pair_fit_error_pct=8.2981
    row model_undershoot, met on the schematic: 4.25561 % (at most 20) at ss_cold_passives_low
    row model_vout_low, met on the schematic: 1.2014 V (at least 1.15) at ss_cold_passives_low
    row model_vout_high, met on the schematic: 1.2014 V (at most 1.25) at ss_cold_passives_low
    row model_undershoot_limit, met on the schematic: 23.004 mV (at most 180) at ss_cold_passives_low
