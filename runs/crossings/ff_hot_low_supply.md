# ff_hot_low_supply

## duty_cycle

    signoff sim runs/crossings/crossings.toml duty_cycle --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/duty_cycle
    exit 0

    duty_cycle ff_hot_low_supply: wake_high_min=1.2009, wake_high_max=1.2009, high_half_min=1.2015, high_half_max=1.2015, low_half_min=1.2013, low_half_max=1.2013, low_tenth_min=1.2018, low_tenth_max=1.2018, asleep_min_v=1.1651e-07, rewake_min=1.2009, rewake_max=1.2009, error_mv=1.84
    row function_typical, met on the schematic: 1.84 mV (at most 50) at ff_hot_low_supply
    row function, met on the schematic: 1.84 mV (at most 50) at ff_hot_low_supply

## regulation

    signoff sim runs/crossings/crossings.toml regulation --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/regulation
    exit 0

    regulation ff_hot_low_supply vdd=1.6: high_half_min=1.2015, high_half_max=1.2015, high_full_min=1.2009, high_full_max=1.201, low_half_min=1.2013, low_half_max=1.2013, low_none_min=1.203, low_none_max=1.203, high_half_early=1.2015, high_half_late=1.2015, high_full_early=1.201, high_full_late=1.2009, low_half_early=1.2013, low_half_late=1.2013, low_none_early=1.203, low_none_late=1.203, drift_mv=0, boost_high_half=0.11858, boost_high_full=0.10245, boost_low_half=0.11846, boost_low_none=0.16372, boost_idle_na=0.16372, vout_min_v=1.2009, vout_max_v=1.203
    regulation ff_hot_low_supply vdd=1.95: high_half_min=1.2015, high_half_max=1.2015, high_full_min=1.201, high_full_max=1.201, low_half_min=1.2014, low_half_max=1.2014, low_none_min=1.2029, low_none_max=1.2029, high_half_early=1.2015, high_half_late=1.2015, high_full_early=1.201, high_full_late=1.201, low_half_early=1.2014, low_half_late=1.2014, low_none_early=1.2029, low_none_late=1.2029, drift_mv=0, boost_high_half=0.1854, boost_high_full=0.16397, boost_low_half=0.18439, boost_low_none=0.24107, boost_idle_na=0.24108, vout_min_v=1.201, vout_max_v=1.2029
    row vout_low, met on the schematic: 1.20095 V (at least 1.15) at ff_hot_low_supply vdd=1.6; 2 values from 1.2009 to 1.201
    row vout_high, met on the schematic: 1.20299 V (at most 1.25) at ff_hot_low_supply vdd=1.6; 2 values from 1.2029 to 1.203

## stability

    signoff sim runs/crossings/crossings.toml stability --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/stability
    exit 0

    stability ff_hot_low_supply: settled=2.1479e-07..1.7261e-05, crossing=13731..9.7054e+05, phase_at=-148.34..-107.79, tail_op_error=0.014616, pm_hs_deg=69.541, pm_hs_light_deg=61.024, pm_lp_deg=61.259, pm_hs_noload_deg=31.66
    row pm_high_speed, met on the schematic: 69.5413 deg (at least 45) at ff_hot_low_supply
    row pm_low_power, met on the schematic: 61.2592 deg (at least 45) at ff_hot_low_supply
    row pm_hs_light, met on the schematic: 61.0236 deg (at least 45) at ff_hot_low_supply

## current_limit

    signoff sim runs/crossings/crossings.toml current_limit --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/current_limit
    exit 0

    current_limit ff_hot_low_supply: idle_ua=0.00025978, tripped=6.4054e-05, trip_ma=3.6976, held_vout=0.63211, pm_deg=121.66
    row pm_current_limit, met on the schematic: 121.66 deg (at least 45) at ff_hot_low_supply

## load_step

    signoff sim runs/crossings/crossings.toml load_step --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/load_step
    exit 0

    load_step ff_hot_low_supply: before=1.2015, lowest=1.163, undershoot_mv=38.48
    row undershoot, met on the schematic: 38.48 mV (at most 180) at ff_hot_low_supply

## wake

    signoff sim runs/crossings/crossings.toml wake --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/wake
    exit 0

    wake ff_hot_low_supply: en_rise=5.005e-06, final=1.2009, entered=9.0908e-06, peak=1.2118, supply_peak=-0.0028939, inrush_ma=2.8939, wake_us=4.0857
    row wake_time, met on the schematic: 4.085727 us (at most 5) at ff_hot_low_supply
    row inrush, met on the schematic: 2.89393 mA (at most 6) at ff_hot_low_supply

## psrr

    signoff sim runs/crossings/crossings.toml psrr --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/psrr
    exit 0

    psrr ff_hot_low_supply: settled=8.9193e-07, rejection_at=40.071, bias_op_error=1.8584e-06, psrr_db=40.071
    psrr ff_hot_low_supply temp=85: settled=8.9193e-07, rejection_at=40.071, bias_op_error=1.8584e-06, psrr_db=40.071
    row psrr, met on the schematic: 40.07087 dB (at least 34) at ff_hot_low_supply
    row psrr_hot, met on the schematic: 40.07087 dB (at least 34) at ff_hot_low_supply temp=85

## quiescent

    signoff sim runs/crossings/crossings.toml quiescent --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/quiescent
    exit 0

    quiescent ff_hot_low_supply: high_ground=4.781e-05, low_ground=1.9652e-05, low_start=1.9652e-05, low_end=1.9652e-05, iq_hs_ua=47.81, iq_lp_ua=19.652, iq_lp_drift_ua=0
    row iq_low_power, met on the schematic: 19.65172 uA (at most 30) at ff_hot_low_supply
    row iq_high_speed, met on the schematic: 47.81012 uA (at most 150) at ff_hot_low_supply

## divider

    signoff sim runs/crossings/crossings.toml divider --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/divider
    exit 0

    divider ff_hot_low_supply: forced=-7.2202e-06, pass_leak=3.6779e-10, idiv_ua=7.2205
    row divider_current, met on the schematic: 7.220528 uA (at least 5, at most 10) at ff_hot_low_supply

## bias_start

    signoff sim runs/crossings/crossings.toml bias_start --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/bias_start
    exit 0

    bias_start ff_hot_low_supply: edge_final=8.9197e-07, fast_final=8.9197e-07, en_rise=5.005e-06, edge_started=5.08e-06, fast_started=1.0986e-06, vout_peak_v=1.3058, start_edge_us=0.074945, start_fast_us=0.098596, zero_start_ratio=1, start_us=0.098596
    row bias_startup, met on the schematic: 0.098596 us (at most 2) at ff_hot_low_supply
    row vout_peak, met on the schematic: 1.305756 V (at most 1.35) at ff_hot_low_supply

## bias_ramp

    signoff sim runs/crossings/crossings.toml bias_ramp --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/bias_ramp
    exit 0

    bias_ramp ff_hot_low_supply: final=8.9197e-07, started=0.0069584, near_end=0.0098, lag_us=-2841.6, start_us=0
    row bias_ramp_startup, met on the schematic: 0 us (at most 2) at ff_hot_low_supply

## shutdown

    signoff sim runs/crossings/crossings.toml shutdown --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/shutdown
    exit 0

    shutdown ff_hot_low_supply temp=85: floating_leak=-8.9631e-09, held_leak=-4.9873e-09, floating_vout=0.029801, floating_ua=0.0089631, held_ua=0.0049873, leak_ua=0.0089631
    row shutdown_leakage, met on the schematic: 0.008963098 uA (at most 2) at ff_hot_low_supply temp=85

## handover

    signoff sim runs/crossings/crossings.toml handover --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/handover
    exit 0

    handover ff_hot_low_supply: vout_min_v=1.163, vout_max_v=1.2419
    row handover_low, met on the schematic: 1.163035 V (at least 1.15) at ff_hot_low_supply
    row handover_high, met on the schematic: 1.241933 V (at most 1.25) at ff_hot_low_supply

## lp_step

    signoff sim runs/crossings/crossings.toml lp_step --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/lp_step
    exit 1

    lp_step ff_hot_low_supply: vout_min_v=1.0039, vout_max_v=1.3622
    row lp_step_low, missed on the schematic: 1.003869 V (at least 1.15) at ff_hot_low_supply
    row lp_step_high, missed on the schematic: 1.362188 V (at most 1.25) at ff_hot_low_supply

## model

    signoff sim runs/crossings/crossings.toml model --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/model
    exit 0

    model ff_hot_low_supply: undershoot_error_pct=0.67827, undershoot_error_signed_pct=0.67827, transistor_undershoot_mv=38.48, model_undershoot_mv=38.741, model_vout_v=1.2022, transistor_vout_v=1.2015, model_inrush_ma=2.6045, transistor_inrush_ma=2.8939, model_wake_us=3.4971, transistor_wake_us=4.0857, pass_fit_error_pct=0.94603, copy_fit_error_pct=5.5764, pair_fit_error_pct=4.9048
    row model_undershoot, met on the schematic: 0.678274 % (at most 20) at ff_hot_low_supply
    row model_vout_low, met on the schematic: 1.20223 V (at least 1.15) at ff_hot_low_supply
    row model_vout_high, met on the schematic: 1.20223 V (at most 1.25) at ff_hot_low_supply
    row model_undershoot_limit, met on the schematic: 38.741 mV (at most 180) at ff_hot_low_supply
