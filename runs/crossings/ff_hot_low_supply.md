# ff_hot_low_supply

## duty_cycle

    signoff sim runs/crossings/crossings.toml duty_cycle --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/duty_cycle
    exit 0

    duty_cycle ff_hot_low_supply: wake_high_min=1.2009, wake_high_max=1.201, high_half_min=1.2015, high_half_max=1.2015, low_half_min=1.2013, low_half_max=1.2013, low_tenth_min=1.2018, low_tenth_max=1.2018, asleep_min_v=1.1651e-07, rewake_min=1.201, rewake_max=1.201, error_mv=1.84
    row function_typical, met on the schematic: 1.84 mV (at most 50) at ff_hot_low_supply
    row function, met on the schematic: 1.84 mV (at most 50) at ff_hot_low_supply

## regulation

    signoff sim runs/crossings/crossings.toml regulation --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/regulation
    exit 0

    regulation ff_hot_low_supply vdd=1.6: high_half_min=1.2015, high_half_max=1.2015, high_full_min=1.201, high_full_max=1.201, low_half_min=1.2013, low_half_max=1.2013, low_none_min=1.2029, low_none_max=1.2029, high_half_early=1.2015, high_half_late=1.2015, high_full_early=1.201, high_full_late=1.201, low_half_early=1.2013, low_half_late=1.2013, low_none_early=1.2029, low_none_late=1.2029, drift_mv=0, boost_high_half=0.11882, boost_high_full=0.10245, boost_low_half=0.11844, boost_low_none=0.16274, boost_idle_na=0.16274, vout_min_v=1.2009, vout_max_v=1.2029
    regulation ff_hot_low_supply vdd=1.95: high_half_min=1.2015, high_half_max=1.2015, high_full_min=1.201, high_full_max=1.201, low_half_min=1.2014, low_half_max=1.2014, low_none_min=1.2029, low_none_max=1.2029, high_half_early=1.2015, high_half_late=1.2015, high_full_early=1.201, high_full_late=1.201, low_half_early=1.2014, low_half_late=1.2014, low_none_early=1.2029, low_none_late=1.2029, drift_mv=0, boost_high_half=0.18513, boost_high_full=0.16397, boost_low_half=0.18436, boost_low_none=0.23984, boost_idle_na=0.23984, vout_min_v=1.201, vout_max_v=1.2029
    row vout_low, met on the schematic: 1.20095 V (at least 1.15) at ff_hot_low_supply vdd=1.6; 2 values from 1.2009 to 1.201
    row vout_high, met on the schematic: 1.20293 V (at most 1.25) at ff_hot_low_supply vdd=1.6; 2 values from 1.2029 to 1.2029

## stability

    signoff sim runs/crossings/crossings.toml stability --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/stability
    exit 0

    stability ff_hot_low_supply: settled=2.2277e-07..1.7279e-05, start_value=3.398e-10..1.6, crossing=14442..9.7149e+05, phase_at=-147.21..-107.75, tail_op_error=0.0095006, pm_hs_deg=69.588, pm_hs_light_deg=61.142, pm_lp_deg=62.15, pm_hs_noload_deg=32.794
    row pm_high_speed, met on the schematic: 69.5875 deg (at least 45) at ff_hot_low_supply
    row pm_low_power, met on the schematic: 62.1504 deg (at least 45) at ff_hot_low_supply
    row pm_hs_light, met on the schematic: 61.1422 deg (at least 45) at ff_hot_low_supply

## current_limit

    signoff sim runs/crossings/crossings.toml current_limit --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/current_limit
    exit 0

    current_limit ff_hot_low_supply: idle_ua=0.00012569, tripped=6.2811e-05, trip_ma=3.636, held_vout=0.4191, pm_deg=134.22
    row pm_current_limit, met on the schematic: 134.22 deg (at least 45) at ff_hot_low_supply

## load_step

    signoff sim runs/crossings/crossings.toml load_step --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/load_step
    exit 0

    load_step ff_hot_low_supply: before=1.2015, lowest=1.1632, undershoot_mv=38.247
    row undershoot, met on the schematic: 38.247 mV (at most 180) at ff_hot_low_supply

## wake

    signoff sim runs/crossings/crossings.toml wake --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/wake
    exit 0

    wake ff_hot_low_supply vdd=1.6: en_rise=5.005e-06, final=1.201, entered=7.9854e-06, peak=1.2118, supply_peak=-0.0028076, inrush_ma=2.8076, wake_us=2.9804
    wake ff_hot_low_supply vdd=1.8: en_rise=5.005e-06, final=1.201, entered=7.8716e-06, peak=1.2124, supply_peak=-0.0028464, inrush_ma=2.8464, wake_us=2.8666
    wake ff_hot_low_supply vdd=1.95: en_rise=5.005e-06, final=1.201, entered=7.7494e-06, peak=1.2129, supply_peak=-0.0028758, inrush_ma=2.8758, wake_us=2.7444
    row wake_time, met on the schematic: 2.98041 us (at most 5) at ff_hot_low_supply vdd=1.6; 3 values from 2.7444 to 2.9804
    row inrush, met on the schematic: 2.875834 mA (at most 6) at ff_hot_low_supply vdd=1.95; 3 values from 2.8076 to 2.8758

## psrr

    signoff sim runs/crossings/crossings.toml psrr --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/psrr
    exit 0

    psrr ff_hot_low_supply: settled=8.9192e-07, start_value=2.2688e-07..1.6, rejection_at=40.072, bias_op_error=7.676e-06, psrr_db=40.072
    psrr ff_hot_low_supply temp=85: settled=8.9192e-07, start_value=2.2688e-07..1.6, rejection_at=40.072, bias_op_error=7.676e-06, psrr_db=40.072
    row psrr, met on the schematic: 40.07225 dB (at least 34) at ff_hot_low_supply
    row psrr_hot, met on the schematic: 40.07225 dB (at least 34) at ff_hot_low_supply temp=85

## quiescent

    signoff sim runs/crossings/crossings.toml quiescent --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/quiescent
    exit 0

    quiescent ff_hot_low_supply: full_ground=5.9673e-05, high_ground=3.2419e-05, low_ground=2.1081e-05, low_start=2.1081e-05, low_end=2.1081e-05, ground_full_ua=59.673, iq_hs_ua=32.419, iq_lp_ua=21.081, iq_lp_drift_ua=-2e-05
    row iq_low_power, met on the schematic: 21.08065 uA (at most 30) at ff_hot_low_supply
    row iq_high_speed, met on the schematic: 32.41865 uA (at most 150) at ff_hot_low_supply

## divider

    signoff sim runs/crossings/crossings.toml divider --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/divider
    exit 0

    divider ff_hot_low_supply: forced=-7.2202e-06, pass_leak=3.6779e-10, idiv_ua=7.2205
    row divider_current, met on the schematic: 7.220528 uA (at least 5, at most 10) at ff_hot_low_supply

## bias_start

    signoff sim runs/crossings/crossings.toml bias_start --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/bias_start
    exit 0

    bias_start ff_hot_low_supply: edge_final=8.9197e-07, fast_final=8.9197e-07, en_rise=5.005e-06, edge_started=5.0793e-06, fast_started=1.0961e-06, vout_peak_v=1.2889, edge_limit_final=9.3393e-07, fast_limit_final=9.3393e-07, edge_limit_started=5.0939e-06, fast_limit_started=1.1418e-06, start_edge_us=0.074231, start_fast_us=0.096056, limit_edge_us=0.08885, limit_fast_us=0.14181, zero_start_ratio=0.99999, zero_limit_ratio=1, start_us=0.096056, ilim_start_us=0.14181
    bias_start ff_hot_low_supply vdd=1.6: edge_final=8.9197e-07, fast_final=8.9197e-07, en_rise=5.005e-06, edge_started=5.0793e-06, fast_started=1.0961e-06, vout_peak_v=1.2889, edge_limit_final=9.3393e-07, fast_limit_final=9.3393e-07, edge_limit_started=5.0939e-06, fast_limit_started=1.1418e-06, start_edge_us=0.074231, start_fast_us=0.096056, limit_edge_us=0.08885, limit_fast_us=0.14181, zero_start_ratio=0.99999, zero_limit_ratio=1, start_us=0.096056, ilim_start_us=0.14181
    bias_start ff_hot_low_supply vdd=1.8: edge_final=9.188e-07, fast_final=9.188e-07, en_rise=5.005e-06, edge_started=5.0584e-06, fast_started=9.949e-07, vout_peak_v=1.2964, edge_limit_final=9.5064e-07, fast_limit_final=9.5064e-07, edge_limit_started=5.0688e-06, fast_limit_started=1.0357e-06, start_edge_us=0.05339, start_fast_us=-0.0050994, limit_edge_us=0.063745, limit_fast_us=0.03573, zero_start_ratio=1, zero_limit_ratio=1, start_us=0.05339, ilim_start_us=0.063745
    bias_start ff_hot_low_supply vdd=1.95: edge_final=9.3979e-07, fast_final=9.3977e-07, en_rise=5.005e-06, edge_started=5.0412e-06, fast_started=9.3956e-07, vout_peak_v=1.3066, edge_limit_final=9.6314e-07, fast_limit_final=9.6314e-07, edge_limit_started=5.0423e-06, fast_limit_started=9.8548e-07, start_edge_us=0.036145, start_fast_us=-0.060439, limit_edge_us=0.037306, limit_fast_us=-0.014516, zero_start_ratio=0.99998, zero_limit_ratio=1, start_us=0.036145, ilim_start_us=0.037306
    row bias_startup, met on the schematic: 0.096056 us (at most 2) at ff_hot_low_supply
    row vout_peak, met on the schematic: 1.288943 V (at most 1.35) at ff_hot_low_supply
    row ilim_startup, met on the schematic: 0.141814 us (at most 1) at ff_hot_low_supply vdd=1.6; 3 values from 0.037306 to 0.14181

## bias_ramp

    signoff sim runs/crossings/crossings.toml bias_ramp --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/bias_ramp
    exit 0

    bias_ramp ff_hot_low_supply: final=8.9197e-07, started=0.0069584, near_end=0.0098, lag_us=-2841.7, start_us=0
    row bias_ramp_startup, met on the schematic: 0 us (at most 2) at ff_hot_low_supply

## shutdown

    signoff sim runs/crossings/crossings.toml shutdown --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/shutdown
    exit 0

    shutdown ff_hot_low_supply temp=85: floating_leak=-9.0606e-09, held_leak=-5.058e-09, floating_vout=0.029775, floating_ua=0.0090606, held_ua=0.005058, leak_ua=0.0090606
    row shutdown_leakage, met on the schematic: 0.009060648 uA (at most 2) at ff_hot_low_supply temp=85

## handover

    signoff sim runs/crossings/crossings.toml handover --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/handover
    exit 0

    handover ff_hot_low_supply: vout_min_v=1.1633, vout_max_v=1.2417
    row handover_low, met on the schematic: 1.163264 V (at least 1.15) at ff_hot_low_supply
    row handover_high, met on the schematic: 1.241729 V (at most 1.25) at ff_hot_low_supply

## lp_step

    signoff sim runs/crossings/crossings.toml lp_step --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/lp_step
    exit 1

    lp_step ff_hot_low_supply: vout_min_v=1.0095, vout_max_v=1.3592
    row lp_step_low, missed on the schematic: 1.009516 V (at least 1.15) at ff_hot_low_supply
    row lp_step_high, missed on the schematic: 1.359206 V (at most 1.25) at ff_hot_low_supply

## short_circuit

    signoff sim runs/crossings/crossings.toml short_circuit --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/short_circuit
    exit 0

    short_circuit ff_hot_low_supply: before_ma=0.53242, short_peak_ma=150.85, settling_ma=3.1192, settled_ma=3.1192, short_vout=0.0029087, short_vout_mv=2.9087, short_drift=2.8854e-06, short_ma=3.1192
    row short_circuit, met on the schematic: 3.119176 mA (at most 5) at ff_hot_low_supply

## model

    signoff sim runs/crossings/crossings.toml model --corner ff_hot_low_supply --samples 0 --out build/crossings/ff_hot_low_supply/model
    exit 0

    model ff_hot_low_supply: undershoot_error_pct=0.82098, undershoot_error_signed_pct=0.82098, transistor_undershoot_mv=38.247, model_undershoot_mv=38.561, model_vout_v=1.2022, transistor_vout_v=1.2015, model_inrush_ma=2.6091, transistor_inrush_ma=2.8076, model_wake_us=3.0943, transistor_wake_us=2.9804, wake_error_pct=3.8223, wake_error_signed_pct=3.8223, pass_fit_error_pct=0.94603, copy_fit_error_pct=5.5764, pair_fit_error_pct=4.9048, limit_fit_error_pct=18.841
    row model_undershoot, met on the schematic: 0.820979 % (at most 20) at ff_hot_low_supply
    row model_vout_low, met on the schematic: 1.20223 V (at least 1.15) at ff_hot_low_supply
    row model_vout_high, met on the schematic: 1.20223 V (at most 1.25) at ff_hot_low_supply
    row model_undershoot_limit, met on the schematic: 38.561 mV (at most 180) at ff_hot_low_supply
    row model_wake_error, met on the schematic: 3.82233 % (at most 15) at ff_hot_low_supply
