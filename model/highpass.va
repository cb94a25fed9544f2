// ----------------------------------------------------------------------------
// highpass.va    behavioural model of the leapfrog high-pass filter
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module highpass(vdd, vss, iin, iout, iref, itune);

    inout vdd, vss, iin, iout, iref, itune;
    electrical vdd, vss, iin, iout, iref, itune;
    electrical ca, cb, tune;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    parameter real cap           = 80e-12    from (0:inf);     // integrator capacitor (F)
    parameter real rhalf         = 4.0e6     from (0:inf);     // transconductance resistor (ohm)
    parameter real kf            = 0.81      from (0:inf);     // transconductance factor
    parameter real ns            = 1.4       from (0:inf);     // subthreshold slope of the tuning pair
    parameter real rf            = 1.04e6    from (0:inf);     // tuning resistor (ohm)
    parameter real tc1           = -2.5e-3;                    // resistor temperature coefficient (1/K)
    parameter real tnom          = 300.0     from (0:inf);     // resistor reference temperature (K)
    parameter real vswing        = 0.12      from (0:inf);     // capacitor swing at 1% THD (V)
    parameter real mirror_out    = 1.0;                        // output copy ratio
    parameter real mirror_ca     = 1.0;                        // CA copy ratio
    parameter real mirror_cb     = 1.0;                        // CB copy ratio
    parameter real noise_white   = 0.0       from [0:inf);     // output white noise (A/sqrt(Hz))
    parameter real noise_flicker = 0.0       from [0:inf);     // output flicker noise at 1 Hz (A/sqrt(Hz))
    parameter real idd           = 0.0       from [0:inf);     // supply current (A)
    parameter real vdiode        = 0.6       from [0:inf);     // input pin hold voltage (V)
    parameter real gin           = 1e-5      from (0:inf);     // input pin conductance (S)

    // ------------------------------------------------------------------------
    // Variables
    // ------------------------------------------------------------------------

    real dtemp, rhalf_t, rf_t, vab, n, g, vlimit;
    real x, a, b, y;

    analog begin

        // resistor temperature
        dtemp   = $temperature - tnom;
        rhalf_t = rhalf * (1.0 + tc1 * dtemp);
        rf_t    = rf * (1.0 + tc1 * dtemp);

        // tuning pin through rf to its own node
        I(itune, tune) <+ V(itune, tune) / rf_t;
        I(tune, vss)   <+ gin * (V(tune, vss) - vdiode);
        vab = -V(itune, tune);

        // exponential tuning
        n = exp(vab / (ns * $vt));
        g = kf / (n * rhalf_t);

        // bias reference and input sinks
        I(iref, vss) <+ gin * (V(iref, vss) - vdiode);
        I(iin, vss)  <+ gin * (V(iin, vss) - vdiode);
        x = gin * (V(iin, vss) - vdiode);

        // A tanh limiter driven to an argument of 0.3517 gives 1% THD on its
        // own, which makes vswing the capacitor swing at full scale.
        vlimit = vswing / 0.3517;

        // leapfrog loop
        a = g * vlimit * tanh(V(ca, vss) / vlimit);
        b = g * vlimit * tanh(V(cb, vss) / vlimit);
        y = x + a;

        // integrator capacitors
        I(ca, vss) <+ ddt(cap * V(ca, vss));
        I(ca, vss) <+ -mirror_ca * (-y + b);
        I(cb, vss) <+ ddt(cap * V(cb, vss));
        I(cb, vss) <+ -mirror_cb * (-y / 2.0);

        // output copy and its noise
        I(iout, vss) <+ mirror_out * y;
        I(iout, vss) <+ white_noise(noise_white * noise_white, "white");
        I(iout, vss) <+ flicker_noise(noise_flicker * noise_flicker, 1.0, "flicker");

        // supply current
        I(vdd, vss) <+ idd;

    end

endmodule
