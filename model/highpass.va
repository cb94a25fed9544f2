// ----------------------------------------------------------------------------
// highpass.va    behavioural model of the leapfrog high-pass filter
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module highpass(vdd, vss, iin, iout, iref, itune);

    inout vdd, vss, iin, iout, iref, itune;
    electrical vdd, vss, iin, iout, iref, itune;
    electrical s, ca, cb, va;
    electrical line;

    // ------------------------------------------------------------------------
    // Parameters, from the block testbenches at one corner
    // ------------------------------------------------------------------------

    parameter real cap_a         = 8.503371e-11  from (0:inf); // capacitor CA (F)
    parameter real cap_b         = 8.496602e-11  from (0:inf); // capacitor CB (F)
    parameter real rhalf         = 3.916515e+06  from (0:inf); // degeneration half (ohm)
    parameter real kf_a          = 8.425451e-01  from (0:inf); // integrator A gain times rhalf at n = 1
    parameter real kf_b          = 8.443631e-01  from (0:inf); // integrator B gain times rhalf at n = 1
    parameter real g_ca          = 1e-12     from [0:inf);     // leak on CA (S)
    parameter real g_cb          = 1e-12     from [0:inf);     // leak on CB (S)
    parameter real ns            = 1.612524e+00  from (0:inf); // slope factor of the steering pairs at n = 1
    parameter real tune_quad     = 1.080292e+01;               // second-order term of ln n (1/V^2)
    parameter real rf            = 1.340225e+06  from (0:inf); // tuning resistor Rf (ohm)
    parameter real tc1           = 0.0;                        // resistor temperature coefficient (1/K)
    parameter real tc2           = 0.0;                        // second-order resistor coefficient (1/K^2)
    parameter real tnom          = 300.15    from (0:inf);     // reference temperature of rhalf and rf (K)
    parameter real i_sat         = 8.322094e-08  from (0:inf); // integrator output limit at n = 1 (A)
    parameter real clip_order    = 4.679987e+00  from (1:inf); // sharpness of the limit, sets the swing at 1% THD
    parameter real gain_in       = 9.999765e-01;               // input mirror, iin to S
    parameter real mirror_out    = 9.969231e-01;               // output copy, S to iout
    parameter real mirror_ca     = 9.967792e-01;               // CA copy
    parameter real mirror_cb     = 4.983885e-01;               // CB copy
    parameter real f_upper       = 5.012954e+04  from (0:inf); // pole of the S node and mirrors at rest (Hz)
    parameter real s_bias        = 9.897612e-08  from (0:inf); // standing current of the S diode (A)
    parameter real s_share       = 3.197062e-01  from [0:1);   // share of the S pole's time constant that goes as 1/current
    parameter real idd           = 1.830979e-06  from [0:inf); // supply current at 100 nA reference (A)
    parameter real idd_off       = 1.290240e-10  from [0:inf); // supply current with no reference (A)
    parameter real v_half        = 9.451734e-01  from (0:inf); // supply at which the passband gain halves (V)
    parameter real v_knee        = 8.474048e-02  from (0:inf); // width of the supply gate (V)
    parameter real i_junction    = 1.034859e-11  from (0:inf); // output junction to vdd at zero bias (A)
    parameter real v_junction    = 5.490533e-02  from (0:inf); // output junction slope (V)
    parameter real v_in          = 5.385630e-01;               // input pin voltage at rest (V)
    parameter real in_bias       = 1.096510e-07  from (0:inf); // standing current of the input diode (A)
    parameter real in_slope      = 5.151377e-02  from (0:inf); // input diode slope, n UT (V)
    parameter real c_in          = 1.368799e-12  from [0:inf); // input pin capacitance (F)
    parameter real i_ref         = 9.942197e-08  from (0:inf); // reference current of the parameters (A)
    parameter real v_ref         = 5.780350e-01;               // reference pin voltage at i_ref (V)
    parameter real ref_slope     = 5.042935e-02  from (0:inf); // reference diode slope (V)
    parameter real bias_floor    = 0.02      from (0:inf);     // bias share below which the signal paths close
    parameter real v_a           = 0.5;                        // steering gate line va (V)
    parameter real r_a           = 1e3       from (0:inf);     // output resistance of the va buffer (ohm)

    // ------------------------------------------------------------------------
    // Noise, from the block testbenches with the loop open
    // ------------------------------------------------------------------------

    // Densities are white, and flicker at 1 Hz falling as 1/f^slope. The
    // integrators' noise is referred to their capacitors (V/sqrt(Hz)), the
    // others are currents (A/sqrt(Hz)). The nb line's noise is a current at
    // the iref pin, and line_* is the share of it that each node takes.
    parameter real noise_s_white      = 4.336425e-13  from [0:inf); // S, input stage and output mirror diode
    parameter real noise_s_flicker    = 5.478352e-12  from [0:inf);
    parameter real noise_s_slope      = 8.358219e-01  from (0:inf);
    parameter real noise_ca_white     = 2.531436e-13  from [0:inf); // CA copy and sinks
    parameter real noise_ca_flicker   = 3.588993e-12  from [0:inf);
    parameter real noise_ca_slope     = 8.401343e-01  from (0:inf);
    parameter real noise_cb_white     = 1.789701e-13  from [0:inf); // CB copy and sink
    parameter real noise_cb_flicker   = 2.537410e-12  from [0:inf);
    parameter real noise_cb_slope     = 8.401355e-01  from (0:inf);
    parameter real noise_out_white    = 2.531123e-13  from [0:inf); // output copy and sink
    parameter real noise_out_flicker  = 3.588265e-12  from [0:inf);
    parameter real noise_out_slope    = 8.401314e-01  from (0:inf);
    parameter real noise_a_white      = 1.734674e-06  from [0:inf); // integrator A at CA
    parameter real noise_a_flicker    = 3.211992e-05  from [0:inf);
    parameter real noise_a_slope      = 8.507835e-01  from (0:inf);
    parameter real noise_b_white      = 1.735014e-06  from [0:inf); // integrator B at CB
    parameter real noise_b_flicker    = 3.211742e-05  from [0:inf);
    parameter real noise_b_slope      = 8.507582e-01  from (0:inf);
    parameter real noise_line_white   = 2.349443e-13  from [0:inf); // nb line at the iref pin
    parameter real noise_line_flicker = 3.578356e-12  from [0:inf);
    parameter real noise_line_slope   = 8.400345e-01  from (0:inf);
    parameter real line_s             = -1.168287e+00;       // current injected into S per unit of iref
    parameter real line_ca            = -1.167798e+00;       // into CA
    parameter real line_cb            = -4.932856e-01;       // into CB
    parameter real line_out           = -9.866801e-01;       // out of iout

    real dt, rhalf_t, rf_t, vab, n, i_bias, bias, gate, on, limit, u_a, u_b, x, a, b, y;
    real s_level, s_log;

    analog begin

        // resistors at the die temperature
        dt      = $temperature - tnom;
        rhalf_t = rhalf * (1.0 + tc1 * dt + tc2 * dt * dt);
        rf_t    = rf * (1.0 + tc1 * dt + tc2 * dt * dt);

        // itune through Rf onto the va buffer, vb is the pin itself
        I(itune, va) <+ V(itune, va) / rf_t;
        I(va, vss)   <+ (V(va, vss) - v_a) / r_a;

        // exponential tuning, n = exp((va - vb) / (ns UT)); the steering
        // pairs leave weak inversion at the ends, hence the square term
        vab = -V(itune, va);
        n   = exp(vab / (ns * $vt) + tune_quad * vab * vab);

        // Reference pin, the diode of the bias tree. Every standing current
        // scales with the current it takes, and the signal paths close
        // when that current or the supply is gone.
        i_bias = i_ref * (limexp((V(iref, vss) - v_ref) / ref_slope) - exp(-v_ref / ref_slope));
        I(iref, vss) <+ i_bias;
        bias = i_bias / i_ref;
        gate = 1.0 / (1.0 + limexp((v_half - V(vdd, vss)) / v_knee));
        on   = gate * bias * sqrt(1.0 + bias_floor * bias_floor)
               / sqrt(bias * bias + bias_floor * bias_floor);
        limit = i_sat * gate * bias + 1e-15;

        // The input diode's log law and its capacitance distort a large
        // tone, so the signal x is the diode current less the standing
        // current of its bias source.
        x = in_bias * (limexp((V(iin, vss) - v_in) / in_slope) - gate * bias);
        I(iin, vss) <+ x + ddt(c_in * V(iin, vss));

        // Each integrator gives g v until its resistor current reaches the
        // follower current, then i_sat / n. The limit u / (1 + |u|^p)^(1/p)
        // is drawn with the order p that puts 1% THD at the measured swing.
        u_a = kf_a * V(ca, vss) / (rhalf_t * limit);
        u_b = kf_b * V(cb, vss) / (rhalf_t * limit);
        // |u|^p is taken as (u^2 + 1e-24)^(p/2), whose derivative is
        // defined at u = 0, where the operating-point search starts.
        a = on * limit / n * u_a / pow(1.0 + pow(u_a * u_a + 1e-24, clip_order / 2.0), 1.0 / clip_order);
        b = on * limit / n * u_b / pow(1.0 + pow(u_b * u_b + 1e-24, clip_order / 2.0), 1.0 / clip_order);

        // Summing node S, one pole; V(s) is the S current in amperes. When
        // the diode's current s_bias + y falls, s_share of the time constant
        // grows as 1/(s_bias + y), which sets the full scale at 1 kHz. Below
        // 1/1000 of s_bias the logarithm goes on as its tangent.
        s_level = 1.0 + V(s, vss) / s_bias;
        if (s_level > 1e-3)
            s_log = ln(s_level);
        else
            s_log = ln(1e-3) + (s_level - 1e-3) / 1e-3;
        I(s, vss) <+ V(s, vss) + ddt((s_share * s_bias * s_log + (1.0 - s_share) * V(s, vss))
                                     / (`M_TWO_PI * f_upper));
        I(s, vss) <+ -(on * gain_in * x + a);
        y = V(s, vss);

        // Integrator capacitors, C dVa/dt = b - mca y and C dVb/dt = -mcb y.
        // The 1 pS leaks only keep the operating point defined, since the
        // limiters are flat far out. The block bench sees about 1.7 nS on CA,
        // but the filter's stopband falls at 40 dB a decade down to 5 Hz,
        // so that conductance is not applied.
        I(ca, vss) <+ ddt(cap_a * V(ca, vss)) + g_ca * V(ca, vss);
        I(ca, vss) <+ on * mirror_ca * y - b;
        I(cb, vss) <+ ddt(cap_b * V(cb, vss)) + g_cb * V(cb, vss);
        I(cb, vss) <+ on * mirror_cb * y;

        // Output copy. A positive S current leaves iout into the 0.9 V node,
        // as the transistors' PMOS copy sources it.
        I(iout, vss) <+ -on * mirror_out * y;

        // With vdd below the output node, the output PMOS drain junctions
        // conduct from iout into vdd. The law is fitted to forward currents,
        // so its reverse side is faded out.
        I(iout, vdd) <+ i_junction * (limexp(V(iout, vdd) / v_junction) - 1.0)
                        / (1.0 + limexp(-V(iout, vdd) / v_junction));

        // supply
        I(vdd, vss) <+ gate * (idd_off + (idd - idd_off) * bias);

        // Noise of each node's own blocks. A current contribution at S, CA
        // or CB stands for a current that the transistors inject into that
        // node, one at iout for a current that they take from the pin.
        I(s, vss)    <+ white_noise(noise_s_white * noise_s_white * on, "s_white");
        I(s, vss)    <+ flicker_noise(noise_s_flicker * noise_s_flicker * on, noise_s_slope, "s_flicker");
        I(ca, vss)   <+ white_noise(noise_ca_white * noise_ca_white * on, "ca_white");
        I(ca, vss)   <+ flicker_noise(noise_ca_flicker * noise_ca_flicker * on, noise_ca_slope, "ca_flicker");
        I(cb, vss)   <+ white_noise(noise_cb_white * noise_cb_white * on, "cb_white");
        I(cb, vss)   <+ flicker_noise(noise_cb_flicker * noise_cb_flicker * on, noise_cb_slope, "cb_flicker");
        I(iout, vss) <+ white_noise(noise_out_white * noise_out_white * on, "out_white");
        I(iout, vss) <+ flicker_noise(noise_out_flicker * noise_out_flicker * on, noise_out_slope, "out_flicker");

        // integrators, through their gain at the operating point, so that
        // their noise follows n and the limit
        I(s, vss)    <+ white_noise(pow(ddx(a, V(ca)) * noise_a_white, 2) * on, "a_white");
        I(s, vss)    <+ flicker_noise(pow(ddx(a, V(ca)) * noise_a_flicker, 2) * on, noise_a_slope, "a_flicker");
        I(ca, vss)   <+ white_noise(pow(ddx(b, V(cb)) * noise_b_white, 2) * on, "b_white");
        I(ca, vss)   <+ flicker_noise(pow(ddx(b, V(cb)) * noise_b_flicker, 2) * on, noise_b_slope, "b_flicker");

        // The nb line feeds the sinks at iout, CA and CB and the input
        // bias, so its noise is one source, held on a 1 ohm node and shared.
        // At low frequency the CB and output shares cancel at iout.
        I(line, vss) <+ V(line, vss);
        I(line, vss) <+ white_noise(noise_line_white * noise_line_white * on, "line_white");
        I(line, vss) <+ flicker_noise(noise_line_flicker * noise_line_flicker * on, noise_line_slope, "line_flicker");
        I(s, vss)    <+ line_s * V(line, vss);
        I(ca, vss)   <+ line_ca * V(line, vss);
        I(cb, vss)   <+ line_cb * V(line, vss);
        I(iout, vss) <+ -line_out * V(line, vss);

    end

endmodule
