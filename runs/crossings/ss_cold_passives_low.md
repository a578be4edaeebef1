# ss_cold_passives_low

## duty_cycle

    signoff sim runs/crossings/crossings.toml duty_cycle --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/duty_cycle
    exit 0

    duty_cycle ss_cold_passives_low: wake_high_min=1.2003, wake_high_max=1.2003, high_half_min=1.2006, high_half_max=1.2006, low_half_min=1.2004, low_half_max=1.2004, low_tenth_min=1.2006, low_tenth_max=1.2006, asleep_min_v=1.7002e-09, rewake_min=1.2003, rewake_max=1.2003, error_mv=0.65
    row function_typical, met on the schematic: 0.65 mV (at most 50) at ss_cold_passives_low
    row function, met on the schematic: 0.65 mV (at most 50) at ss_cold_passives_low

## regulation

    signoff sim runs/crossings/crossings.toml regulation --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/regulation
    exit 0

    regulation ss_cold_passives_low vdd=1.6: high_half_min=1.2006, high_half_max=1.2006, high_full_min=1.2003, high_full_max=1.2003, low_half_min=1.2004, low_half_max=1.2004, low_none_min=1.2014, low_none_max=1.2014, high_half_early=1.2006, high_half_late=1.2006, high_full_early=1.2003, high_full_late=1.2003, low_half_early=1.2004, low_half_late=1.2004, low_none_early=1.2014, low_none_late=1.2014, drift_mv=0, boost_high_half=4.8591e-07, boost_high_full=4.2455e-07, boost_low_half=4.8576e-07, boost_low_none=6.7552e-07, boost_idle_na=6.7552e-07, vout_min_v=1.2003, vout_max_v=1.2014
    regulation ss_cold_passives_low vdd=1.95: high_half_min=1.2007, high_half_max=1.2007, high_full_min=1.2003, high_full_max=1.2003, low_half_min=1.2005, low_half_max=1.2005, low_none_min=1.2013, low_none_max=1.2013, high_half_early=1.2007, high_half_late=1.2007, high_full_early=1.2003, high_full_late=1.2003, low_half_early=1.2005, low_half_late=1.2005, low_none_early=1.2013, low_none_late=1.2013, drift_mv=0, boost_high_half=8.8015e-07, boost_high_full=7.8534e-07, boost_low_half=8.7745e-07, boost_low_none=1.1612e-06, boost_idle_na=1.1612e-06, vout_min_v=1.2003, vout_max_v=1.2013
    row vout_low, met on the schematic: 1.20028 V (at least 1.15) at ss_cold_passives_low vdd=1.6; 2 values from 1.2003 to 1.2003
    row vout_high, met on the schematic: 1.20137 V (at most 1.25) at ss_cold_passives_low vdd=1.6; 2 values from 1.2013 to 1.2014

## stability

    signoff sim runs/crossings/crossings.toml stability --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/stability
    exit 0

    stability ss_cold_passives_low: settled=2.4952e-07..1.7105e-05, start_value=1.1702e-09..1.6, crossing=23789..1.3867e+06, phase_at=-151.43..-107.43, tail_op_error=0.0005714, pm_hs_deg=67.995, pm_hs_light_deg=58.554, pm_lp_deg=57.028, pm_hs_noload_deg=28.57
    row pm_high_speed, met on the schematic: 67.9945 deg (at least 45) at ss_cold_passives_low
    row pm_low_power, met on the schematic: 57.0275 deg (at least 45) at ss_cold_passives_low
    row pm_hs_light, met on the schematic: 58.5544 deg (at least 45) at ss_cold_passives_low

## current_limit

    signoff sim runs/crossings/crossings.toml current_limit --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/current_limit
    exit 0

    current_limit ss_cold_passives_low: idle_ua=9.2837e-09, tripped=8.4803e-05, trip_ma=4.7366, held_vout=0.55643, pm_deg=120.4
    row pm_current_limit, met on the schematic: 120.4 deg (at least 45) at ss_cold_passives_low

## load_step

    signoff sim runs/crossings/crossings.toml load_step --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/load_step
    exit 0

    load_step ss_cold_passives_low: before=1.2006, lowest=1.1787, undershoot_mv=21.924
    row undershoot, met on the schematic: 21.924 mV (at most 180) at ss_cold_passives_low

## wake

    signoff sim runs/crossings/crossings.toml wake --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/wake
    exit 0

    wake ss_cold_passives_low vdd=1.6: en_rise=5.005e-06, final=1.2003, entered=7.2594e-06, peak=1.2351, left_high=7.4243e-06, supply_peak=-0.0029354, inrush_ma=2.9354, wake_us=2.4193
    wake ss_cold_passives_low vdd=1.8: en_rise=5.005e-06, final=1.2003, entered=7.1179e-06, peak=1.2342, left_high=7.2749e-06, supply_peak=-0.0029532, inrush_ma=2.9532, wake_us=2.2699
    wake ss_cold_passives_low vdd=1.95: en_rise=5.005e-06, final=1.2003, entered=7.0968e-06, peak=1.2343, left_high=7.2532e-06, supply_peak=-0.0029604, inrush_ma=2.9604, wake_us=2.2482
    row wake_time, met on the schematic: 2.419313 us (at most 5) at ss_cold_passives_low vdd=1.6; 3 values from 2.2482 to 2.4193
    row inrush, met on the schematic: 2.960357 mA (at most 6) at ss_cold_passives_low vdd=1.95; 3 values from 2.9354 to 2.9604

## psrr

    signoff sim runs/crossings/crossings.toml psrr --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/psrr
    exit 0

    psrr ss_cold_passives_low: settled=1.1846e-06, start_value=1.0382e-06..1.6, rejection_at=43.469, bias_op_error=1.0233e-05, psrr_db=43.469
    psrr ss_cold_passives_low temp=85: settled=1.1932e-06, start_value=-3.2644e-06..1.6, rejection_at=41.13, bias_op_error=6.3576e-06, psrr_db=41.13
    row psrr, met on the schematic: 43.46922 dB (at least 34) at ss_cold_passives_low
    row psrr_hot, met on the schematic: 41.13025 dB (at least 34) at ss_cold_passives_low temp=85

## quiescent

    signoff sim runs/crossings/crossings.toml quiescent --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/quiescent
    exit 0

    quiescent ss_cold_passives_low: full_ground=6.2554e-05, high_ground=3.5603e-05, low_ground=2.4149e-05, low_start=2.4149e-05, low_end=2.4149e-05, ground_full_ua=62.554, iq_hs_ua=35.603, iq_lp_ua=24.149, iq_lp_drift_ua=0
    row iq_low_power, met on the schematic: 24.14851 uA (at most 30) at ss_cold_passives_low
    row iq_high_speed, met on the schematic: 35.60302 uA (at most 150) at ss_cold_passives_low

## divider

    signoff sim runs/crossings/crossings.toml divider --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/divider
    exit 0

    divider ss_cold_passives_low: forced=-9.15e-06, pass_leak=5.2691e-18, idiv_ua=9.15
    row divider_current, met on the schematic: 9.150037 uA (at least 5, at most 10) at ss_cold_passives_low

## bias_start

    signoff sim runs/crossings/crossings.toml bias_start --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/bias_start
    exit 0

    bias_start ss_cold_passives_low: edge_final=1.1847e-06, fast_final=1.1847e-06, en_rise=5.005e-06, edge_started=5.1592e-06, fast_started=1.2627e-06, vout_peak_v=1.2974, edge_limit_final=1.3535e-06, fast_limit_final=1.3535e-06, edge_limit_started=5.2683e-06, fast_limit_started=1.4166e-06, start_edge_us=0.15415, start_fast_us=0.26267, limit_edge_us=0.26332, limit_fast_us=0.41656, zero_start_ratio=1, zero_limit_ratio=1, start_us=0.26267, ilim_start_us=0.41656
    bias_start ss_cold_passives_low vdd=1.6: edge_final=1.1847e-06, fast_final=1.1847e-06, en_rise=5.005e-06, edge_started=5.1592e-06, fast_started=1.2627e-06, vout_peak_v=1.2974, edge_limit_final=1.3535e-06, fast_limit_final=1.3535e-06, edge_limit_started=5.2683e-06, fast_limit_started=1.4166e-06, start_edge_us=0.15415, start_fast_us=0.26267, limit_edge_us=0.26332, limit_fast_us=0.41656, zero_start_ratio=1, zero_limit_ratio=1, start_us=0.26267, ilim_start_us=0.41656
    bias_start ss_cold_passives_low vdd=1.8: edge_final=1.2163e-06, fast_final=1.2163e-06, en_rise=5.005e-06, edge_started=5.1052e-06, fast_started=1.1025e-06, vout_peak_v=1.3311, edge_limit_final=1.3738e-06, fast_limit_final=1.3738e-06, edge_limit_started=5.1922e-06, fast_limit_started=1.2386e-06, start_edge_us=0.10017, start_fast_us=0.1025, limit_edge_us=0.1872, limit_fast_us=0.23855, zero_start_ratio=0.99998, zero_limit_ratio=1, start_us=0.1025, ilim_start_us=0.23855
    bias_start ss_cold_passives_low vdd=1.95: edge_final=1.2391e-06, fast_final=1.2391e-06, en_rise=5.005e-06, edge_started=5.0707e-06, fast_started=1.0142e-06, vout_peak_v=1.3283, edge_limit_final=1.3882e-06, fast_limit_final=1.3882e-06, edge_limit_started=5.1324e-06, fast_limit_started=1.1249e-06, start_edge_us=0.065675, start_fast_us=0.014178, limit_edge_us=0.12736, limit_fast_us=0.12493, zero_start_ratio=1, zero_limit_ratio=1, start_us=0.065675, ilim_start_us=0.12736
    row bias_startup, met on the schematic: 0.262674 us (at most 2) at ss_cold_passives_low
    row vout_peak, met on the schematic: 1.297442 V (at most 1.35) at ss_cold_passives_low
    row ilim_startup, met on the schematic: 0.416558 us (at most 1) at ss_cold_passives_low vdd=1.6; 3 values from 0.12736 to 0.41656

## bias_ramp

    signoff sim runs/crossings/crossings.toml bias_ramp --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/bias_ramp
    exit 0

    bias_ramp ss_cold_passives_low: final=1.1847e-06, started=0.0080023, near_end=0.0098, lag_us=-1797.7, start_us=0
    row bias_ramp_startup, met on the schematic: 0 us (at most 2) at ss_cold_passives_low

## shutdown

    signoff sim runs/crossings/crossings.toml shutdown --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/shutdown
    exit 0

    shutdown ss_cold_passives_low temp=85: floating_leak=-3.969e-09, held_leak=-8.0438e-10, floating_vout=0.018516, floating_ua=0.003969, held_ua=0.00080438, leak_ua=0.003969
    row shutdown_leakage, met on the schematic: 0.003968952 uA (at most 2) at ss_cold_passives_low temp=85

## handover

    signoff sim runs/crossings/crossings.toml handover --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/handover
    exit 0

    handover ss_cold_passives_low: vout_min_v=1.1787, vout_max_v=1.2242
    row handover_low, met on the schematic: 1.178738 V (at least 1.15) at ss_cold_passives_low
    row handover_high, met on the schematic: 1.224153 V (at most 1.25) at ss_cold_passives_low

## lp_step

    signoff sim runs/crossings/crossings.toml lp_step --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/lp_step
    exit 1

    lp_step ss_cold_passives_low: vout_min_v=1.0457, vout_max_v=1.3131
    row lp_step_low, missed on the schematic: 1.045661 V (at least 1.15) at ss_cold_passives_low
    row lp_step_high, missed on the schematic: 1.313104 V (at most 1.25) at ss_cold_passives_low

## short_circuit

    signoff sim runs/crossings/crossings.toml short_circuit --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/short_circuit
    exit 0

    short_circuit ss_cold_passives_low: before_ma=0.5356, short_peak_ma=118.11, settling_ma=4.3193, settled_ma=4.3193, short_vout=0.0040462, short_vout_mv=4.0462, short_drift=1.3891e-06, short_ma=4.3193
    row short_circuit, met on the schematic: 4.319347 mA (at most 5) at ss_cold_passives_low

## model

    signoff sim runs/crossings/crossings.toml model --corner ss_cold_passives_low --samples 0 --out build/crossings/ss_cold_passives_low/model
    exit 0

    model ss_cold_passives_low: undershoot_error_pct=4.3149, undershoot_error_signed_pct=4.3149, transistor_undershoot_mv=21.924, model_undershoot_mv=22.87, model_vout_v=1.2014, transistor_vout_v=1.2006, model_inrush_ma=2.7993, transistor_inrush_ma=2.9354, model_wake_us=2.3667, transistor_wake_us=2.4193, wake_error_pct=2.1741, wake_error_signed_pct=-2.1741, pass_fit_error_pct=2.7827, copy_fit_error_pct=3.743, pair_fit_error_pct=8.2981, limit_fit_error_pct=28.666
    row model_undershoot, met on the schematic: 4.31491 % (at most 20) at ss_cold_passives_low
    row model_vout_low, met on the schematic: 1.2014 V (at least 1.15) at ss_cold_passives_low
    row model_vout_high, met on the schematic: 1.2014 V (at most 1.25) at ss_cold_passives_low
    row model_undershoot_limit, met on the schematic: 22.87 mV (at most 180) at ss_cold_passives_low
    row model_wake_error, met on the schematic: 2.17413 % (at most 15) at ss_cold_passives_low
