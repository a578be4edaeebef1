# ss_cold_passives_typical

## duty_cycle

    signoff sim runs/crossings/crossings.toml duty_cycle --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/duty_cycle
    exit 0

    duty_cycle ss_cold_passives_typical: wake_high_min=1.2003, wake_high_max=1.2003, high_half_min=1.2006, high_half_max=1.2006, low_half_min=1.2004, low_half_max=1.2004, low_tenth_min=1.2006, low_tenth_max=1.2006, asleep_min_v=1.7366e-09, rewake_min=1.2003, rewake_max=1.2003, error_mv=0.61
    row function_typical, met on the schematic: 0.61 mV (at most 50) at ss_cold_passives_typical
    row function, met on the schematic: 0.61 mV (at most 50) at ss_cold_passives_typical

## regulation

    signoff sim runs/crossings/crossings.toml regulation --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/regulation
    exit 0

    regulation ss_cold_passives_typical vdd=1.6: high_half_min=1.2006, high_half_max=1.2006, high_full_min=1.2003, high_full_max=1.2003, low_half_min=1.2004, low_half_max=1.2004, low_none_min=1.2014, low_none_max=1.2014, high_half_early=1.2006, high_half_late=1.2006, high_full_early=1.2003, high_full_late=1.2003, low_half_early=1.2004, low_half_late=1.2004, low_none_early=1.2014, low_none_late=1.2014, drift_mv=0, boost_high_half=4.8843e-07, boost_high_full=4.2459e-07, boost_low_half=4.8593e-07, boost_low_none=6.8666e-07, boost_idle_na=6.8666e-07, vout_min_v=1.2003, vout_max_v=1.2014
    regulation ss_cold_passives_typical vdd=1.95: high_half_min=1.2006, high_half_max=1.2006, high_full_min=1.2003, high_full_max=1.2003, low_half_min=1.2005, low_half_max=1.2005, low_none_min=1.2013, low_none_max=1.2013, high_half_early=1.2006, high_half_late=1.2006, high_full_early=1.2003, high_full_late=1.2003, low_half_early=1.2005, low_half_late=1.2005, low_none_early=1.2013, low_none_late=1.2013, drift_mv=0, boost_high_half=8.7875e-07, boost_high_full=7.854e-07, boost_low_half=8.777e-07, boost_low_none=1.1776e-06, boost_idle_na=1.1776e-06, vout_min_v=1.2003, vout_max_v=1.2013
    row vout_low, met on the schematic: 1.20027 V (at least 1.15) at ss_cold_passives_typical vdd=1.6; 2 values from 1.2003 to 1.2003
    row vout_high, met on the schematic: 1.20139 V (at most 1.25) at ss_cold_passives_typical vdd=1.6; 2 values from 1.2013 to 1.2014

## stability

    signoff sim runs/crossings/crossings.toml stability --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/stability
    exit 0

    stability ss_cold_passives_typical: settled=2.0931e-07..1.6953e-05, crossing=18027..1.2264e+06, phase_at=-152.22..-106.97, tail_op_error=0.00087836, pm_hs_deg=68.714, pm_hs_light_deg=60.314, pm_lp_deg=55.994, pm_hs_noload_deg=27.785
    row pm_high_speed, met on the schematic: 68.714 deg (at least 45) at ss_cold_passives_typical
    row pm_low_power, met on the schematic: 55.9943 deg (at least 45) at ss_cold_passives_typical
    row pm_hs_light, met on the schematic: 60.3143 deg (at least 45) at ss_cold_passives_typical

## current_limit

    signoff sim runs/crossings/crossings.toml current_limit --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/current_limit
    exit 0

    current_limit ss_cold_passives_typical: idle_ua=0.00010127, tripped=7.0142e-05, trip_ma=4.0012, held_vout=0.71536, pm_deg=93.97
    row pm_current_limit, met on the schematic: 93.97 deg (at least 45) at ss_cold_passives_typical

## load_step

    signoff sim runs/crossings/crossings.toml load_step --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/load_step
    exit 0

    load_step ss_cold_passives_typical: before=1.2006, lowest=1.1771, undershoot_mv=23.484
    row undershoot, met on the schematic: 23.484 mV (at most 180) at ss_cold_passives_typical

## wake

    signoff sim runs/crossings/crossings.toml wake --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/wake
    exit 0

    wake ss_cold_passives_typical: en_rise=5.005e-06, final=1.2003, entered=8.2791e-06, peak=1.2307, left_high=8.4393e-06, supply_peak=-0.0029418, inrush_ma=2.9418, wake_us=3.4342
    row wake_time, met on the schematic: 3.434237 us (at most 5) at ss_cold_passives_typical
    row inrush, met on the schematic: 2.941847 mA (at most 6) at ss_cold_passives_typical

## psrr

    signoff sim runs/crossings/crossings.toml psrr --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/psrr
    exit 0

    psrr ss_cold_passives_typical: settled=9.9937e-07, rejection_at=42.386, bias_op_error=3.018e-07, psrr_db=42.386
    psrr ss_cold_passives_typical temp=85: settled=1.0051e-06, rejection_at=40.024, bias_op_error=2.0534e-08, psrr_db=40.024
    row psrr, met on the schematic: 42.38639 dB (at least 34) at ss_cold_passives_typical
    row psrr_hot, met on the schematic: 40.02426 dB (at least 34) at ss_cold_passives_typical temp=85

## quiescent

    signoff sim runs/crossings/crossings.toml quiescent --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/quiescent
    exit 0

    quiescent ss_cold_passives_typical: high_ground=4.732e-05, low_ground=1.9882e-05, low_start=1.9882e-05, low_end=1.9882e-05, iq_hs_ua=47.32, iq_lp_ua=19.882, iq_lp_drift_ua=0
    row iq_low_power, met on the schematic: 19.88195 uA (at most 30) at ss_cold_passives_typical
    row iq_high_speed, met on the schematic: 47.32044 uA (at most 150) at ss_cold_passives_typical

## divider

    signoff sim runs/crossings/crossings.toml divider --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/divider
    exit 0

    divider ss_cold_passives_typical: forced=-7.7999e-06, pass_leak=5.269e-18, idiv_ua=7.7999
    row divider_current, met on the schematic: 7.79992 uA (at least 5, at most 10) at ss_cold_passives_typical

## bias_start

    signoff sim runs/crossings/crossings.toml bias_start --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/bias_start
    exit 0

    bias_start ss_cold_passives_typical: edge_final=9.9944e-07, fast_final=9.9943e-07, en_rise=5.005e-06, edge_started=5.1688e-06, fast_started=1.2984e-06, vout_peak_v=1.2989, start_edge_us=0.16374, start_fast_us=0.29844, zero_start_ratio=0.99999, start_us=0.29844
    row bias_startup, met on the schematic: 0.298443 us (at most 2) at ss_cold_passives_typical
    row vout_peak, met on the schematic: 1.298875 V (at most 1.35) at ss_cold_passives_typical

## bias_ramp

    signoff sim runs/crossings/crossings.toml bias_ramp --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/bias_ramp
    exit 0

    bias_ramp ss_cold_passives_typical: final=9.9943e-07, started=0.0079296, near_end=0.0098, lag_us=-1870.5, start_us=0
    row bias_ramp_startup, met on the schematic: 0 us (at most 2) at ss_cold_passives_typical

## shutdown

    signoff sim runs/crossings/crossings.toml shutdown --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/shutdown
    exit 0

    shutdown ss_cold_passives_typical temp=85: floating_leak=-4.7107e-09, held_leak=-7.6226e-10, floating_vout=0.028831, floating_ua=0.0047107, held_ua=0.00076226, leak_ua=0.0047107
    row shutdown_leakage, met on the schematic: 0.004710745 uA (at most 2) at ss_cold_passives_typical temp=85

## handover

    signoff sim runs/crossings/crossings.toml handover --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/handover
    exit 0

    handover ss_cold_passives_typical: vout_min_v=1.1771, vout_max_v=1.2259
    row handover_low, met on the schematic: 1.177139 V (at least 1.15) at ss_cold_passives_typical
    row handover_high, met on the schematic: 1.225922 V (at most 1.25) at ss_cold_passives_typical

## lp_step

    signoff sim runs/crossings/crossings.toml lp_step --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/lp_step
    exit 1

    lp_step ss_cold_passives_typical: vout_min_v=1.0424, vout_max_v=1.3209
    row lp_step_low, missed on the schematic: 1.042394 V (at least 1.15) at ss_cold_passives_typical
    row lp_step_high, missed on the schematic: 1.320931 V (at most 1.25) at ss_cold_passives_typical

## model

    signoff sim runs/crossings/crossings.toml model --corner ss_cold_passives_typical --samples 0 --out build/crossings/ss_cold_passives_typical/model
    exit 0

    model ss_cold_passives_typical: undershoot_error_pct=4.4924, undershoot_error_signed_pct=4.4924, transistor_undershoot_mv=23.484, model_undershoot_mv=24.539, model_vout_v=1.2014, transistor_vout_v=1.2006, model_inrush_ma=2.7848, transistor_inrush_ma=2.9419, model_wake_us=3.6952, transistor_wake_us=3.4342, pass_fit_error_pct=2.7827, copy_fit_error_pct=4.0495, pair_fit_error_pct=8.4282
    row model_undershoot, met on the schematic: 4.49242 % (at most 20) at ss_cold_passives_typical
    row model_vout_low, met on the schematic: 1.20139 V (at least 1.15) at ss_cold_passives_typical
    row model_vout_high, met on the schematic: 1.20139 V (at most 1.25) at ss_cold_passives_typical
    row model_undershoot_limit, met on the schematic: 24.539 mV (at most 180) at ss_cold_passives_typical
