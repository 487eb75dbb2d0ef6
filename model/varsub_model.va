// Varsub behavioural model

`include "constants.vams"
`include "disciplines.vams"

module varsub_model(VDD, VSS, EN, IOUT);
    inout VDD, VSS, EN, IOUT;
    electrical VDD, VSS, EN, IOUT;
    electrical level;

    // core A current, quadratic in temperature about t_ref, linear in supply about vdd_ref
    parameter real i1_a0 = 4.78e-6 from (0:inf);
    parameter real i1_a1 = 0.0;
    parameter real i1_a2 = 0.0;
    parameter real i1_supply = 0.0;

    // core B current
    parameter real i2_a0 = 4.49e-6 from (0:inf);
    parameter real i2_a1 = 0.0;
    parameter real i2_a2 = 0.0;
    parameter real i2_supply = 0.0;

    // supply ripple carried into the subtraction's output by the core gates' capacitance
    parameter real c_x = 0.0;

    // subtraction ratios, linear in temperature and supply
    parameter real n0 = 3.87 from (0:inf);
    parameter real n1 = 0.0;
    parameter real n_supply = 0.0;
    parameter real m0 = 2.0 from (0:inf);
    parameter real m1 = 0.0;
    parameter real m_supply = 0.0;

    // output mirror
    parameter real gain0 = 1.0 from (0:inf);
    parameter real gain1 = 0.0;
    parameter real gain_supply = 0.0;
    parameter real tau_f = 0.68e-6 from (0:inf);
    parameter real v_knee = 0.1 from (0:inf);

    // operating point of the fits, and the supply current
    parameter real t_ref = 27.0;
    parameter real vdd_ref = 1.8 from (0:inf);
    parameter real idd = 0.0 from [0:inf);
    parameter real en_width = 0.05 from (0:inf);

    // volts on the level node for each ampere of output current
    parameter real level_scale = 1.0e5 from (0:inf);

    real dt, dv, i1, i2, n, m, gain, target, on, headroom;

    analog begin
        dt = $temperature - `P_CELSIUS0 - t_ref;
        dv = V(VDD, VSS) - vdd_ref;

        // Core currents
        i1 = (i1_a0 + i1_a1 * dt + i1_a2 * dt * dt) * (1.0 + i1_supply * dv);
        i2 = (i2_a0 + i2_a1 * dt + i2_a2 * dt * dt) * (1.0 + i2_supply * dv);

        // Subtraction and output mirror
        n = n0 + n1 * dt + n_supply * dv;
        m = m0 + m1 * dt + m_supply * dv;
        gain = gain0 + gain1 * dt + gain_supply * dv;
        on = 0.5 * (1.0 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / en_width));
        target = on * gain * (n * i1 - m * i2);

        // First-order low-pass of tau_f, carried on the level node
        I(level) <+ V(level) - level_scale * target;
        I(level) <+ -level_scale * on * gain * ddt(c_x * V(VDD, VSS));
        I(level) <+ ddt(tau_f * V(level));

        // Output current, falling off as the load nears the supply
        headroom = V(VDD, IOUT);
        I(VDD, IOUT) <+ V(level) / level_scale * tanh(headroom / v_knee);

        // Supply current
        I(VDD, VSS) <+ on * idd;
    end
endmodule
