// Initra LNA behavioural model

`include "disciplines.vams"
`include "constants.vams"

module initra_lna(rf_inp, rf_inn, rf_outp, rf_outn);
    inout rf_inp, rf_inn, rf_outp, rf_outn;
    electrical rf_inp, rf_inn, rf_outp, rf_outn;

    // Sensed input, input inductor state, tank voltages and tank inductor states
    electrical x, input_l, tank_l, coil_l, tank_h, coil_h;

    // Input match
    parameter real g_in = 10m from (0:inf);
    parameter real c_in = 0 from [0:inf);
    parameter real l_in = 8n from (0:inf);
    parameter real r_cm = 1M from (0:inf);

    // Gain and band shape
    parameter real a_0 = 6 from (0:inf);
    parameter real f_l = 3.4G from (0:inf);
    parameter real q_l = 2 from (0:inf);
    parameter real f_h = 7G from (0:inf);
    parameter real q_h = 1.6 from (0:inf);

    // Cubic term
    parameter real v_ip3 = 0.2 from (0:inf);

    // Output
    parameter real r_out = 150 from (0:inf);
    parameter real c_out = 0 from [0:inf);

    // Input-referred noise densities, V/sqrt(Hz) and A/sqrt(Hz)
    parameter real e_n = 0 from [0:inf);
    parameter real i_n = 0 from [0:inf);

    real v_in, v_x, i_gm, v_out;

    analog begin
        v_in = V(rf_inp, rf_inn);
        v_out = V(rf_outp, rf_outn);

        // Input conductance, capacitance and shunt inductance
        // The inductor is a capacitor behind a 1 S gyrator: V(input_l) is its current.
        I(rf_inp, rf_inn) <+ g_in * v_in + c_in * ddt(v_in) + V(input_l);
        I(input_l) <+ l_in * ddt(V(input_l)) - v_in;
        I(rf_inp) <+ V(rf_inp) / r_cm;
        I(rf_inn) <+ V(rf_inn) / r_cm;

        // Sensed input, 1 S to ground
        I(x) <+ V(x) - v_in;
        v_x = V(x);

        // Noise voltage in series with the sensed input, noise current across the port
        // Keep these two together and in this order: with the current written first and
        // the sensed-input branch between them, OpenVAF left the voltage noise out.
        I(x) <+ white_noise(e_n * e_n, "voltage");
        I(rf_inp, rf_inn) <+ white_noise(i_n * i_n, "current");

        // Memoryless transconductance, normalised to 1 S
        // (v_ip3/2) tanh(2 v / v_ip3) has the cubic term -(4/3) v^3 / v_ip3^2 and
        // saturates at v_ip3/2, where the bare cubic would fold back and grow again.
        i_gm = 0.5 * v_ip3 * tanh(2.0 * v_x / v_ip3);

        // Low tank: 1 ohm in parallel with C = Q/w0 and L = 1/(Q w0)
        I(tank_l) <+ -i_gm + V(tank_l) + q_l / (`M_TWO_PI * f_l) * ddt(V(tank_l)) + V(coil_l);
        I(coil_l) <+ 1.0 / (q_l * `M_TWO_PI * f_l) * ddt(V(coil_l)) - V(tank_l);

        // High tank, driven by the low one
        I(tank_h) <+ -V(tank_l) + V(tank_h) + q_h / (`M_TWO_PI * f_h) * ddt(V(tank_h)) + V(coil_h);
        I(coil_h) <+ 1.0 / (q_h * `M_TWO_PI * f_h) * ddt(V(coil_h)) - V(tank_h);

        // Output: open-circuit voltage -a_0 times the high tank, behind r_out and c_out
        // The sign follows the amplifier, whose common-source stage inverts.
        I(rf_outp, rf_outn) <+ (v_out + a_0 * V(tank_h)) / r_out + c_out * ddt(v_out);
        I(rf_outp) <+ V(rf_outp) / r_cm;
        I(rf_outn) <+ V(rf_outn) / r_cm;
    end
endmodule
