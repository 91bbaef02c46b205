// Lednam behavioural model: both sides of the four-stage amplifier and the
// common-mode loop, with every parameter taken from block simulations.

`include "constants.vams"
`include "disciplines.vams"

module lednam_amp(sum_p, sum_n, dp, dn, fbp, fbn, vdd, vss);
    inout sum_p, sum_n, dp, dn, fbp, fbn, vdd, vss;
    electrical sum_p, sum_n, dp, dn, fbp, fbn, vdd, vss;
    electrical o1p, o1n, o2p, o2n, xp, xn, cm;

    // uniform cubic B-spline kernel, support -2 to 2
    analog function real kernel;
        input t;
        real t, a;
        begin
            a = abs(t);
            if (a < 1)
                kernel = (4 - 6 * a * a + 3 * a * a * a) / 6;
            else if (a < 2)
                kernel = (2 - a) * (2 - a) * (2 - a) / 6;
            else
                kernel = 0;
        end
    endfunction

    // softplus of width w, the smooth ramp behind every clamp
    analog function real ramp;
        input z, w;
        real z, w;
        begin
            if (z > 30 * w)
                ramp = z;
            else if (z < -30 * w)
                ramp = 0;
            else
                ramp = w * ln(1 + exp(z / w));
        end
    endfunction

    // x held smoothly inside lo to hi
    analog function real clamp;
        input x, lo, hi, w;
        real x, lo, hi, w;
        begin
            clamp = lo + ramp(x - lo, w) - ramp(x - hi, w);
        end
    endfunction

    // 16 coefficients on knots spread evenly over lo to hi, flat outside
    analog function real spline;
        input x, lo, hi, c0, c1, c2, c3, c4, c5, c6, c7, c8, c9, c10, c11, c12, c13, c14, c15;
        real x, lo, hi, c0, c1, c2, c3, c4, c5, c6, c7, c8, c9, c10, c11, c12, c13, c14, c15;
        real u;
        begin
            u = (clamp(x, lo, hi, 0.002 * (hi - lo)) - lo) * 13 / (hi - lo);
            spline = c0 * kernel(u + 1) + c1 * kernel(u) + c2 * kernel(u - 1) + c3 * kernel(u - 2)
                   + c4 * kernel(u - 3) + c5 * kernel(u - 4) + c6 * kernel(u - 5) + c7 * kernel(u - 6)
                   + c8 * kernel(u - 7) + c9 * kernel(u - 8) + c10 * kernel(u - 9) + c11 * kernel(u - 10)
                   + c12 * kernel(u - 11) + c13 * kernel(u - 12) + c14 * kernel(u - 13) + c15 * kernel(u - 14);
        end
    endfunction

    // clamp currents that hold a node inside lo to hi
    analog function real rails;
        input v, lo, hi, g, w;
        real v, lo, hi, g, w;
        begin
            rails = g * (ramp(v - hi, w) - ramp(lo - v, w));
        end
    endfunction

    // an output device, from its fitted log current
    analog function real device;
        input ln0, slope, d2, dv, least;
        real ln0, slope, d2, dv, least;
        begin
            device = ramp(exp(ln0 + slope * dv + d2 * dv * dv) - least, 0.01 * least);
        end
    endfunction

    // stage 1: current into o1 against vd = sum_p - sum_n
    parameter real t1_lo = 0, t1_hi = 1,
        t1_0 = 0, t1_1 = 0, t1_2 = 0, t1_3 = 0, t1_4 = 0, t1_5 = 0, t1_6 = 0, t1_7 = 0,
        t1_8 = 0, t1_9 = 0, t1_10 = 0, t1_11 = 0, t1_12 = 0, t1_13 = 0, t1_14 = 0, t1_15 = 0;
    parameter real g1 = 1e-8, c_o1 = 1e-13, v1 = 2.0;

    // stage 2: current into o2 against o1
    parameter real t2_lo = 0, t2_hi = 1,
        t2_0 = 0, t2_1 = 0, t2_2 = 0, t2_3 = 0, t2_4 = 0, t2_5 = 0, t2_6 = 0, t2_7 = 0,
        t2_8 = 0, t2_9 = 0, t2_10 = 0, t2_11 = 0, t2_12 = 0, t2_13 = 0, t2_14 = 0, t2_15 = 0;
    parameter real g2 = 1e-7, c_o2 = 1e-13, v2 = 1.9;

    // stage 3: current into the class-AB pair against o2
    parameter real t3_lo = 0, t3_hi = 1,
        t3_0 = 0, t3_1 = 0, t3_2 = 0, t3_3 = 0, t3_4 = 0, t3_5 = 0, t3_6 = 0, t3_7 = 0,
        t3_8 = 0, t3_9 = 0, t3_10 = 0, t3_11 = 0, t3_12 = 0, t3_13 = 0, t3_14 = 0, t3_15 = 0;

    // class-AB pair, state s = o3 + gn: its own current against s
    parameter real h3_lo = 0, h3_hi = 1,
        h3_0 = 0, h3_1 = 0, h3_2 = 0, h3_3 = 0, h3_4 = 0, h3_5 = 0, h3_6 = 0, h3_7 = 0,
        h3_8 = 0, h3_9 = 0, h3_10 = 0, h3_11 = 0, h3_12 = 0, h3_13 = 0, h3_14 = 0, h3_15 = 0;
    // and its charge against s
    parameter real q3_lo = 0, q3_hi = 1,
        q3_0 = 0, q3_1 = 0, q3_2 = 0, q3_3 = 0, q3_4 = 0, q3_5 = 0, q3_6 = 0, q3_7 = 0,
        q3_8 = 0, q3_9 = 0, q3_10 = 0, q3_11 = 0, q3_12 = 0, q3_13 = 0, q3_14 = 0, q3_15 = 0;
    parameter real s_q = 3.2;

    // Mp: ln(I + i_least) against s at the drain level v_out
    parameter real lp_lo = 0, lp_hi = 1,
        lp_0 = 0, lp_1 = 0, lp_2 = 0, lp_3 = 0, lp_4 = 0, lp_5 = 0, lp_6 = 0, lp_7 = 0,
        lp_8 = 0, lp_9 = 0, lp_10 = 0, lp_11 = 0, lp_12 = 0, lp_13 = 0, lp_14 = 0, lp_15 = 0;
    // and its slope against the drain
    parameter real lpd_lo = 0, lpd_hi = 1,
        lpd_0 = 0, lpd_1 = 0, lpd_2 = 0, lpd_3 = 0, lpd_4 = 0, lpd_5 = 0, lpd_6 = 0, lpd_7 = 0,
        lpd_8 = 0, lpd_9 = 0, lpd_10 = 0, lpd_11 = 0, lpd_12 = 0, lpd_13 = 0, lpd_14 = 0, lpd_15 = 0;
    parameter real lp_d2 = 0;
    // Mn: the same
    parameter real ln_lo = 0, ln_hi = 1,
        ln_0 = 0, ln_1 = 0, ln_2 = 0, ln_3 = 0, ln_4 = 0, ln_5 = 0, ln_6 = 0, ln_7 = 0,
        ln_8 = 0, ln_9 = 0, ln_10 = 0, ln_11 = 0, ln_12 = 0, ln_13 = 0, ln_14 = 0, ln_15 = 0;
    // and its slope against the drain
    parameter real lnd_lo = 0, lnd_hi = 1,
        lnd_0 = 0, lnd_1 = 0, lnd_2 = 0, lnd_3 = 0, lnd_4 = 0, lnd_5 = 0, lnd_6 = 0, lnd_7 = 0,
        lnd_8 = 0, lnd_9 = 0, lnd_10 = 0, lnd_11 = 0, lnd_12 = 0, lnd_13 = 0, lnd_14 = 0, lnd_15 = 0;
    parameter real ln_d2 = 0;
    parameter real i_least = 1e-6, v_out = 1.65;

    // Miller capacitors; c3 reaches the pair through the stage-3 cascode
    parameter real c1 = 6e-12, c2 = 9e-12, c3 = 3e-12;

    // the rest of the feedback side's load, mostly the parked range L capacitors
    parameter real c_fb = 1e-11;

    // common-mode loop: sense against the vdd/2 reference, cm_ctrl node,
    // and the fold sinks' current into o1
    parameter real gm_cm = 1e-5, i_cm = 5e-6, k_ref = 0.5, g_cm = 5e-5, c_cm = 1e-13, v_cm = 1.0, gm_fold = 5e-5;

    // nodes held inside the rails
    parameter real g_rail = 1e-3, w_rail = 0.02;

    real vd, vcm, vdd_v, sp, sn, i_sense, i_fold;
    real i1p, i1n, i2p, i2n, i3p, i3n, hp, hn, h_q, qp, qn;
    real ipp, ipn, inp, inn;

    analog begin
        vdd_v = V(vdd, vss);
        vd = V(sum_p, sum_n);
        vcm = (V(fbp, vss) + V(fbn, vss)) / 2;
        // the pair's node x sits at s / 2, inside the rails
        sp = 2 * V(xp, vss);
        sn = 2 * V(xn, vss);

        // static curves
        i1p = spline(vd, t1_lo, t1_hi,
            t1_0, t1_1, t1_2, t1_3, t1_4, t1_5, t1_6, t1_7,
            t1_8, t1_9, t1_10, t1_11, t1_12, t1_13, t1_14, t1_15);
        i1n = spline(-vd, t1_lo, t1_hi,
            t1_0, t1_1, t1_2, t1_3, t1_4, t1_5, t1_6, t1_7,
            t1_8, t1_9, t1_10, t1_11, t1_12, t1_13, t1_14, t1_15);
        i2p = spline(V(o1p, vss), t2_lo, t2_hi,
            t2_0, t2_1, t2_2, t2_3, t2_4, t2_5, t2_6, t2_7,
            t2_8, t2_9, t2_10, t2_11, t2_12, t2_13, t2_14, t2_15);
        i2n = spline(V(o1n, vss), t2_lo, t2_hi,
            t2_0, t2_1, t2_2, t2_3, t2_4, t2_5, t2_6, t2_7,
            t2_8, t2_9, t2_10, t2_11, t2_12, t2_13, t2_14, t2_15);
        i3p = spline(V(o2p, vss), t3_lo, t3_hi,
            t3_0, t3_1, t3_2, t3_3, t3_4, t3_5, t3_6, t3_7,
            t3_8, t3_9, t3_10, t3_11, t3_12, t3_13, t3_14, t3_15);
        i3n = spline(V(o2n, vss), t3_lo, t3_hi,
            t3_0, t3_1, t3_2, t3_3, t3_4, t3_5, t3_6, t3_7,
            t3_8, t3_9, t3_10, t3_11, t3_12, t3_13, t3_14, t3_15);
        hp = spline(sp, h3_lo, h3_hi,
            h3_0, h3_1, h3_2, h3_3, h3_4, h3_5, h3_6, h3_7,
            h3_8, h3_9, h3_10, h3_11, h3_12, h3_13, h3_14, h3_15);
        hn = spline(sn, h3_lo, h3_hi,
            h3_0, h3_1, h3_2, h3_3, h3_4, h3_5, h3_6, h3_7,
            h3_8, h3_9, h3_10, h3_11, h3_12, h3_13, h3_14, h3_15);
        h_q = spline(s_q, h3_lo, h3_hi,
            h3_0, h3_1, h3_2, h3_3, h3_4, h3_5, h3_6, h3_7,
            h3_8, h3_9, h3_10, h3_11, h3_12, h3_13, h3_14, h3_15);
        qp = spline(sp, q3_lo, q3_hi,
            q3_0, q3_1, q3_2, q3_3, q3_4, q3_5, q3_6, q3_7,
            q3_8, q3_9, q3_10, q3_11, q3_12, q3_13, q3_14, q3_15);
        qn = spline(sn, q3_lo, q3_hi,
            q3_0, q3_1, q3_2, q3_3, q3_4, q3_5, q3_6, q3_7,
            q3_8, q3_9, q3_10, q3_11, q3_12, q3_13, q3_14, q3_15);
        ipp = device(spline(sp, lp_lo, lp_hi,
            lp_0, lp_1, lp_2, lp_3, lp_4, lp_5, lp_6, lp_7,
            lp_8, lp_9, lp_10, lp_11, lp_12, lp_13, lp_14, lp_15),
            spline(sp, lpd_lo, lpd_hi,
            lpd_0, lpd_1, lpd_2, lpd_3, lpd_4, lpd_5, lpd_6, lpd_7,
            lpd_8, lpd_9, lpd_10, lpd_11, lpd_12, lpd_13, lpd_14, lpd_15), lp_d2, V(dp, vss) - v_out, i_least);
        ipn = device(spline(sn, lp_lo, lp_hi,
            lp_0, lp_1, lp_2, lp_3, lp_4, lp_5, lp_6, lp_7,
            lp_8, lp_9, lp_10, lp_11, lp_12, lp_13, lp_14, lp_15),
            spline(sn, lpd_lo, lpd_hi,
            lpd_0, lpd_1, lpd_2, lpd_3, lpd_4, lpd_5, lpd_6, lpd_7,
            lpd_8, lpd_9, lpd_10, lpd_11, lpd_12, lpd_13, lpd_14, lpd_15), lp_d2, V(dn, vss) - v_out, i_least);
        inp = device(spline(sp, ln_lo, ln_hi,
            ln_0, ln_1, ln_2, ln_3, ln_4, ln_5, ln_6, ln_7,
            ln_8, ln_9, ln_10, ln_11, ln_12, ln_13, ln_14, ln_15),
            spline(sp, lnd_lo, lnd_hi,
            lnd_0, lnd_1, lnd_2, lnd_3, lnd_4, lnd_5, lnd_6, lnd_7,
            lnd_8, lnd_9, lnd_10, lnd_11, lnd_12, lnd_13, lnd_14, lnd_15), ln_d2, V(dp, vss) - v_out, i_least);
        inn = device(spline(sn, ln_lo, ln_hi,
            ln_0, ln_1, ln_2, ln_3, ln_4, ln_5, ln_6, ln_7,
            ln_8, ln_9, ln_10, ln_11, ln_12, ln_13, ln_14, ln_15),
            spline(sn, lnd_lo, lnd_hi,
            lnd_0, lnd_1, lnd_2, lnd_3, lnd_4, lnd_5, lnd_6, lnd_7,
            lnd_8, lnd_9, lnd_10, lnd_11, lnd_12, lnd_13, lnd_14, lnd_15), ln_d2, V(dn, vss) - v_out, i_least);

        // common-mode loop
        i_sense = i_cm * tanh(gm_cm * (vcm - k_ref * vdd_v) / i_cm);
        I(cm, vss) <+ i_sense + g_cm * (V(cm, vss) - v_cm) + c_cm * ddt(V(cm, vss))
            + rails(V(cm, vss), 0, vdd_v, g_rail, w_rail);
        i_fold = gm_fold * (V(cm, vss) - v_cm);

        // stage 1
        I(o1p, vss) <+ -i1p + i_fold + g1 * (V(o1p, vss) - v1) + c_o1 * ddt(V(o1p, vss))
            + rails(V(o1p, vss), 0, vdd_v, g_rail, w_rail);
        I(o1n, vss) <+ -i1n + i_fold + g1 * (V(o1n, vss) - v1) + c_o1 * ddt(V(o1n, vss))
            + rails(V(o1n, vss), 0, vdd_v, g_rail, w_rail);

        // stage 2
        I(o2p, vss) <+ -i2p + g2 * (V(o2p, vss) - v2) + c_o2 * ddt(V(o2p, vss))
            + rails(V(o2p, vss), 0, vdd_v, g_rail, w_rail);
        I(o2n, vss) <+ -i2n + g2 * (V(o2n, vss) - v2) + c_o2 * ddt(V(o2n, vss))
            + rails(V(o2n, vss), 0, vdd_v, g_rail, w_rail);

        // stage 3 into the pair, with the C3 current through the cascode
        I(xp, vss) <+ -i3p - (hp - h_q) + ddt(qp) - c3 * ddt(V(fbp, vss))
            + rails(V(xp, vss), 0, vdd_v, g_rail, w_rail);
        I(xn, vss) <+ -i3n - (hn - h_q) + ddt(qn) - c3 * ddt(V(fbn, vss))
            + rails(V(xn, vss), 0, vdd_v, g_rail, w_rail);

        // output devices: Mp sources into the drain, Mn sinks from it
        I(dp, vss) <+ inp - ipp;
        I(dn, vss) <+ inn - ipn;

        // Miller capacitors on the feedback side
        I(fbp, o1p) <+ c1 * ddt(V(fbp, o1p));
        I(fbn, o1n) <+ c1 * ddt(V(fbn, o1n));
        I(fbp, o2p) <+ c2 * ddt(V(fbp, o2p));
        I(fbn, o2n) <+ c2 * ddt(V(fbn, o2n));
        I(fbp, vss) <+ (c3 + c_fb) * ddt(V(fbp, vss));
        I(fbn, vss) <+ (c3 + c_fb) * ddt(V(fbn, vss));
    end
endmodule
