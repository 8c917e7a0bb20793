// sacharvest front end: L-network, trim bank at one code and Dickson rectifier, as an
// envelope model. pav carries the available power in dBm as a voltage; rp (kohm), cp (fF),
// peak (V) and s11 (dB) are read-outs held as voltages to vss.

`include "constants.vams"
`include "disciplines.vams"

module frontend(pav, vout, vss, peak, rp, cp, s11);
    inout pav, vout, vss, peak, rp, cp, s11;
    electrical pav, vout, vss, peak, rp, cp, s11;

    // feed and package
    parameter real f0 = 915e6;
    parameter real r0 = 50.0;
    parameter real l1 = 77.62e-9;
    parameter real q = 50.0;
    parameter real cpad = 50e-15;

    // rectifier output law
    parameter real stages = 4;
    parameter real ispec = 1e-6;
    parameter real von = 0.3;
    parameter real n = 1.0;
    parameter real m = 2.0;
    parameter real alpha = 0.7;

    // rectifier input admittance
    parameter real g0 = 0.0;
    parameter real gv = 0.0;
    parameter real kg = 0.0;
    parameter real c0 = 200e-15;
    parameter real cv = 0.0;
    parameter real kc = 0.0;

    // trim bank: fixed part, and the strapped units behind their switches
    parameter real gbank = 0.0;
    parameter real cbank = 100e-15;
    parameter real cswitched = 0.0;
    parameter real vswitch = 0.65;
    parameter real vsnap = 0.005;
    parameter real rvolt = 50.0;
    parameter real vgate = 0.6;

    real omega, emf, vp, vratio, v, drive, leak, iout;
    real grect, crect, enable, gswitch, bswitch, re_branch, im_branch, den;
    real g, b, rs, xs, re_loop, im_loop, re_in, im_in, den_in, gamma2;

    // ln(1 + e^x) without overflow, and without the bend that limexp puts in at large x
    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0) + ln(1 + exp(-abs(x)));
    endfunction

    analog function real law;
        input u, ispec, von, n, m, vt;
        real u, ispec, von, n, m, vt;
        law = ispec * pow(softplus((u - von) / (2 * n * vt)), m);
    endfunction

    analog begin
        omega = 2 * `M_PI * f0;
        emf = sqrt(8 * r0 * 1e-3 * pow(10, V(pav, vss) / 10));
        vp = V(peak, vss);
        vratio = max(vp, 1e-3);
        v = V(vout, vss);

        // rectifier: every diode sees the pump swing less its share of VOUT
        drive = alpha * vp - v / (2 * stages);
        leak = law(0, ispec, von, n, m, $vt);
        iout = law(drive, ispec, von, n, m, $vt) - leak;

        // rectifier input, conduction terms scale with the current it delivers
        grect = g0 + gv * v + kg * iout / vratio;
        crect = c0 + cv * v + kc * iout / vratio;

        // strapped units reach vss through switches that snap on at vswitch and then
        // strengthen with their overdrive above vgate
        enable = 1 / (1 + limexp(-(v - vswitch) / vsnap));
        gswitch = enable * 0.02 * softplus((v - vgate) / 0.02) / rvolt;
        bswitch = omega * cswitched;
        den = gswitch * gswitch + bswitch * bswitch + 1e-300;
        re_branch = bswitch * bswitch * gswitch / den;
        im_branch = bswitch * gswitch * gswitch / den;

        // shunt admittance on rf
        g = grect + gbank + re_branch;
        b = omega * (crect + cbank + cpad) + im_branch;

        // series arm: source, inductor and its loss
        rs = r0 + omega * l1 / q;
        xs = omega * l1;

        // the rf peak is what the divider of series arm and shunt leaves of the EMF
        re_loop = 1 + rs * g - xs * b;
        im_loop = rs * b + xs * g;
        I(peak, vss) <+ vp * sqrt(re_loop * re_loop + im_loop * im_loop) - emf;

        I(vout, vss) <+ -iout;

        // read-outs: block input as parallel R and C, and S11 at the feed
        V(rp, vss) <+ 1e-3 / max(grect + gbank + re_branch, 1e-12);
        V(cp, vss) <+ 1e15 * (crect + cbank + im_branch / omega);
        den_in = g * g + b * b;
        re_in = omega * l1 / q + g / den_in;
        im_in = xs - b / den_in;
        gamma2 = (pow(re_in - r0, 2) + im_in * im_in) / (pow(re_in + r0, 2) + im_in * im_in);
        V(s11, vss) <+ 10 * log(max(gamma2, 1e-30));
    end
endmodule
