// obl_channel: behavioural model of the obelune channel, continuous time only
//
// Small-signal quantities are per node of a differential pair, as in the
// design description: a transconductor puts G*v into each of its output nodes
// for a differential input v, and C and g load each node to ground. The
// internal nodes x and y carry the differential voltages of the shaper.

`include "constants.vams"
`include "disciplines.vams"

module obl_channel(in, outp, outn, trim0, trim1, trim2, vdd, vss);
    inout in, outp, outn, trim0, trim1, trim2, vdd, vss;
    electrical in, outp, outn, trim0, trim1, trim2, vdd, vss;
    electrical nin, il, m1, m2, x, xc, y, yq;

    // input node: r0 in series with r1 parallel to l1, idle at vin0
    parameter real vin0 = 0.31 from (0:inf);
    parameter real r0 = 7 from (0:inf);
    parameter real r1 = 25 from (0:inf);
    parameter real l1 = 0.3e-6 from (0:inf);

    // mirror: k(1 + s tauz) / (1 + s / (q w0) + s^2 / w0^2), one k for each
    // pair; its diode runs at the bias less the event current i, so k, f0
    // and q move by dk, df0 and dq per ampere of i (f0 and q as exponentials
    // of i with those slopes, which keeps them positive at any i)
    parameter real kx = 0.75 from (0:inf);
    parameter real ky = 0.75 from (0:inf);
    parameter real f0 = 80e6 from (0:inf);
    parameter real q = 0.7 from (0:inf);
    parameter real tauz = 0 from [0:inf);
    parameter real dk = 0;
    parameter real df0 = 0;
    parameter real dq = 0;

    // shaper capacitors per node: base and the weight of each trim bit
    parameter real c1 = 2e-12 from (0:inf);
    parameter real c1b0 = 3.2e-12 from [0:inf);
    parameter real c1b1 = 6.4e-12 from [0:inf);
    parameter real c1b2 = 11.2e-12 from [0:inf);
    parameter real c2 = 0.5e-12 from (0:inf);
    parameter real c2b0 = 0.44e-12 from [0:inf);
    parameter real c2b1 = 0.89e-12 from [0:inf);
    parameter real c2b2 = 1.55e-12 from [0:inf);
    parameter real r1c = 30 from [0:inf);

    // gate-drain coupling of gm_f (y to x) and gm_2 (x to y)
    parameter real cf = 20e-15;
    parameter real c2x = 90e-15;

    // transconductors, G per node and the input range of a smooth limit,
    // and the pole of gm_q
    parameter real gf = 210e-6 from (0:inf);
    parameter real vf = 1 from (0:inf);
    parameter real ef = 0;
    parameter real g2 = 130e-6 from (0:inf);
    parameter real v2 = 1 from (0:inf);
    parameter real e2 = 0;
    parameter real gq = 90e-6 from (0:inf);
    parameter real vq = 1 from (0:inf);
    parameter real eq = 0;
    parameter real tq = 1e-9 from [0:inf);

    // conductance of each node, g0 + a exp(v/vk) + b exp(-v/vk), rising as
    // the devices on the node near triode
    parameter real gx0 = 60e-6;
    parameter real gxa = 0 from [0:inf);
    parameter real gxb = 0 from [0:inf);
    parameter real vkx = 0.1 from (0:inf);
    parameter real gy0 = 40e-6;
    parameter real gya = 0 from [0:inf);
    parameter real gyb = 0 from [0:inf);
    parameter real vky = 0.1 from (0:inf);

    // fall of the mirror's output conductance per ampere of event current,
    // since its copies' conductance follows their current
    parameter real ax = 0 from [0:inf);
    parameter real ay = 0 from [0:inf);

    // static currents into x and y that set the idle point
    parameter real ix0 = 35e-6;
    parameter real iy0 = 19e-6;

    // followers: vod = a1 vy + a3 vy^3 around vocm, from rout
    parameter real a1 = 0.86;
    parameter real a3 = 0;
    parameter real vocm = 0.34;
    parameter real rout = 400 from (0:inf);

    // supply, idd drawn at vsup
    parameter real idd = 3e-3 from [0:inf);
    parameter real vsup = 1.2 from (0:inf);

    // trim decoder
    parameter real vtrim = 0.02 from (0:inf);

    // current into the pin, scaled to volts on the mirror's state nodes
    parameter real rscale = 1e4 from (0:inf);

    real ipin, imean, w0, qi, gain, bit0, bit1, bit2, c1n, c2n, imir, vx, vy, vod, inx, iny;

    // current of a transconductor, expanding by e v^2 and bending near vl
    analog function real limited;
        input v, g, vl, e;
        real v, g, vl, e, u;
        begin
            u = (v / vl) * (v / vl);
            limited = g * v * (1 + e * v * v) * pow(1 + u * u, -0.25);
        end
    endfunction

    analog begin
        // input impedance
        ipin = (V(in, nin) - vin0) / r0;
        I(in, nin) <+ ipin;
        I(nin, vss) <+ V(nin, vss) / r1 + V(il) / rscale;
        I(il) <+ ddt(l1 * V(il)) / rscale - V(nin, vss);

        // mirror, its state m1 the copied current times rscale, m2 its
        // derivative over w0; the equations are scaled by the idle w0
        imean = V(m1) / rscale;
        w0 = 2 * `M_PI * f0 * limexp(df0 / f0 * imean);
        qi = q * limexp(dq / q * imean);
        I(m1) <+ (ddt(V(m1)) - w0 * V(m2)) / (2 * `M_PI * f0);
        I(m2) <+ (ddt(V(m2)) + w0 * V(m2) / qi + w0 * (V(m1) - rscale * ipin)) / (2 * `M_PI * f0);
        gain = 1 + dk * imean / 2;
        imir = gain * (V(m1) + tauz * w0 * V(m2)) / rscale;

        // trim code
        bit0 = 1 / (1 + exp(-(V(trim0, vss) - V(vdd, vss) / 2) / vtrim));
        bit1 = 1 / (1 + exp(-(V(trim1, vss) - V(vdd, vss) / 2) / vtrim));
        bit2 = 1 / (1 + exp(-(V(trim2, vss) - V(vdd, vss) / 2) / vtrim));
        c1n = c1 + bit0 * c1b0 + bit1 * c1b1 + bit2 * c1b2;
        c2n = c2 + bit0 * c2b0 + bit1 * c2b1 + bit2 * c2b2;

        // shaper, one node of each pair
        vx = V(x);
        vy = V(y);
        inx = gx0 * vx + gxa * vkx * (limexp(vx / vkx) - 1) - gxb * vkx * (limexp(-vx / vkx) - 1);
        iny = gy0 * vy + gya * vky * (limexp(vy / vky) - 1) - gyb * vky * (limexp(-vy / vky) - 1);
        I(x) <+ (inx - ax * imir * vx) / 2 + limited(vy, gf, vf, ef) + cf * ddt(vy) - kx * imir - ix0;
        I(y) <+ (iny - ay * imir * vy) / 2 + limited(V(yq), gq, vq, eq) - limited(vx, g2, v2, e2) - c2x * ddt(vx) - ky * imir - iy0;

        // trimmed capacitors, x's behind their switches
        V(x, xc) <+ 2 * r1c * I(x, xc);
        I(xc) <+ ddt(c1n * V(xc) / 2);
        I(y) <+ ddt(c2n * vy / 2);

        // gm_q's input behind its pole
        I(yq) <+ V(yq) + tq * ddt(V(yq)) - vy;

        // followers
        vod = a1 * vy + a3 * vy * vy * vy;
        I(outp, vss) <+ (V(outp, vss) - vocm - vod / 2) / rout;
        I(outn, vss) <+ (V(outn, vss) - vocm + vod / 2) / rout;

        I(vdd, vss) <+ idd * V(vdd, vss) / vsup;
    end
endmodule
