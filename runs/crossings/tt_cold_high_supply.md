# tt_cold_high_supply

## duty_cycle

    signoff sim runs/crossings/crossings.toml duty_cycle --corner tt_cold_high_supply --samples 0 --out build/crossings/tt_cold_high_supply/duty_cycle
    exit 0

    duty_cycle tt_cold_high_supply: wake_high_min=1.2006, wake_high_max=1.2006, high_half_min=1.2009, high_half_max=1.2009, low_half_min=1.2007, low_half_max=1.2007, low_tenth_min=1.2009, low_tenth_max=1.2009, asleep_min_v=1.1437e-08, rewake_min=1.2006, rewake_max=1.2006, error_mv=0.9
    row function_typical, met on the schematic: 0.9 mV (at most 50) at tt_cold_high_supply
    row function, met on the schematic: 0.9 mV (at most 50) at tt_cold_high_supply

## regulation

    signoff sim runs/crossings/crossings.toml regulation --corner tt_cold_high_supply --samples 0 --out build/crossings/tt_cold_high_supply/regulation
    exit 0

    regulation tt_cold_high_supply vdd=1.6: high_half_min=1.2009, high_half_max=1.2009, high_full_min=1.2006, high_full_max=1.2006, low_half_min=1.2007, low_half_max=1.2007, low_none_min=1.2016, low_none_max=1.2016, high_half_early=1.2009, high_half_late=1.2009, high_full_early=1.2006, high_full_late=1.2006, low_half_early=1.2007, low_half_late=1.2007, low_none_early=1.2016, low_none_late=1.2016, drift_mv=0, boost_high_half=2.1912e-06, boost_high_full=1.8805e-06, boost_low_half=2.1783e-06, boost_low_none=3.1486e-06, boost_idle_na=3.1486e-06, vout_min_v=1.2006, vout_max_v=1.2016
    regulation tt_cold_high_supply vdd=1.95: high_half_min=1.2009, high_half_max=1.2009, high_full_min=1.2006, high_full_max=1.2006, low_half_min=1.2007, low_half_max=1.2007, low_none_min=1.2015, low_none_max=1.2015, high_half_early=1.2009, high_half_late=1.2009, high_full_early=1.2006, high_full_late=1.2006, low_half_early=1.2007, low_half_late=1.2007, low_none_early=1.2015, low_none_late=1.2015, drift_mv=0, boost_high_half=4.1316e-06, boost_high_full=3.6401e-06, boost_low_half=4.0901e-06, boost_low_none=5.541e-06, boost_idle_na=5.541e-06, vout_min_v=1.2006, vout_max_v=1.2015
    row vout_low, met on the schematic: 1.20057 V (at least 1.15) at tt_cold_high_supply vdd=1.95; 2 values from 1.2006 to 1.2006
    row vout_high, met on the schematic: 1.20161 V (at most 1.25) at tt_cold_high_supply vdd=1.6; 2 values from 1.2015 to 1.2016

## stability

    signoff sim runs/crossings/crossings.toml stability --corner tt_cold_high_supply --samples 0 --out build/crossings/tt_cold_high_supply/stability
    exit 0

    stability tt_cold_high_supply: settled=2.127e-07..1.7132e-05, start_value=-1.7272e-05..1.95, crossing=18544..1.2503e+06, phase_at=-151.63..-106.9, tail_op_error=0.0038431, pm_hs_deg=70.018, pm_hs_light_deg=60.028, pm_lp_deg=56.812, pm_hs_noload_deg=28.367
    row pm_high_speed, met on the schematic: 70.0184 deg (at least 45) at tt_cold_high_supply
    row pm_low_power, met on the schematic: 56.8123 deg (at least 45) at tt_cold_high_supply
    row pm_hs_light, met on the schematic: 60.0281 deg (at least 45) at tt_cold_high_supply

## current_limit

    signoff sim runs/crossings/crossings.toml current_limit --corner tt_cold_high_supply --samples 0 --out build/crossings/tt_cold_high_supply/current_limit
    exit 0

    current_limit tt_cold_high_supply: idle_ua=8.7165e-05, tripped=6.4787e-05, trip_ma=3.7296, held_vout=0.43464, pm_deg=99.74
    row pm_current_limit, met on the schematic: 99.74 deg (at least 45) at tt_cold_high_supply

## load_step

    signoff sim runs/crossings/crossings.toml load_step --corner tt_cold_high_supply --samples 0 --out build/crossings/tt_cold_high_supply/load_step
    exit 0

    load_step tt_cold_high_supply: before=1.2009, lowest=1.1774, undershoot_mv=23.455
    row undershoot, met on the schematic: 23.455 mV (at most 180) at tt_cold_high_supply

## wake

    signoff sim runs/crossings/crossings.toml wake --corner tt_cold_high_supply --samples 0 --out build/crossings/tt_cold_high_supply/wake
    exit 0

    wake tt_cold_high_supply vdd=1.6: en_rise=5.005e-06, final=1.2006, entered=7.9364e-06, peak=1.2298, left_high=8.0927e-06, supply_peak=-0.0029393, inrush_ma=2.9393, wake_us=3.0877
    wake tt_cold_high_supply vdd=1.8: en_rise=5.005e-06, final=1.2005, entered=7.7473e-06, peak=1.2295, left_high=7.8956e-06, supply_peak=-0.0029666, inrush_ma=2.9666, wake_us=2.8906
    wake tt_cold_high_supply vdd=1.95: en_rise=5.005e-06, final=1.2006, entered=7.6248e-06, peak=1.2298, left_high=7.7737e-06, supply_peak=-0.0029862, inrush_ma=2.9862, wake_us=2.7686
    row wake_time, met on the schematic: 3.0877 us (at most 5) at tt_cold_high_supply vdd=1.6; 3 values from 2.7686 to 3.0877
    row inrush, met on the schematic: 2.986221 mA (at most 6) at tt_cold_high_supply vdd=1.95; 3 values from 2.9393 to 2.9862

## psrr

    signoff sim runs/crossings/crossings.toml psrr --corner tt_cold_high_supply --samples 0 --out build/crossings/tt_cold_high_supply/psrr
    exit 0

    psrr tt_cold_high_supply: settled=9.8762e-07, start_value=-1.5889e-05..1.95, rejection_at=42.211, bias_op_error=4.4421e-06, psrr_db=42.211
    psrr tt_cold_high_supply temp=85: settled=9.985e-07, start_value=-1.8794e-06..1.95, rejection_at=40.091, bias_op_error=3.0025e-05, psrr_db=40.091
    row psrr, met on the schematic: 42.21101 dB (at least 34) at tt_cold_high_supply
    row psrr_hot, met on the schematic: 40.09105 dB (at least 34) at tt_cold_high_supply temp=85

## quiescent

    signoff sim runs/crossings/crossings.toml quiescent --corner tt_cold_high_supply --samples 0 --out build/crossings/tt_cold_high_supply/quiescent
    exit 0

    quiescent tt_cold_high_supply: full_ground=6.0174e-05, high_ground=3.2845e-05, low_ground=2.1583e-05, low_start=2.1583e-05, low_end=2.1583e-05, ground_full_ua=60.174, iq_hs_ua=32.845, iq_lp_ua=21.583, iq_lp_drift_ua=-1e-05
    row iq_low_power, met on the schematic: 21.58334 uA (at most 30) at tt_cold_high_supply
    row iq_high_speed, met on the schematic: 32.84546 uA (at most 150) at tt_cold_high_supply

## divider

    signoff sim runs/crossings/crossings.toml divider --corner tt_cold_high_supply --samples 0 --out build/crossings/tt_cold_high_supply/divider
    exit 0

    divider tt_cold_high_supply: forced=-7.7395e-06, pass_leak=2.1433e-17, idiv_ua=7.7395
    row divider_current, met on the schematic: 7.739535 uA (at least 5, at most 10) at tt_cold_high_supply

## bias_start

    signoff sim runs/crossings/crossings.toml bias_start --corner tt_cold_high_supply --samples 0 --out build/crossings/tt_cold_high_supply/bias_start
    exit 0

    bias_start tt_cold_high_supply: edge_final=9.8766e-07, fast_final=9.8766e-07, en_rise=5.005e-06, edge_started=5.0674e-06, fast_started=9.8872e-07, vout_peak_v=1.3212, edge_limit_final=1.1029e-06, fast_limit_final=1.1029e-06, edge_limit_started=5.1365e-06, fast_limit_started=1.1063e-06, start_edge_us=0.062326, start_fast_us=-0.01128, limit_edge_us=0.1315, limit_fast_us=0.10633, zero_start_ratio=1, zero_limit_ratio=1, start_us=0.062326, ilim_start_us=0.1315
    bias_start tt_cold_high_supply vdd=1.6: edge_final=9.421e-07, fast_final=9.4211e-07, en_rise=5.005e-06, edge_started=5.1457e-06, fast_started=1.2304e-06, vout_peak_v=1.2839, edge_limit_final=1.0735e-06, fast_limit_final=1.0735e-06, edge_limit_started=5.2637e-06, fast_limit_started=1.4083e-06, start_edge_us=0.14072, start_fast_us=0.23038, limit_edge_us=0.25864, limit_fast_us=0.40829, zero_start_ratio=1, zero_limit_ratio=1, start_us=0.23038, ilim_start_us=0.40829
    bias_start tt_cold_high_supply vdd=1.8: edge_final=9.6847e-07, fast_final=9.6847e-07, en_rise=5.005e-06, edge_started=5.1054e-06, fast_started=1.0691e-06, vout_peak_v=1.3021, edge_limit_final=1.0906e-06, fast_limit_final=1.0906e-06, edge_limit_started=5.2043e-06, fast_limit_started=1.2196e-06, start_edge_us=0.10032, start_fast_us=0.069058, limit_edge_us=0.19923, limit_fast_us=0.21958, zero_start_ratio=0.99999, zero_limit_ratio=1, start_us=0.10032, ilim_start_us=0.21958
    bias_start tt_cold_high_supply vdd=1.95: edge_final=9.8766e-07, fast_final=9.8766e-07, en_rise=5.005e-06, edge_started=5.0674e-06, fast_started=9.8872e-07, vout_peak_v=1.3212, edge_limit_final=1.1029e-06, fast_limit_final=1.1029e-06, edge_limit_started=5.1365e-06, fast_limit_started=1.1063e-06, start_edge_us=0.062326, start_fast_us=-0.01128, limit_edge_us=0.1315, limit_fast_us=0.10633, zero_start_ratio=1, zero_limit_ratio=1, start_us=0.062326, ilim_start_us=0.1315
    row bias_startup, met on the schematic: 0.062326 us (at most 2) at tt_cold_high_supply
    row vout_peak, met on the schematic: 1.321222 V (at most 1.35) at tt_cold_high_supply
    row ilim_startup, met on the schematic: 0.408288 us (at most 1) at tt_cold_high_supply vdd=1.6; 3 values from 0.1315 to 0.40829

## bias_ramp

    signoff sim runs/crossings/crossings.toml bias_ramp --corner tt_cold_high_supply --samples 0 --out build/crossings/tt_cold_high_supply/bias_ramp
    exit 0

    bias_ramp tt_cold_high_supply: final=9.8766e-07, started=0.0066541, near_end=0.0098, lag_us=-3145.9, start_us=0
    row bias_ramp_startup, met on the schematic: 0 us (at most 2) at tt_cold_high_supply

## shutdown

    signoff sim runs/crossings/crossings.toml shutdown --corner tt_cold_high_supply --samples 0 --out build/crossings/tt_cold_high_supply/shutdown
    exit 0

    shutdown tt_cold_high_supply temp=85: floating_leak=-6.1529e-09, held_leak=-2.0078e-09, floating_vout=0.030673, floating_ua=0.0061529, held_ua=0.0020078, leak_ua=0.0061529
    row shutdown_leakage, met on the schematic: 0.006152901 uA (at most 2) at tt_cold_high_supply temp=85

## handover

    signoff sim runs/crossings/crossings.toml handover --corner tt_cold_high_supply --samples 0 --out build/crossings/tt_cold_high_supply/handover
    exit 0

    handover tt_cold_high_supply: vout_min_v=1.1775, vout_max_v=1.2262
    row handover_low, met on the schematic: 1.177461 V (at least 1.15) at tt_cold_high_supply
    row handover_high, met on the schematic: 1.226168 V (at most 1.25) at tt_cold_high_supply

## lp_step

    signoff sim runs/crossings/crossings.toml lp_step --corner tt_cold_high_supply --samples 0 --out build/crossings/tt_cold_high_supply/lp_step
    exit 1

    lp_step tt_cold_high_supply: vout_min_v=1.0456, vout_max_v=1.3203
    row lp_step_low, missed on the schematic: 1.045618 V (at least 1.15) at tt_cold_high_supply
    row lp_step_high, missed on the schematic: 1.320347 V (at most 1.25) at tt_cold_high_supply

## short_circuit

    signoff sim runs/crossings/crossings.toml short_circuit --corner tt_cold_high_supply --samples 0 --out build/crossings/tt_cold_high_supply/short_circuit
    exit 0

    short_circuit tt_cold_high_supply: before_ma=0.53285, short_peak_ma=211.36, settling_ma=3.4224, settled_ma=3.4224, short_vout=0.0032046, short_vout_mv=3.2046, short_drift=9.058e-06, short_ma=3.4224
    row short_circuit, met on the schematic: 3.422418 mA (at most 5) at tt_cold_high_supply

## model

    signoff sim runs/crossings/crossings.toml model --corner tt_cold_high_supply --samples 0 --out build/crossings/tt_cold_high_supply/model
    exit 0

    model tt_cold_high_supply: undershoot_error_pct=4.6429, undershoot_error_signed_pct=4.6429, transistor_undershoot_mv=23.455, model_undershoot_mv=24.544, model_vout_v=1.2014, transistor_vout_v=1.2009, model_inrush_ma=2.7728, transistor_inrush_ma=2.9862, model_wake_us=2.8154, transistor_wake_us=2.7686, wake_error_pct=1.6896, wake_error_signed_pct=1.6896, pass_fit_error_pct=2.6035, copy_fit_error_pct=4.4845, pair_fit_error_pct=8.3428, limit_fit_error_pct=20.836
    row model_undershoot, met on the schematic: 4.64293 % (at most 20) at tt_cold_high_supply
    row model_vout_low, met on the schematic: 1.20143 V (at least 1.15) at tt_cold_high_supply
    row model_vout_high, met on the schematic: 1.20143 V (at most 1.25) at tt_cold_high_supply
    row model_undershoot_limit, met on the schematic: 24.544 mV (at most 180) at tt_cold_high_supply
    row model_wake_error, met on the schematic: 1.68957 % (at most 15) at tt_cold_high_supply
