// stailgm behavioural model: the macro's transfer built from its blocks' characterised laws, and its wake.
// Parameters come from block simulations at the same corner (stailgm_meas/model.py); none is fitted at the
// macro output. The output is the pair of currents into the summing column's diodes, I(OUTP) and I(OUTN).
// SLEEP, FAST and CLAMP are the sequencer's outputs: the bias settles with a first-order lag, while FAST fast
// and towards the fast paths' own level, and the clamp shorts the two outputs.
`include "disciplines.vams"

module stailgm_model(xp, xn, yp, yn, outp, outn, sleep, fast, clamp);
    inout xp, xn, yp, yn, outp, outn;
    input sleep, fast, clamp;
    electrical xp, xn, yp, yn, outp, outn, sleep, fast, clamp;
    electrical bias;  // share of the on-state bias, 0 asleep, 1 awake and settled

    // X input: the averaging network across XP-XN
    parameter real rin = 86e3 from (0:inf);

    // Steering block: each pair's tail current (sink minus quad current) at Y = -200, -175 ... +200 mV,
    // interpolated linearly (a tail steered to nothing has a corner that no polynomial follows)
    parameter real ta1_0 = 40e-6, ta1_1 = 40e-6, ta1_2 = 40e-6, ta1_3 = 40e-6, ta1_4 = 40e-6, ta1_5 = 40e-6, ta1_6 = 40e-6, ta1_7 = 40e-6, ta1_8 = 40e-6,
                   ta1_9 = 40e-6, ta1_10 = 40e-6, ta1_11 = 40e-6, ta1_12 = 40e-6, ta1_13 = 40e-6, ta1_14 = 40e-6, ta1_15 = 40e-6, ta1_16 = 40e-6;
    parameter real ta2_0 = 40e-6, ta2_1 = 40e-6, ta2_2 = 40e-6, ta2_3 = 40e-6, ta2_4 = 40e-6, ta2_5 = 40e-6, ta2_6 = 40e-6, ta2_7 = 40e-6, ta2_8 = 40e-6,
                   ta2_9 = 40e-6, ta2_10 = 40e-6, ta2_11 = 40e-6, ta2_12 = 40e-6, ta2_13 = 40e-6, ta2_14 = 40e-6, ta2_15 = 40e-6, ta2_16 = 40e-6;
    parameter real ta3_0 = 40e-6, ta3_1 = 40e-6, ta3_2 = 40e-6, ta3_3 = 40e-6, ta3_4 = 40e-6, ta3_5 = 40e-6, ta3_6 = 40e-6, ta3_7 = 40e-6, ta3_8 = 40e-6,
                   ta3_9 = 40e-6, ta3_10 = 40e-6, ta3_11 = 40e-6, ta3_12 = 40e-6, ta3_13 = 40e-6, ta3_14 = 40e-6, ta3_15 = 40e-6, ta3_16 = 40e-6;
    parameter real tb1_0 = 40e-6, tb1_1 = 40e-6, tb1_2 = 40e-6, tb1_3 = 40e-6, tb1_4 = 40e-6, tb1_5 = 40e-6, tb1_6 = 40e-6, tb1_7 = 40e-6, tb1_8 = 40e-6,
                   tb1_9 = 40e-6, tb1_10 = 40e-6, tb1_11 = 40e-6, tb1_12 = 40e-6, tb1_13 = 40e-6, tb1_14 = 40e-6, tb1_15 = 40e-6, tb1_16 = 40e-6;
    parameter real tb2_0 = 40e-6, tb2_1 = 40e-6, tb2_2 = 40e-6, tb2_3 = 40e-6, tb2_4 = 40e-6, tb2_5 = 40e-6, tb2_6 = 40e-6, tb2_7 = 40e-6, tb2_8 = 40e-6,
                   tb2_9 = 40e-6, tb2_10 = 40e-6, tb2_11 = 40e-6, tb2_12 = 40e-6, tb2_13 = 40e-6, tb2_14 = 40e-6, tb2_15 = 40e-6, tb2_16 = 40e-6;
    parameter real tb3_0 = 40e-6, tb3_1 = 40e-6, tb3_2 = 40e-6, tb3_3 = 40e-6, tb3_4 = 40e-6, tb3_5 = 40e-6, tb3_6 = 40e-6, tb3_7 = 40e-6, tb3_8 = 40e-6,
                   tb3_9 = 40e-6, tb3_10 = 40e-6, tb3_11 = 40e-6, tb3_12 = 40e-6, tb3_13 = 40e-6, tb3_14 = 40e-6, tb3_15 = 40e-6, tb3_16 = 40e-6;

    // ELTP cells: differential drain current of a cell with all three pair tails at it (A, x in V),
    // F = g1 x + g3 x^3 + g5 x^5, each gk = sum over j = 1..6 of ck_j it^(j/2): square law at the top,
    // exponential at the bottom of the characterised range
    parameter real a1_1 = 0, a1_2 = 0, a1_3 = 0, a1_4 = 0, a1_5 = 0, a1_6 = 0;
    parameter real a3_1 = 0, a3_2 = 0, a3_3 = 0, a3_4 = 0, a3_5 = 0, a3_6 = 0;
    parameter real a5_1 = 0, a5_2 = 0, a5_3 = 0, a5_4 = 0, a5_5 = 0, a5_6 = 0;
    parameter real b1_1 = 0, b1_2 = 0, b1_3 = 0, b1_4 = 0, b1_5 = 0, b1_6 = 0;
    parameter real b3_1 = 0, b3_2 = 0, b3_3 = 0, b3_4 = 0, b3_5 = 0, b3_6 = 0;
    parameter real b5_1 = 0, b5_2 = 0, b5_3 = 0, b5_4 = 0, b5_5 = 0, b5_6 = 0;

    // Output mirrors: I(OUT) = mgain I(IN) + mout0
    parameter real mgain = 1.0;
    parameter real mout0 = 0.0;

    // Wake: logic threshold of the control pins, the bias settling time constants with and without
    // the fast-settle path, and the share of the on-state bias that the fast paths hold while FAST
    parameter real vlogic_th = 0.9;
    parameter real tau_fast = 20e-9 from (0:inf);
    parameter real tau_slow = 500e-9 from (0:inf);
    parameter real fast_level = 1.0 from (0:inf);
    localparam real logic_width = 0.02;  // V: the control inputs switch over about 0.1 V

    real x, y;
    real ita1, ita2, ita3, itb1, itb2, itb3;
    real da1, da2, da3, db1, db2, db3;
    real idp, idn, iop, ion, iom;
    real asleep, fasting, clamped, on;

    // tail current at y from its 17 knots, 25 mV apart from -200 mV; held flat beyond the ends
    analog function real tail;
        input y, v0, v1, v2, v3, v4, v5, v6, v7, v8, v9, v10, v11, v12, v13, v14, v15, v16;
        real y, v0, v1, v2, v3, v4, v5, v6, v7, v8, v9, v10, v11, v12, v13, v14, v15, v16;
        real u, lo, hi;
        integer k;
        begin
            u = min(max((y + 0.2) / 0.025, 0.0), 16.0);
            k = min(floor(u), 15);
            lo = v0;
            hi = v1;
            case (k)
                0: begin lo = v0; hi = v1; end
                1: begin lo = v1; hi = v2; end
                2: begin lo = v2; hi = v3; end
                3: begin lo = v3; hi = v4; end
                4: begin lo = v4; hi = v5; end
                5: begin lo = v5; hi = v6; end
                6: begin lo = v6; hi = v7; end
                7: begin lo = v7; hi = v8; end
                8: begin lo = v8; hi = v9; end
                9: begin lo = v9; hi = v10; end
                10: begin lo = v10; hi = v11; end
                11: begin lo = v11; hi = v12; end
                12: begin lo = v12; hi = v13; end
                13: begin lo = v13; hi = v14; end
                14: begin lo = v14; hi = v15; end
                15: begin lo = v15; hi = v16; end
            endcase
            tail = max(lo + (u - k) * (hi - lo), 0.0);
        end
    endfunction

    // a coefficient's law in the tail current: sum over j = 1..6 of c_j it^(j/2)
    analog function real law;
        input it, c1, c2, c3, c4, c5, c6;
        real it, c1, c2, c3, c4, c5, c6;
        real sqrt_it;
        begin
            sqrt_it = sqrt(it);
            law = sqrt_it * (c1 + sqrt_it * (c2 + sqrt_it * (c3 + sqrt_it * (c4 + sqrt_it * (c5 + sqrt_it * c6)))));
        end
    endfunction

    // one pair's differential current: a third of its cell's F at the pair's tail current (each pair of
    // the three sees X/3 of the string), within +-it
    analog function real pair;
        input it, x, g1, g3, g5;
        real it, x, g1, g3, g5;
        real x2;
        begin
            x2 = x * x;
            pair = min(max(x * (g1 + x2 * (g3 + x2 * g5)) / 3, -it), it);
        end
    endfunction

    analog begin
        asleep = 0.5 * (1 + tanh((V(sleep) - vlogic_th) / logic_width));
        fasting = 0.5 * (1 + tanh((V(fast) - vlogic_th) / logic_width));
        clamped = 0.5 * (1 + tanh((V(clamp) - vlogic_th) / logic_width));
        // tau d(bias)/dt = (1 - asleep) (1 + (fast_level - 1) fasting) - bias, on a 1 S internal node
        I(bias) <+ V(bias) - (1 - asleep) * (1 + (fast_level - 1) * fasting);
        I(bias) <+ (tau_slow + (tau_fast - tau_slow) * fasting) * ddt(V(bias));
        on = max(V(bias), 0.0);

        x = V(xp, xn);
        y = V(yp, yn);
        I(xp, xn) <+ x / rin;

        // the tails scale with the bias
        ita1 = on * tail(y, ta1_0, ta1_1, ta1_2, ta1_3, ta1_4, ta1_5, ta1_6, ta1_7,
                        ta1_8, ta1_9, ta1_10, ta1_11, ta1_12, ta1_13, ta1_14, ta1_15, ta1_16);
        ita2 = on * tail(y, ta2_0, ta2_1, ta2_2, ta2_3, ta2_4, ta2_5, ta2_6, ta2_7,
                        ta2_8, ta2_9, ta2_10, ta2_11, ta2_12, ta2_13, ta2_14, ta2_15, ta2_16);
        ita3 = on * tail(y, ta3_0, ta3_1, ta3_2, ta3_3, ta3_4, ta3_5, ta3_6, ta3_7,
                        ta3_8, ta3_9, ta3_10, ta3_11, ta3_12, ta3_13, ta3_14, ta3_15, ta3_16);
        itb1 = on * tail(y, tb1_0, tb1_1, tb1_2, tb1_3, tb1_4, tb1_5, tb1_6, tb1_7,
                        tb1_8, tb1_9, tb1_10, tb1_11, tb1_12, tb1_13, tb1_14, tb1_15, tb1_16);
        itb2 = on * tail(y, tb2_0, tb2_1, tb2_2, tb2_3, tb2_4, tb2_5, tb2_6, tb2_7,
                        tb2_8, tb2_9, tb2_10, tb2_11, tb2_12, tb2_13, tb2_14, tb2_15, tb2_16);
        itb3 = on * tail(y, tb3_0, tb3_1, tb3_2, tb3_3, tb3_4, tb3_5, tb3_6, tb3_7,
                        tb3_8, tb3_9, tb3_10, tb3_11, tb3_12, tb3_13, tb3_14, tb3_15, tb3_16);

        // each pair at its own tail current, on its cell's law
        da1 = pair(ita1, x, law(ita1, a1_1, a1_2, a1_3, a1_4, a1_5, a1_6), law(ita1, a3_1, a3_2, a3_3, a3_4, a3_5, a3_6),
                   law(ita1, a5_1, a5_2, a5_3, a5_4, a5_5, a5_6));
        da2 = pair(ita2, x, law(ita2, a1_1, a1_2, a1_3, a1_4, a1_5, a1_6), law(ita2, a3_1, a3_2, a3_3, a3_4, a3_5, a3_6),
                   law(ita2, a5_1, a5_2, a5_3, a5_4, a5_5, a5_6));
        da3 = pair(ita3, x, law(ita3, a1_1, a1_2, a1_3, a1_4, a1_5, a1_6), law(ita3, a3_1, a3_2, a3_3, a3_4, a3_5, a3_6),
                   law(ita3, a5_1, a5_2, a5_3, a5_4, a5_5, a5_6));
        db1 = pair(itb1, x, law(itb1, b1_1, b1_2, b1_3, b1_4, b1_5, b1_6), law(itb1, b3_1, b3_2, b3_3, b3_4, b3_5, b3_6),
                   law(itb1, b5_1, b5_2, b5_3, b5_4, b5_5, b5_6));
        db2 = pair(itb2, x, law(itb2, b1_1, b1_2, b1_3, b1_4, b1_5, b1_6), law(itb2, b3_1, b3_2, b3_3, b3_4, b3_5, b3_6),
                   law(itb2, b5_1, b5_2, b5_3, b5_4, b5_5, b5_6));
        db3 = pair(itb3, x, law(itb3, b1_1, b1_2, b1_3, b1_4, b1_5, b1_6), law(itb3, b3_1, b3_2, b3_3, b3_4, b3_5, b3_6),
                   law(itb3, b5_1, b5_2, b5_3, b5_4, b5_5, b5_6));

        // drains cross-coupled: cell A's XP-side devices on DN, cell B's on DP
        idp = 0.5 * (ita1 - da1 + ita2 - da2 + ita3 - da3 + itb1 + db1 + itb2 + db2 + itb3 + db3);
        idn = 0.5 * (ita1 + da1 + ita2 + da2 + ita3 + da3 + itb1 - db1 + itb2 - db2 + itb3 - db3);

        // each mirror sources its copy into the column diode; the clamp leaves only the common part
        iop = mgain * idp + on * mout0;
        ion = mgain * idn + on * mout0;
        iom = 0.5 * (iop + ion);
        I(outp) <+ -(iom + (1 - clamped) * (iop - iom));
        I(outn) <+ -(iom + (1 - clamped) * (ion - iom));
    end
endmodule
