// i(out) = ym (v(inp) - v(inn)), ym = 2 s cs (s + omega_c) / omega_c / (1 + s tau)
// omega_c is signed, and a negative one is how the transistor taa's excess lag in the audio
// band shows up. As a right-half-plane zero it lets ym rise without limit above 1/tau, and
// the filter of model taas oscillates in transient (a second pole at -omega_c does too), so
// a negative omega_c is folded into the lag: ym = 2 s cs / (1 + s (tau - 1 / omega_c)),
// which has the same phase to first order.

`include "disciplines.vams"

module taa_va(inp, inn, out, avdd, avss);
    inout inp, inn, out, avdd, avss;
    electrical inp, inn, out, avdd, avss;
    electrical lag, shaped;

    parameter real cs = 24e-12 from (0:inf);
    parameter real tau = 0 from [0:inf);
    parameter real omega_c = 1e12 exclude 0;
    parameter real ci = 0 from [0:inf);
    parameter real gi = 0;
    parameter real co = 0 from [0:inf);
    parameter real go = 0 from [0:inf);

    real ym_current;
    real lag_tau;

    analog begin
        lag_tau = omega_c > 0 ? tau : tau - 1 / omega_c;

        // follower lag, v(lag) = (v(inp) - v(inn)) / (1 + s lag_tau), on a unit conductance
        I(lag) <+ V(lag) - V(inp, inn) + lag_tau * ddt(V(lag));

        // zero at a positive omega_c
        if (omega_c > 0)
            I(shaped) <+ V(shaped) - V(lag) - ddt(V(lag)) / omega_c;
        else
            I(shaped) <+ V(shaped) - V(lag);

        // transadmittance 2 s cs, sourced out of out from both rails
        ym_current = 2 * cs * ddt(V(shaped));
        I(avdd, out) <+ 0.5 * ym_current;
        I(avss, out) <+ 0.5 * ym_current;

        // input and output loading
        I(inp, avdd) <+ 0.5 * (gi * V(inp, avdd) + ci * ddt(V(inp, avdd)));
        I(inp, avss) <+ 0.5 * (gi * V(inp, avss) + ci * ddt(V(inp, avss)));
        I(inn, avdd) <+ 0.5 * (gi * V(inn, avdd) + ci * ddt(V(inn, avdd)));
        I(inn, avss) <+ 0.5 * (gi * V(inn, avss) + ci * ddt(V(inn, avss)));
        I(out, avdd) <+ 0.5 * (go * V(out, avdd) + co * ddt(V(out, avdd)));
        I(out, avss) <+ 0.5 * (go * V(out, avss) + co * ddt(V(out, avss)));
    end
endmodule
