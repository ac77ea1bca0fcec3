`include "constants.vams"
`include "disciplines.vams"

module itabi_lna(rf_inp, rf_inn, rf_outp, rf_outn, gain_high, det_out, vdd, vddd, vss);
    inout rf_inp, rf_inn, rf_outp, rf_outn, gain_high, det_out, vdd, vddd, vss;
    electrical rf_inp, rf_inn, rf_outp, rf_outn, gain_high, det_out, vdd, vddd, vss;
    electrical input_series, input_tank, gate;    // rf_inp - R - L - tank - C - rf_inn
    electrical output_series, output_branch;      // series branch of the output tank
    electrical square, level;           // detector: mean square of the output, then its settling

    // INPUT NETWORK
    parameter real r_in = 50 from (0:inf);                   // ohm
    parameter real l_in = 5n from (0:inf);                   // H
    parameter real c_in = 100f from (0:inf);                 // F, its voltage drives the transconductance
    parameter real g_tank = 20m from (0:inf);                // S, resonance in series with the loop
    parameter real c_tank = 2p from (0:inf);                 // F
    parameter real l_tank = 0.3n from (0:inf);               // H

    // TRANSCONDUCTANCE AND OUTPUT TANK
    parameter real gm_high = 50m from [0:inf);               // S
    parameter real gm_low = 20m from [0:inf);
    parameter real k3 = 0 from (-inf:inf);                   // 1/V^2, third-order term on the gate voltage
    parameter real i_limit = 3m from (0:inf);                // A, soft limit of the output current
    parameter real g_out_high = 1m from [0:inf);             // S, shunt across the output
    parameter real g_out_low = 5m from [0:inf);
    parameter real c_out_high = 130f from [0:inf);           // F, shunt across the output
    parameter real c_out_low = 130f from [0:inf);
    parameter real r_branch_high = 65 from (0:inf);          // ohm, series branch across the output
    parameter real r_branch_low = 220 from (0:inf);
    parameter real l_branch_high = 10n from (0:inf);         // H
    parameter real l_branch_low = 12n from (0:inf);
    parameter real c_branch_high = 100f from (0:inf);        // F
    parameter real c_branch_low = 90f from (0:inf);

    // NOISE
    parameter real noise_in = 0 from [0:inf);                // V/sqrt(Hz), in series with the input network
    parameter real noise_out = 0 from [0:inf);               // A/sqrt(Hz), across the output, see below

    // DETECTOR
    parameter real det_zero = 0.6 from (-inf:inf);           // V, det_out with no signal
    parameter real det_gain = 1 from [0:inf);                // V at 1 V of differential output amplitude
    parameter real det_power = 2 from (0:inf);               // exponent of the amplitude
    parameter real det_tau = 10n from (0:inf);               // s, settling of the level
    parameter real square_tau = 1n from (0:inf);             // s, averages the square of the output
    parameter real r_det = 10 from (0:inf);                  // ohm, det_out source resistance

    // SUPPLIES AND PINS
    parameter real i_supply = 0 from [0:inf);                // A, drawn from vdd to vss
    parameter real r_pin = 1M from (0:inf);                  // ohm, DC return of each RF pin
    parameter real switch_width = 20m from (0:inf);          // V, gain_high transition about vddd/2

    branch (input_series, input_tank) input_inductor;
    branch (input_tank, gate) tank_inductor;
    branch (output_series, output_branch) output_inductor;

    real state, gm, gate_voltage, g_out, c_out, r_branch, l_branch, c_branch, drive, current, amplitude_power;

    analog begin
        // GAIN STATE
        state = 0.5 * (1 + tanh((V(gain_high, vss) - 0.5 * V(vddd, vss)) / switch_width));
        gm = state * gm_high + (1 - state) * gm_low;
        g_out = state * g_out_high + (1 - state) * g_out_low;
        c_out = state * c_out_high + (1 - state) * c_out_low;
        r_branch = state * r_branch_high + (1 - state) * r_branch_low;
        l_branch = state * l_branch_high + (1 - state) * l_branch_low;
        c_branch = state * c_branch_high + (1 - state) * c_branch_low;

        // INPUT NETWORK
        I(rf_inp, input_series) <+ V(rf_inp, input_series) / r_in;
        I(rf_inp, input_series) <+ white_noise(noise_in * noise_in / (r_in * r_in), "input");
        V(input_inductor) <+ l_in * ddt(I(input_inductor));
        I(input_tank, gate) <+ g_tank * V(input_tank, gate) + c_tank * ddt(V(input_tank, gate));
        V(tank_inductor) <+ l_tank * ddt(I(tank_inductor));
        I(gate, rf_inn) <+ c_in * ddt(V(gate, rf_inn));

        // TRANSCONDUCTANCE
        // The soft limit acts on the whole current, so the small-signal third-order term is
        // k3 - gm^2/(3 i_limit^2). The cubic folds back above a gate amplitude of sqrt(1/(3 |k3|)).
        gate_voltage = V(gate, rf_inn);
        drive = gm * (gate_voltage + k3 * gate_voltage * gate_voltage * gate_voltage);
        current = i_limit * tanh(drive / i_limit);
        I(rf_outn, rf_outp) <+ current;

        // OUTPUT TANK
        I(rf_outp, rf_outn) <+ g_out * V(rf_outp, rf_outn) + c_out * ddt(V(rf_outp, rf_outn));
        I(rf_outp, output_series) <+ V(rf_outp, output_series) / r_branch;
        V(output_inductor) <+ l_branch * ddt(I(output_inductor));
        I(output_branch, rf_outn) <+ c_branch * ddt(V(output_branch, rf_outn));
        // ngspice 45 reads no noise from this source in .noise, so the fit leaves it at zero and
        // noise_in carries the high-gain NF. The line stays because without it the transient
        // stops at its first step on the input noise's implicit equation.
        I(rf_outp, rf_outn) <+ white_noise(noise_out * noise_out, "output");

        // DC RETURNS
        I(rf_inp, vss) <+ V(rf_inp, vss) / r_pin;
        I(rf_inn, vss) <+ V(rf_inn, vss) / r_pin;
        I(rf_outp, vss) <+ V(rf_outp, vss) / r_pin;
        I(rf_outn, vss) <+ V(rf_outn, vss) / r_pin;
        I(vdd, vss) <+ i_supply;

        // DETECTOR
        // The mean square of a sine is half its amplitude squared.
        I(square, vss) <+ V(square, vss) - V(rf_outp, rf_outn) * V(rf_outp, rf_outn) + square_tau * ddt(V(square, vss));
        // The floor keeps the slope of the power finite with no signal.
        amplitude_power = pow(2 * max(V(square, vss), 0) + 1e-12, 0.5 * det_power);
        I(level, vss) <+ V(level, vss) - det_gain * amplitude_power + det_tau * ddt(V(level, vss));
        I(det_out, vss) <+ (V(det_out, vss) - det_zero - V(level, vss)) / r_det;
    end
endmodule
