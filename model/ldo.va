`include "constants.vams"
`include "disciplines.vams"

module ldo(vin, gnd, vref, en, mode, vout);
    inout vin, gnd, vout;
    input vref, en, mode;
    electrical vin, gnd, vref, en, mode, vout;

    // internal states: the pass gate, the bias's and the mirror's start-up, and the mirror's delayed half
    electrical gate, start, mirror_start, mirror_half;

    // error amplifier, each mode
    parameter real tail_high = 25e-6 from (0:inf);
    parameter real tail_low = 0.13e-6 from (0:inf);
    parameter real gm_high = 250e-6 from (0:inf);
    parameter real gm_low = 2e-6 from (0:inf);
    parameter real output_resistance_high = 5e6 from (0:inf);
    parameter real output_resistance_low = 5e8 from (0:inf);
    parameter real offset_high = 0;
    parameter real offset_low = 0;
    parameter real offset_gate_drive_high = 0.8;
    parameter real offset_gate_drive_low = 0.7;
    parameter real mirror_pole_high = 10e6 from (0:inf);
    parameter real mirror_pole_low = 100e3 from (0:inf);
    parameter real supply_current_high = 30e-6 from [0:inf);
    parameter real supply_current_low = 5e-6 from [0:inf);

    // compensation and gate node
    parameter real miller_cap = 22e-12 from [0:inf);
    parameter real amplifier_output_cap = 0.2e-12 from [0:inf);
    parameter real gate_floor = 0.2;
    parameter real gate_ceiling_drop = 0.1;

    // pass device: exponential-to-square-law current against gate drive
    parameter real pass_k = 20e-3 from (0:inf);
    parameter real pass_threshold = 0.6;
    parameter real pass_slope = 1.4 from (1:inf);
    parameter real pass_dibl = 0.05 from [0:inf);
    parameter real pass_gate_source_cap = 3e-12 from [0:inf);
    parameter real pass_gate_drain_cap = 1e-12 from [0:inf);

    // divider, limit and enable
    parameter real divider_ratio = 0.75 from (0:1);
    parameter real divider_resistance = 160e3 from (0:inf);
    parameter real current_limit = 3.8e-3 from (0:inf);
    parameter real limit_sharpness = 4 from [1:inf);
    parameter real start_delay = 100e-9 from (0:inf);
    parameter real mirror_delay = 300e-9 from (0:inf);
    parameter real enable_clamp_conductance = 1e-3 from [0:inf);
    parameter real logic_width = 0.05 from (0:inf);

    real thermal, width, mode_high, enabled, running, tail, gm, conductance, offset, drive_reference;
    real feedback, difference, drive, amplifier_current, source_part, sink_part;
    real threshold, forward, reverse, pass_raw, pass_current, source_drain;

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
        I(start) <+ V(start) - 0.5 * (1 + tanh((V(en, gnd) - 0.5 * V(vin, gnd)) / logic_width));
        I(start) <+ ddt(start_delay * V(start));
        enabled = min(max(V(start), 0), 1);

        // the tail follows once the bias has charged the mirror's gates
        I(mirror_start) <+ V(mirror_start) - enabled;
        I(mirror_start) <+ ddt(mirror_delay * V(mirror_start));
        running = min(max(V(mirror_start), 0), 1);

        // tail, gm and output conductance follow the mode
        tail = running * (tail_low + mode_high * (tail_high - tail_low)) + 1e-15;
        gm = running * (gm_low + mode_high * (gm_high - gm_low));
        conductance = running * (1 / output_resistance_low
            + mode_high * (1 / output_resistance_high - 1 / output_resistance_low));
        offset = offset_low + mode_high * (offset_high - offset_low);
        drive_reference = offset_gate_drive_low
            + mode_high * (offset_gate_drive_high - offset_gate_drive_low);

        // half the pair's signal passes the mirror, which lags it by one pole
        feedback = divider_ratio * V(vout, gnd);
        difference = feedback - V(vref, gnd) - offset;
        I(mirror_half) <+ V(mirror_half) - difference;
        I(mirror_half) <+ ddt(V(mirror_half)
            / (`M_TWO_PI * (mirror_pole_low + mode_high * (mirror_pole_high - mirror_pole_low))));

        // amplifier output current into the gate, bounded by the tail
        drive = V(vin, gate);
        amplifier_current = tail * tanh((gm * 0.5 * (difference + V(mirror_half))
            + conductance * (drive - drive_reference)) / tail);

        // output swing: sourcing fades near vin, sinking near the floor
        source_part = 0.5 * (amplifier_current + sqrt(amplifier_current * amplifier_current + 1e-30));
        sink_part = source_part - amplifier_current;
        source_part = source_part * 0.5 * (1 + tanh((drive - gate_ceiling_drop) / logic_width));
        sink_part = sink_part * 0.5 * (1 + tanh((V(gate, gnd) - gate_floor) / logic_width));
        I(vin, gate) <+ source_part;
        I(gate, gnd) <+ sink_part;
        I(vin, gnd) <+ running * (supply_current_low
            + mode_high * (supply_current_high - supply_current_low));

        // enable clamp holds the gate at vin while the bias is off
        I(vin, gate) <+ (1 - enabled) * enable_clamp_conductance * V(vin, gate);

        // gate capacitances
        I(gate, vout) <+ ddt((miller_cap + pass_gate_drain_cap) * V(gate, vout));
        I(vin, gate) <+ ddt(pass_gate_source_cap * V(vin, gate));
        I(gate, gnd) <+ ddt(amplifier_output_cap * V(gate, gnd));

        // pass device: forward and reverse inversion charge, threshold lowered by the drain
        width = 2 * pass_slope * thermal;
        source_drain = V(vin, vout);
        threshold = pass_threshold - pass_dibl * source_drain;
        forward = width * softplus((drive - threshold) / width);
        reverse = width * softplus((drive - threshold - pass_slope * source_drain) / width);
        pass_raw = pass_k * (forward * forward - reverse * reverse);

        // current limit as a smooth clamp
        pass_current = pass_raw / pow(1 + pow(abs(pass_raw) / current_limit, limit_sharpness), 1 / limit_sharpness);
        I(vin, vout) <+ pass_current;

        // divider
        I(vout, gnd) <+ V(vout, gnd) / divider_resistance;
    end
endmodule
