# ss_cold_high_supply

## duty_cycle

    signoff sim runs/crossings/crossings.toml duty_cycle --corner ss_cold_high_supply --samples 0 --out build/crossings/ss_cold_high_supply/duty_cycle
    exit 0

    duty_cycle ss_cold_high_supply: wake_high_min=1.2003, wake_high_max=1.2003, high_half_min=1.2006, high_half_max=1.2006, low_half_min=1.2005, low_half_max=1.2005, low_tenth_min=1.2006, low_tenth_max=1.2006, asleep_min_v=1.1723e-08, rewake_min=1.2003, rewake_max=1.2003, error_mv=0.65
    row function_typical, met on the schematic: 0.65 mV (at most 50) at ss_cold_high_supply
    row function, met on the schematic: 0.65 mV (at most 50) at ss_cold_high_supply

## regulation

    signoff sim runs/crossings/crossings.toml regulation --corner ss_cold_high_supply --samples 0 --out build/crossings/ss_cold_high_supply/regulation
    exit 0

    regulation ss_cold_high_supply vdd=1.6: high_half_min=1.2006, high_half_max=1.2006, high_full_min=1.2003, high_full_max=1.2003, low_half_min=1.2004, low_half_max=1.2004, low_none_min=1.2014, low_none_max=1.2014, high_half_early=1.2006, high_half_late=1.2006, high_full_early=1.2003, high_full_late=1.2003, low_half_early=1.2004, low_half_late=1.2004, low_none_early=1.2014, low_none_late=1.2014, drift_mv=0, boost_high_half=4.869e-07, boost_high_full=4.2459e-07, boost_low_half=4.859e-07, boost_low_none=6.8402e-07, boost_idle_na=6.8402e-07, vout_min_v=1.2003, vout_max_v=1.2014
    regulation ss_cold_high_supply vdd=1.95: high_half_min=1.2006, high_half_max=1.2006, high_full_min=1.2003, high_full_max=1.2003, low_half_min=1.2005, low_half_max=1.2005, low_none_min=1.2013, low_none_max=1.2013, high_half_early=1.2006, high_half_late=1.2006, high_full_early=1.2003, high_full_late=1.2003, low_half_early=1.2005, low_half_late=1.2005, low_none_early=1.2013, low_none_late=1.2013, drift_mv=0, boost_high_half=8.7966e-07, boost_high_full=7.854e-07, boost_low_half=8.7765e-07, boost_low_none=1.1737e-06, boost_idle_na=1.1737e-06, vout_min_v=1.2003, vout_max_v=1.2013
    row vout_low, met on the schematic: 1.20027 V (at least 1.15) at ss_cold_high_supply vdd=1.6; 2 values from 1.2003 to 1.2003
    row vout_high, met on the schematic: 1.20137 V (at most 1.25) at ss_cold_high_supply vdd=1.6; 2 values from 1.2013 to 1.2014

## stability

    signoff sim runs/crossings/crossings.toml stability --corner ss_cold_high_supply --samples 0 --out build/crossings/ss_cold_high_supply/stability
    exit 0

    stability ss_cold_high_supply: settled=2.1772e-07..1.7103e-05, start_value=2.7974e-09..1.95, crossing=18832..1.2422e+06, phase_at=-152.03..-106.77, tail_op_error=0.0014315, pm_hs_deg=70.036, pm_hs_light_deg=59.731, pm_lp_deg=56.57, pm_hs_noload_deg=27.966
    row pm_high_speed, met on the schematic: 70.0362 deg (at least 45) at ss_cold_high_supply
    row pm_low_power, met on the schematic: 56.5697 deg (at least 45) at ss_cold_high_supply
    row pm_hs_light, met on the schematic: 59.7312 deg (at least 45) at ss_cold_high_supply

## current_limit

    signoff sim runs/crossings/crossings.toml current_limit --corner ss_cold_high_supply --samples 0 --out build/crossings/ss_cold_high_supply/current_limit
    exit 0

    current_limit ss_cold_high_supply: idle_ua=9.0268e-05, tripped=6.9544e-05, trip_ma=3.9683, held_vout=0.45264, pm_deg=97.65
    row pm_current_limit, met on the schematic: 97.65 deg (at least 45) at ss_cold_high_supply

## load_step

    signoff sim runs/crossings/crossings.toml load_step --corner ss_cold_high_supply --samples 0 --out build/crossings/ss_cold_high_supply/load_step
    exit 0

    load_step ss_cold_high_supply: before=1.2006, lowest=1.1772, undershoot_mv=23.431
    row undershoot, met on the schematic: 23.431 mV (at most 180) at ss_cold_high_supply

## wake

    signoff sim runs/crossings/crossings.toml wake --corner ss_cold_high_supply --samples 0 --out build/crossings/ss_cold_high_supply/wake
    exit 0

    wake ss_cold_high_supply vdd=1.6: en_rise=5.005e-06, final=1.2003, entered=7.8094e-06, peak=1.231, left_high=7.9713e-06, supply_peak=-0.0029571, inrush_ma=2.9571, wake_us=2.9663
    wake ss_cold_high_supply vdd=1.8: en_rise=5.005e-06, final=1.2003, entered=7.642e-06, peak=1.2303, left_high=7.7952e-06, supply_peak=-0.0029742, inrush_ma=2.9742, wake_us=2.7901
    wake ss_cold_high_supply vdd=1.95: en_rise=5.005e-06, final=1.2003, entered=7.6086e-06, peak=1.2303, left_high=7.7614e-06, supply_peak=-0.0029813, inrush_ma=2.9813, wake_us=2.7564
    row wake_time, met on the schematic: 2.966309 us (at most 5) at ss_cold_high_supply vdd=1.6; 3 values from 2.7564 to 2.9663
    row inrush, met on the schematic: 2.981278 mA (at most 6) at ss_cold_high_supply vdd=1.95; 3 values from 2.9571 to 2.9813

## psrr

    signoff sim runs/crossings/crossings.toml psrr --corner ss_cold_high_supply --samples 0 --out build/crossings/ss_cold_high_supply/psrr
    exit 0

    psrr ss_cold_high_supply: settled=1.046e-06, start_value=6.5736e-06..1.95, rejection_at=42.15, bias_op_error=4.6563e-05, psrr_db=42.15
    psrr ss_cold_high_supply temp=85: settled=1.0575e-06, start_value=-1.8849e-06..1.95, rejection_at=40.066, bias_op_error=2.0241e-05, psrr_db=40.066
    row psrr, met on the schematic: 42.15008 dB (at least 34) at ss_cold_high_supply
    row psrr_hot, met on the schematic: 40.06645 dB (at least 34) at ss_cold_high_supply temp=85

## quiescent

    signoff sim runs/crossings/crossings.toml quiescent --corner ss_cold_high_supply --samples 0 --out build/crossings/ss_cold_high_supply/quiescent
    exit 0

    quiescent ss_cold_high_supply: full_ground=6.0401e-05, high_ground=3.3537e-05, low_ground=2.1993e-05, low_start=2.1993e-05, low_end=2.1993e-05, ground_full_ua=60.401, iq_hs_ua=33.537, iq_lp_ua=21.993, iq_lp_drift_ua=-1e-05
    row iq_low_power, met on the schematic: 21.99317 uA (at most 30) at ss_cold_high_supply
    row iq_high_speed, met on the schematic: 33.53673 uA (at most 150) at ss_cold_high_supply

## divider

    signoff sim runs/crossings/crossings.toml divider --corner ss_cold_high_supply --samples 0 --out build/crossings/ss_cold_high_supply/divider
    exit 0

    divider ss_cold_high_supply: forced=-7.7999e-06, pass_leak=6.7881e-18, idiv_ua=7.7999
    row divider_current, met on the schematic: 7.799919 uA (at least 5, at most 10) at ss_cold_high_supply

## bias_start

    signoff sim runs/crossings/crossings.toml bias_start --corner ss_cold_high_supply --samples 0 --out build/crossings/ss_cold_high_supply/bias_start
    exit 0

    bias_start ss_cold_high_supply: edge_final=1.0461e-06, fast_final=1.0461e-06, en_rise=5.005e-06, edge_started=5.0744e-06, fast_started=1.0132e-06, vout_peak_v=1.3202, edge_limit_final=1.1709e-06, fast_limit_final=1.1709e-06, edge_limit_started=5.1476e-06, fast_limit_started=1.1455e-06, start_edge_us=0.069342, start_fast_us=0.013221, limit_edge_us=0.1426, limit_fast_us=0.14548, zero_start_ratio=1, zero_limit_ratio=1, start_us=0.069342, ilim_start_us=0.14548
    bias_start ss_cold_high_supply vdd=1.6: edge_final=9.9943e-07, fast_final=9.9943e-07, en_rise=5.005e-06, edge_started=5.161e-06, fast_started=1.2598e-06, vout_peak_v=1.285, edge_limit_final=1.1412e-06, fast_limit_final=1.1412e-06, edge_limit_started=5.2838e-06, fast_limit_started=1.4349e-06, start_edge_us=0.15597, start_fast_us=0.25976, limit_edge_us=0.2788, limit_fast_us=0.43488, zero_start_ratio=1, zero_limit_ratio=1, start_us=0.25976, ilim_start_us=0.43488
    bias_start ss_cold_high_supply vdd=1.8: edge_final=1.0265e-06, fast_final=1.0265e-06, en_rise=5.005e-06, edge_started=5.1059e-06, fast_started=1.1134e-06, vout_peak_v=1.3209, edge_limit_final=1.1585e-06, fast_limit_final=1.1585e-06, edge_limit_started=5.2046e-06, fast_limit_started=1.282e-06, start_edge_us=0.10085, start_fast_us=0.11342, limit_edge_us=0.19958, limit_fast_us=0.28204, zero_start_ratio=1, zero_limit_ratio=1, start_us=0.11342, ilim_start_us=0.28204
    bias_start ss_cold_high_supply vdd=1.95: edge_final=1.0461e-06, fast_final=1.0461e-06, en_rise=5.005e-06, edge_started=5.0744e-06, fast_started=1.0132e-06, vout_peak_v=1.3202, edge_limit_final=1.1709e-06, fast_limit_final=1.1709e-06, edge_limit_started=5.1476e-06, fast_limit_started=1.1455e-06, start_edge_us=0.069342, start_fast_us=0.013221, limit_edge_us=0.1426, limit_fast_us=0.14548, zero_start_ratio=1, zero_limit_ratio=1, start_us=0.069342, ilim_start_us=0.14548
    row bias_startup, met on the schematic: 0.069342 us (at most 2) at ss_cold_high_supply
    row vout_peak, met on the schematic: 1.320209 V (at most 1.35) at ss_cold_high_supply
    row ilim_startup, met on the schematic: 0.434883 us (at most 1) at ss_cold_high_supply vdd=1.6; 3 values from 0.14548 to 0.43488

## bias_ramp

    signoff sim runs/crossings/crossings.toml bias_ramp --corner ss_cold_high_supply --samples 0 --out build/crossings/ss_cold_high_supply/bias_ramp
    exit 0

    bias_ramp ss_cold_high_supply: final=1.0461e-06, started=0.0067545, near_end=0.0098, lag_us=-3045.5, start_us=0
    row bias_ramp_startup, met on the schematic: 0 us (at most 2) at ss_cold_high_supply

## shutdown

    signoff sim runs/crossings/crossings.toml shutdown --corner ss_cold_high_supply --samples 0 --out build/crossings/ss_cold_high_supply/shutdown
    exit 0

    shutdown ss_cold_high_supply temp=85: floating_leak=-5.147e-09, held_leak=-1.025e-09, floating_vout=0.030217, floating_ua=0.005147, held_ua=0.001025, leak_ua=0.005147
    row shutdown_leakage, met on the schematic: 0.005147034 uA (at most 2) at ss_cold_high_supply temp=85

## handover

    signoff sim runs/crossings/crossings.toml handover --corner ss_cold_high_supply --samples 0 --out build/crossings/ss_cold_high_supply/handover
    exit 0

    handover ss_cold_high_supply: vout_min_v=1.1772, vout_max_v=1.2259
    row handover_low, met on the schematic: 1.177229 V (at least 1.15) at ss_cold_high_supply
    row handover_high, met on the schematic: 1.225903 V (at most 1.25) at ss_cold_high_supply

## lp_step

    signoff sim runs/crossings/crossings.toml lp_step --corner ss_cold_high_supply --samples 0 --out build/crossings/ss_cold_high_supply/lp_step
    exit 1

    lp_step ss_cold_high_supply: vout_min_v=1.0458, vout_max_v=1.3194
    row lp_step_low, missed on the schematic: 1.045756 V (at least 1.15) at ss_cold_high_supply
    row lp_step_high, missed on the schematic: 1.319352 V (at most 1.25) at ss_cold_high_supply

## short_circuit

    signoff sim runs/crossings/crossings.toml short_circuit --corner ss_cold_high_supply --samples 0 --out build/crossings/ss_cold_high_supply/short_circuit
    exit 0

    short_circuit ss_cold_high_supply: before_ma=0.53354, short_peak_ma=195.07, settling_ma=3.5535, settled_ma=3.5535, short_vout=0.0033252, short_vout_mv=3.3252, short_drift=1.4071e-06, short_ma=3.5535
    row short_circuit, met on the schematic: 3.553491 mA (at most 5) at ss_cold_high_supply

## model

    signoff sim runs/crossings/crossings.toml model --corner ss_cold_high_supply --samples 0 --out build/crossings/ss_cold_high_supply/model
    exit 0

    model ss_cold_high_supply: undershoot_error_pct=4.5879, undershoot_error_signed_pct=4.5879, transistor_undershoot_mv=23.431, model_undershoot_mv=24.506, model_vout_v=1.2012, transistor_vout_v=1.2006, model_inrush_ma=2.7797, transistor_inrush_ma=2.9813, model_wake_us=2.6944, transistor_wake_us=2.7564, wake_error_pct=2.2483, wake_error_signed_pct=-2.2483, pass_fit_error_pct=2.542, copy_fit_error_pct=5.2478, pair_fit_error_pct=8.3105, limit_fit_error_pct=21.005
    row model_undershoot, met on the schematic: 4.58794 % (at most 20) at ss_cold_high_supply
    row model_vout_low, met on the schematic: 1.20118 V (at least 1.15) at ss_cold_high_supply
    row model_vout_high, met on the schematic: 1.20118 V (at most 1.25) at ss_cold_high_supply
    row model_undershoot_limit, met on the schematic: 24.506 mV (at most 180) at ss_cold_high_supply
    row model_wake_error, met on the schematic: 2.24828 % (at most 15) at ss_cold_high_supply
