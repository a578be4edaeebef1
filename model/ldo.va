`include "constants.vams"
`include "disciplines.vams"

module ldo(vin, gnd, vref, en, mode, vout);
    inout vin, gnd, vout;
    input vref, en, mode;
    electrical vin, gnd, vref, en, mode, vout;

    // internal nodes: the pass gate, fb, the start-up of the bias and the mirror, the mirror's delayed half,
    // the boost's level node, the level as its switch sees it and the switch's slow copy, and the
    // limiter's reference: its gate line and ilim's start-up
    electrical gate, fb, start, mirror_start, mirror_half, level_node, level_seen, switch_slow;
    electrical reference_line, reference_start;

    // tail: a floor set by mode, and a clamped copy of the pass current
    parameter real tail_high = 25e-6 from (0:inf);
    parameter real tail_low = 0.13e-6 from (0:inf);
    parameter real copy_ratio = 100 from (0:inf);
    parameter real copy_clamp = 24e-6 from (0:inf);
    parameter real copy_sharpness = 4 from [1:inf);
    parameter real copy_drain_floor = 0.5 from [0:inf);
    parameter real copy_supply_ratio = 1 from [0:inf);
    parameter real level_ratio = 0.25 from (0:inf);

    // error amplifier: the pair's gm follows the tail, the output conductance and mirror pole scale from a reference tail
    parameter real pair_slope = 1.3 from (0:inf);
    parameter real pair_specific_current = 1e-6 from (0:inf);
    parameter real tail_reference = 30e-6 from (0:inf);
    parameter real output_resistance = 300e3 from (0:inf);
    parameter real output_conductance_exponent = 1;
    parameter real mirror_pole = 18e6 from (0:inf);
    parameter real mirror_pole_exponent = 1;
    parameter real offset_high = 0;
    parameter real offset_low = 0;
    parameter real offset_gate_drive_high = 0.8;
    parameter real offset_gate_drive_low = 0.7;
    parameter real supply_current_high = 30e-6 from [0:inf);
    parameter real supply_current_low = 5e-6 from [0:inf);

    // gate boost: a sink on the gate while fb is below its threshold and the copy's level below its release
    parameter real boost_current = 22e-6 from [0:inf);
    parameter real boost_offset = 0.09;
    parameter real boost_width = 5e-3 from (0:inf);
    parameter real boost_release = 1e-6 from (0:inf);
    parameter real level_cap = 20e-15 from (0:inf);
    parameter real level_threshold = 0.9 from (0:inf);
    parameter real level_width = 0.05 from (0:inf);
    parameter real release_delay = 1e-9 from (0:inf);
    parameter real kick = 0 from [0:inf);
    parameter real kick_lag = 10e-9 from (0:inf);
    parameter real boost_supply_current = 3e-6 from [0:inf);

    // compensation and gate node
    parameter real miller_cap = 22e-12 from [0:inf);
    parameter real amplifier_output_cap = 0.2e-12 from [0:inf);
    parameter real amplifier_input_cap = 0.4e-12 from [0:inf);
    parameter real gate_floor = 0.2;
    parameter real gate_ceiling_drop = 0.1;

    // pass device: exponential-to-square-law current against gate drive
    parameter real pass_k = 20e-3 from (0:inf);
    parameter real pass_threshold = 0.6;
    parameter real pass_slope = 1.4 from (1:inf);
    parameter real pass_dibl = 0.05 from [0:inf);
    parameter real pass_gate_source_cap = 3e-12 from [0:inf);
    parameter real pass_gate_source_cap_off = 3e-12 from [0:inf);
    parameter real pass_gate_edge = 0.6;
    parameter real pass_gate_edge_width = 0.1 from (0:inf);
    parameter real pass_gate_cap_drive = 0.9;
    parameter real pass_gate_drain_cap = 1e-12 from [0:inf);

    // divider, limit and enable
    parameter real divider_ratio = 0.75 from (0:1);
    parameter real divider_resistance = 160e3 from (0:inf);
    parameter real divider_feedforward_cap = 0 from [0:inf);
    parameter real divider_feedback_cap = 5e-15 from [0:inf);
    parameter real current_limit = 3.8e-3 from (0:inf);
    parameter real limit_volts = 0.7 from [0:inf);
    parameter real limit_foldback = 0;
    parameter real limit_sharpness = 4 from [1:inf);
    parameter real reference_line_delay = 1e-6 from [0:inf);
    parameter real reference_delay = 100e-9 from (0:inf);
    parameter real start_delay = 100e-9 from (0:inf);
    parameter real start_share = 0.9 from (0:1);
    parameter real hold_share = 0.5 from (0:1);
    parameter real mirror_delay = 300e-9 from (0:inf);
    parameter real boost_share = 0.9 from (0:1);
    parameter real enable_clamp_conductance = 1e-3 from [0:inf);
    parameter real logic_width = 0.05 from (0:inf);

    real thermal, width, mode_high, en_high, enabled, started, running, boost_running, reference_started, reference;
    real tail_floor, copy_raw, copy, level, tail, inversion, gm, conductance, pole, offset, drive_reference;
    real feedback, difference, drive, amplifier_current, source_part, sink_part;
    real boost_on, boost_sink, level_on, bump, threshold, forward, reverse, pass_raw, limit_trip, limit_share, limit_factor;
    real pass_current, source_drain, gate_share_middle, gate_source_on, gate_source_charge;
    real sense_drain;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog begin
        thermal = $vt;

        // mode and enable as smooth levels of the supply
        mode_high = 0.5 * (1 + tanh((V(mode, gnd) - 0.5 * V(vin, gnd)) / logic_width));
        en_high = 0.5 * (1 + tanh((V(en, gnd) - 0.5 * V(vin, gnd)) / logic_width));
        I(start) <+ V(start) - en_high;
        I(start) <+ ddt(start_delay * V(start));
        enabled = min(max(V(start), 0), 1);

        // The mirror's lag starts once the bias has reached start_share of its current, since its
        // delay is fitted from that time on. The boost switches on at once when the bias reaches boost_share.
        started = 0.5 * (1 + tanh((V(start) - start_share) / (0.1 * (1 - start_share))));
        I(mirror_start) <+ V(mirror_start) - started;
        I(mirror_start) <+ ddt(mirror_delay * V(mirror_start));
        running = min(max(V(mirror_start), 0), 1);
        boost_running = 0.5 * (1 + tanh((V(start) - boost_share) / (0.1 * (1 - boost_share))));

        // The limiter's reference waits while its gate line slews, a lag that reaches start_share at the
        // fitted delay, and then rises by a lag of its own.
        I(reference_line) <+ V(reference_line) - en_high;
        I(reference_line) <+ ddt(reference_line_delay * V(reference_line));
        reference_started = 0.5 * (1 + tanh((V(reference_line) - start_share) / (0.1 * (1 - start_share))));
        I(reference_start) <+ V(reference_start) - reference_started;
        I(reference_start) <+ ddt(reference_delay * V(reference_start));
        reference = min(max(V(reference_start), 0), 1);

        // pass device: forward and reverse inversion charge, threshold lowered by the drain
        drive = V(vin, gate);
        width = 2 * pass_slope * thermal;
        source_drain = V(vin, vout);
        threshold = pass_threshold - pass_dibl * source_drain;
        forward = width * softplus((drive - threshold) / width);
        reverse = width * softplus((drive - threshold - pass_slope * source_drain) / width);
        pass_raw = pass_k * (forward * forward - reverse * reverse);

        // The current limit is a smooth clamp whose trip moves with vout. The reference sets its trip and
        // its share of the pass current, so that it does not act while the reference is down; 1 pA keeps
        // the trip above zero there.
        limit_trip = reference * current_limit * (1 + limit_foldback * (V(vout, gnd) - limit_volts)) + 1e-12;
        limit_share = 1 / pow(1 + pow(abs(pass_raw) / limit_trip, limit_sharpness), 1 / limit_sharpness);
        limit_factor = 1 - reference * (1 - limit_share);
        pass_current = pass_raw * limit_factor;

        // The sense device is the pass device at 1 / copy_ratio, with its drain held at vout by the
        // cascode down to copy_drain_floor, below which the copy falls behind the pass current.
        sense_drain = V(vout, gnd) + width * softplus((copy_drain_floor - V(vout, gnd)) / width);
        source_drain = V(vin, gnd) - sense_drain;
        threshold = pass_threshold - pass_dibl * source_drain;
        forward = width * softplus((drive - threshold) / width);
        reverse = width * softplus((drive - threshold - pass_slope * source_drain) / width);
        copy_raw = max(pass_k * (forward * forward - reverse * reverse), 0) * limit_factor / copy_ratio;

        // tail: the mode's floor and the copy, clamped as smoothly as the limit
        tail_floor = running * (tail_low + mode_high * (tail_high - tail_low));
        copy = enabled * copy_raw / pow(1 + pow(copy_raw / copy_clamp, copy_sharpness), 1 / copy_sharpness);
        tail = tail_floor + copy + 1e-15;

        // The boost's switch sees the level through a lag, which behind the level's steady slew is its
        // delay, and turns within level_width of its threshold.
        I(level_seen) <+ V(level_seen) - V(level_node, gnd);
        I(level_seen) <+ ddt(release_delay * V(level_seen));
        level_on = 0.5 * (1 + tanh((V(level_seen) - level_threshold) / level_width));

        // Each edge of the sink, at the boost's start or at its level switch, couples into iboost, which
        // moves the sink and the level's source by exp(kick) at once and settles with kick_lag: the
        // switch less its slow copy.
        I(switch_slow) <+ V(switch_slow) - boost_running * level_on;
        I(switch_slow) <+ ddt(kick_lag * V(switch_slow));
        bump = exp(kick * (boost_running * level_on - V(switch_slow)));

        // The boost's level node is a capacitance between its release current from vin and the copy's
        // level sink, each fading at its rail, so it slews on their small difference as in the cell.
        level = level_ratio * copy;
        I(level_node, gnd) <+ ddt(level_cap * V(level_node, gnd));
        I(level_node, gnd) <+ level * tanh(V(level_node, gnd) / logic_width)
            - bump * boost_release * tanh(V(vin, level_node) / logic_width);

        // the pair's gm of one side at half the tail, from weak to strong inversion
        inversion = 0.5 * tail / pair_specific_current;
        gm = 0.5 * tail / (pair_slope * thermal) * 2 / (1 + sqrt(1 + 4 * inversion));
        conductance = pow(tail / tail_reference, output_conductance_exponent) / output_resistance;
        pole = mirror_pole * pow(tail / tail_reference, mirror_pole_exponent);
        offset = offset_low + mode_high * (offset_high - offset_low);
        drive_reference = offset_gate_drive_low
            + mode_high * (offset_gate_drive_high - offset_gate_drive_low);

        // half the pair's signal passes the mirror, which lags it by one pole
        feedback = V(fb, gnd);
        difference = feedback - V(vref, gnd) - offset;
        I(mirror_half) <+ V(mirror_half) - difference;
        I(mirror_half) <+ ddt(V(mirror_half) / (`M_TWO_PI * pole));

        // amplifier output current into the gate, bounded by the tail
        amplifier_current = tail * tanh((gm * 0.5 * (difference + V(mirror_half))
            + conductance * (drive - drive_reference)) / tail);

        // output swing: sourcing fades near vin, sinking near the floor
        source_part = 0.5 * (amplifier_current + sqrt(amplifier_current * amplifier_current + 1e-30));
        sink_part = source_part - amplifier_current;
        source_part = source_part * 0.5 * (1 + tanh((drive - gate_ceiling_drop) / logic_width));
        sink_part = sink_part * 0.5 * (1 + tanh((V(gate, gnd) - gate_floor) / logic_width));
        I(vin, gate) <+ source_part;
        I(gate, gnd) <+ sink_part;

        // gate boost: on below its threshold until the copy's level shows the pass device conducting
        boost_on = 0.5 * (1 - tanh((feedback - V(vref, gnd) + boost_offset) / boost_width)) * level_on;
        boost_sink = boost_running * boost_current * boost_on * bump;
        I(gate, gnd) <+ boost_sink * 0.5 * (1 + tanh((V(gate, gnd) - gate_floor) / logic_width));

        // supply: bias, floor and amplifier, the copy's sense branch, its share of the tail, and the boost's own
        I(vin, gnd) <+ running * (supply_current_low + mode_high * (supply_current_high - supply_current_low))
            + (1 + copy_supply_ratio) * copy + enabled * boost_supply_current;

        // enable clamp holds the gate at vin until the bias's start-up lets hold rise
        I(vin, gate) <+ 0.5 * (1 - tanh((V(start) - hold_share) / (0.1 * (1 - hold_share))))
            * enable_clamp_conductance * V(vin, gate);

        // The pass device's gate-source capacitance rises from its value without a channel along a
        // logistic of the gate drive, through the value read at the middle load, as a charge.
        gate_share_middle = 0.5 * (1 + tanh(0.5 * (pass_gate_cap_drive - pass_gate_edge) / pass_gate_edge_width));
        gate_source_on = pass_gate_source_cap_off + (pass_gate_source_cap - pass_gate_source_cap_off) / gate_share_middle;
        gate_source_charge = pass_gate_source_cap_off * drive + (gate_source_on - pass_gate_source_cap_off)
            * pass_gate_edge_width * softplus((drive - pass_gate_edge) / pass_gate_edge_width);

        // gate capacitances
        I(gate, vout) <+ ddt((miller_cap + pass_gate_drain_cap) * V(gate, vout));
        I(vin, gate) <+ ddt(gate_source_charge);
        I(gate, gnd) <+ ddt(amplifier_output_cap * V(gate, gnd));

        // pass device, and the divider with Cff across its upper part and the pair's gate on fb
        I(vin, vout) <+ pass_current;
        I(vout, fb) <+ V(vout, fb) / ((1 - divider_ratio) * divider_resistance)
            + ddt(divider_feedforward_cap * V(vout, fb));
        I(fb, gnd) <+ V(fb, gnd) / (divider_ratio * divider_resistance)
            + ddt((divider_feedback_cap + amplifier_input_cap) * V(fb, gnd));
    end
endmodule
