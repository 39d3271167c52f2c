// ------------------------------------------------------------------------------
// rapier_driver.va    complex-envelope model of the driver
// ------------------------------------------------------------------------------
`include "disciplines.vams"

module rapier_driver(in_i, in_q, out_i, out_q);
    inout in_i, in_q, out_i, out_q;
    electrical in_i, in_q, out_i, out_q;

    // ------------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------------
    // Envelopes are peak voltages of 50 ohm waves, half the source EMF at the
    // input: |x|^2 / 100 W is the available input power and |y|^2 / 100 W
    // the output power into the load.
    parameter real gain      = 10.0  from (0:inf);    // small-signal voltage gain
    parameter real a_sat     = 1.0   from (0:inf);    // output saturation amplitude, V
    parameter real p         = 2.0   from (0:inf);    // Rapp smoothness
    parameter real alpha     = 0.0;                   // AM-PM, rad/V^2
    parameter real beta      = 0.0   from [0:inf);    // AM-PM roll-off, 1/V^2
    parameter real r_in      = 1e9   from (0:inf);    // input resistance, ohm

    real x2, phase, scale, cos_phase, sin_phase;

    analog begin
        // Input envelope
        x2 = V(in_i) * V(in_i) + V(in_q) * V(in_q);

        // Rapp AM-AM as output over input, in |x|^2 so that no square root
        // of zero reaches the Jacobian. The 1e-30 floor keeps the derivative
        // of the inner power finite at x = 0 when p is below 1.
        scale = gain / pow(1.0 + pow(gain * gain * x2 / (a_sat * a_sat) + 1e-30, p),
                           1.0 / (2.0 * p));

        // Saleh AM-PM
        phase = alpha * x2 / (1.0 + beta * x2);
        cos_phase = cos(phase);
        sin_phase = sin(phase);

        // Output envelope, the input rotated and scaled
        V(out_i) <+ scale * (V(in_i) * cos_phase - V(in_q) * sin_phase);
        V(out_q) <+ scale * (V(in_i) * sin_phase + V(in_q) * cos_phase);

        I(in_i) <+ V(in_i) / r_in;
        I(in_q) <+ V(in_q) / r_in;
    end
endmodule
