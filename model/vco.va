// VCO and prescaler behavioural model

`include "constants.vams"
`include "disciplines.vams"

module vco_model(b0, b1, b2, b3, vtune, en, dvdd, gnd, div_out, fmon, pnmon);
    inout b0, b1, b2, b3, vtune, en, dvdd, gnd, div_out, fmon, pnmon;
    electrical b0, b1, b2, b3, vtune, en, dvdd, gnd, div_out, fmon, pnmon;

    // Phase and amplitude of the divided clock
    electrical ph, a;

    // Tank
    parameter real l = 0.905e-9 from (0:inf);
    parameter real cfix = 0.55e-12 from [0:inf);

    // Band capacitance at each code and mid tuning, besides cfix and the varactor at 0.75 V
    parameter real cb0 = 171.0e-15 from [0:inf);
    parameter real cb1 = 202.9e-15 from [0:inf);
    parameter real cb2 = 234.8e-15 from [0:inf);
    parameter real cb3 = 266.7e-15 from [0:inf);
    parameter real cb4 = 298.6e-15 from [0:inf);
    parameter real cb5 = 330.5e-15 from [0:inf);
    parameter real cb6 = 362.4e-15 from [0:inf);
    parameter real cb7 = 394.3e-15 from [0:inf);
    parameter real cb8 = 426.2e-15 from [0:inf);
    parameter real cb9 = 458.1e-15 from [0:inf);
    parameter real cb10 = 490.0e-15 from [0:inf);
    parameter real cb11 = 521.9e-15 from [0:inf);
    parameter real cb12 = 553.8e-15 from [0:inf);
    parameter real cb13 = 585.7e-15 from [0:inf);
    parameter real cb14 = 617.6e-15 from [0:inf);
    parameter real cb15 = 649.5e-15 from [0:inf);

    // Varactor, differential capacitance at vtune = 0.2, 0.3, ... 1.3 V, reference amplitude
    parameter real cv0 = 96.0e-15 from [0:inf);
    parameter real cv1 = 94.0e-15 from [0:inf);
    parameter real cv2 = 90.0e-15 from [0:inf);
    parameter real cv3 = 84.0e-15 from [0:inf);
    parameter real cv4 = 76.0e-15 from [0:inf);
    parameter real cv5 = 67.0e-15 from [0:inf);
    parameter real cv6 = 58.0e-15 from [0:inf);
    parameter real cv7 = 50.0e-15 from [0:inf);
    parameter real cv8 = 45.0e-15 from [0:inf);
    parameter real cv9 = 41.0e-15 from [0:inf);
    parameter real cv10 = 38.5e-15 from [0:inf);
    parameter real cv11 = 37.0e-15 from [0:inf);

    // Tuning gain of each band, as a scale on the varactor's swing from 0.75 V
    parameter real kv0 = 1 from [0:inf);
    parameter real kv1 = 1 from [0:inf);
    parameter real kv2 = 1 from [0:inf);
    parameter real kv3 = 1 from [0:inf);
    parameter real kv4 = 1 from [0:inf);
    parameter real kv5 = 1 from [0:inf);
    parameter real kv6 = 1 from [0:inf);
    parameter real kv7 = 1 from [0:inf);
    parameter real kv8 = 1 from [0:inf);
    parameter real kv9 = 1 from [0:inf);
    parameter real kv10 = 1 from [0:inf);
    parameter real kv11 = 1 from [0:inf);
    parameter real kv12 = 1 from [0:inf);
    parameter real kv13 = 1 from [0:inf);
    parameter real kv14 = 1 from [0:inf);
    parameter real kv15 = 1 from [0:inf);

    // Prescaler and output
    parameter integer ndiv = 16 from [1:inf);
    parameter real tpd = 250e-12 from [0:inf);
    parameter real rout = 200 from (0:inf);

    // Leeson estimate
    parameter real fm = 1e6 from (0:inf);
    parameter real amp = 0.6 from (0:inf);
    parameter real rp = 250 from (0:inf);
    parameter real ql = 7.5 from (0:inf);
    parameter real nf = 10 from [1:inf);
    parameter real fc = 100e3 from [0:inf);

    // Model constants
    // Each state node carries 1 pF, so that its currents stay near a milliampere and the
    // simulator's tolerances keep their usual meaning.
    localparam real cs = 1e-12;
    localparam real rate = 2e9;           // amplitude growth and decay, per second
    localparam real seed = 1e-3;          // amplitude floor, so that the oscillator always starts
    localparam real tedge = 50e-12;       // 10 to 90 % edge of div_out
    localparam real agate = 0.5;          // amplitude at which div_out starts
    localparam real rmon = 1e3;

    integer code, k, running;
    real vt, u, clo, chi, cbank, kv, cmid, cvar, ctot, f, w, dph, mag, grow, x, y, xr, steep, gate, vout;
    real ps, pn;

    analog begin
        // Band code
        code = (V(b0, gnd) > 0.5 * V(dvdd, gnd) ? 1 : 0)
             + (V(b1, gnd) > 0.5 * V(dvdd, gnd) ? 2 : 0)
             + (V(b2, gnd) > 0.5 * V(dvdd, gnd) ? 4 : 0)
             + (V(b3, gnd) > 0.5 * V(dvdd, gnd) ? 8 : 0);

        // Band capacitance and tuning gain
        case (code)
            0: begin cbank = cb0; kv = kv0; end
            1: begin cbank = cb1; kv = kv1; end
            2: begin cbank = cb2; kv = kv2; end
            3: begin cbank = cb3; kv = kv3; end
            4: begin cbank = cb4; kv = kv4; end
            5: begin cbank = cb5; kv = kv5; end
            6: begin cbank = cb6; kv = kv6; end
            7: begin cbank = cb7; kv = kv7; end
            8: begin cbank = cb8; kv = kv8; end
            9: begin cbank = cb9; kv = kv9; end
            10: begin cbank = cb10; kv = kv10; end
            11: begin cbank = cb11; kv = kv11; end
            12: begin cbank = cb12; kv = kv12; end
            13: begin cbank = cb13; kv = kv13; end
            14: begin cbank = cb14; kv = kv14; end
            default: begin cbank = cb15; kv = kv15; end
        endcase

        // Varactor capacitance, linear between points
        vt = V(vtune, gnd);
        u = (vt - 0.2) / 0.1;
        if (u < 0)
            u = 0;
        if (u > 11)
            u = 11;
        k = floor(u);
        if (k > 10)
            k = 10;
        case (k)
            0: begin clo = cv0; chi = cv1; end
            1: begin clo = cv1; chi = cv2; end
            2: begin clo = cv2; chi = cv3; end
            3: begin clo = cv3; chi = cv4; end
            4: begin clo = cv4; chi = cv5; end
            5: begin clo = cv5; chi = cv6; end
            6: begin clo = cv6; chi = cv7; end
            7: begin clo = cv7; chi = cv8; end
            8: begin clo = cv8; chi = cv9; end
            9: begin clo = cv9; chi = cv10; end
            default: begin clo = cv10; chi = cv11; end
        endcase
        cvar = clo + (u - k) * (chi - clo);

        // Oscillator frequency
        // 0.75 V lies halfway between cv5 and cv6.
        cmid = 0.5 * (cv5 + cv6);
        ctot = cfix + cbank + cmid + kv * (cvar - cmid);
        f = 1 / (2 * `M_PI * sqrt(l * ctot));
        w = 2 * `M_PI * f / ndiv;

        // Transient or operating point
        // ngspice flags its transient operating point only by a zero $abstime. There the phase
        // is held at zero and the amplitude at its floor, off the running equilibrium, which
        // a transient started on would never leave.
        running = $abstime > 0;

        // Divided phase, d ph / dt = w
        // The phase is integrated directly because any integration rule is exact for it at a
        // constant frequency. A rotating Cartesian pair loses (w h)^2 / 12 of its frequency to
        // the trapezoidal rule at a step h, and (w h)^2 / 3 to Gear. The phase grows without
        // bound, to about 8e4 rad in a 36 us run, where a double still resolves 1e-11 rad.
        if (running)
            dph = w;
        else
            dph = -rate * V(ph, gnd);
        I(ph, gnd) <+ cs * (ddt(V(ph, gnd)) - dph);

        // Amplitude, restored to 1 while en is high and decaying while en is low
        mag = V(a, gnd);
        if (running && V(en, gnd) > 0.5 * V(dvdd, gnd))
            grow = rate * (mag * (1 - mag * mag) + seed);
        else
            grow = rate * (seed - mag);
        I(a, gnd) <+ cs * (ddt(mag) - grow);

        // Quadrature pair, delayed by a rotation of w tpd
        x = mag * cos(V(ph, gnd));
        y = mag * sin(V(ph, gnd));
        xr = x * cos(w * tpd) + y * sin(w * tpd);

        // Square wave on div_out
        // The edge stays near tedge at any frequency, and the gate holds div_out low until the
        // amplitude passes one half.
        steep = 2.197 / (w * tedge);
        gate = 0.5 * (1 + tanh(20 * (mag - agate)));
        vout = V(dvdd, gnd) * gate * 0.5 * (1 + tanh(steep * xr));
        I(div_out, gnd) <+ (V(div_out, gnd) - vout) / rout;

        // Leeson estimate
        ps = amp * amp / (2 * rp);
        pn = 10 * log(2 * nf * `P_K * $temperature / ps
                      * (1 + pow(f / (2 * ql * fm), 2)) * (1 + fc / fm));

        // Monitors, f in GHz and phase noise in dBc/Hz
        I(fmon, gnd) <+ (V(fmon, gnd) - f * 1e-9) / rmon;
        I(pnmon, gnd) <+ (V(pnmon, gnd) - pn) / rmon;
    end
endmodule
