// Macro-model of the converter: error amplifier, adaptive tail, trim, driver, sink and gate boost.
`include "constants.vams"
`include "disciplines.vams"

module dtr_model(vdd, vss, vref, vout, gate, c5, c4, c3, c2, c1, c0);
    inout vdd, vss, vref, vout, gate;
    input c5, c4, c3, c2, c1, c0;
    electrical vdd, vss, vref, vout, gate, c5, c4, c3, c2, c1, c0;
    electrical plate, sense, verdict, overshoot, kick;

    // CODE INPUTS
    parameter real vbit = 1.8 from (0:inf);

    // INPUT PAIR AND MIRROR
    parameter real n = 2.2 from (0:inf);           // pair slope factor in weak inversion
    parameter real ispec = 1e-3 from (0:inf);      // tail at which the pair leaves weak inversion
    parameter real early = 20.0 from (0:inf);      // output conductance is Itail/early
    parameter real vmid = 1.1;                     // vdd - gate where that conductance carries no current
    parameter real vreach = 0.2;                   // mirror output leaves saturation this far below vdd
    parameter real vsat = 0.05 from (0:inf);       // span over which it loses its current
    parameter real vsmooth = 0.01 from (0:inf);
    parameter real ileak = 0.0;                    // standing current out of the gate node
    parameter real kleak = 0.0;                    // its change from code 31.5 to code 63
    parameter real iknee = 20e-6 from (0:inf);     // tail above which the leak's share falls

    // TRIM
    parameter real kdac = 0.39375 from [0:inf);    // the six cells together, 63 of the tail's 160 units
    parameter real vos0 = 0.0;                     // offset between codes 31 and 32
    parameter real kstep = 0.0125 from [0:inf);    // share of the tail steered per code, 2 of its 160 units
    parameter real e0 = 0, e1 = 0, e2 = 0, e3 = 0, e4 = 0, e5 = 0, e6 = 0, e7 = 0;
    parameter real e8 = 0, e9 = 0, e10 = 0, e11 = 0, e12 = 0, e13 = 0, e14 = 0, e15 = 0;
    parameter real e16 = 0, e17 = 0, e18 = 0, e19 = 0, e20 = 0, e21 = 0, e22 = 0, e23 = 0;
    parameter real e24 = 0, e25 = 0, e26 = 0, e27 = 0, e28 = 0, e29 = 0, e30 = 0, e31 = 0;
    parameter real e32 = 0, e33 = 0, e34 = 0, e35 = 0, e36 = 0, e37 = 0, e38 = 0, e39 = 0;
    parameter real e40 = 0, e41 = 0, e42 = 0, e43 = 0, e44 = 0, e45 = 0, e46 = 0, e47 = 0;
    parameter real e48 = 0, e49 = 0, e50 = 0, e51 = 0, e52 = 0, e53 = 0, e54 = 0, e55 = 0;
    parameter real e56 = 0, e57 = 0, e58 = 0, e59 = 0, e60 = 0, e61 = 0, e62 = 0, e63 = 0;

    // ADAPTIVE TAIL
    parameter real i0 = 1.5e-6 from [0:inf);       // standing tail
    parameter real ktail = 0.02 from [0:inf);      // tail share of the sensed driver current
    parameter real tsense = 0.5e-6 from (0:inf);   // sense gate filter

    // DRIVER, EKV
    parameter real is = 0.02 from (0:inf);         // specific current
    parameter real vth = 0.8;
    parameter real nd = 1.4 from (0:inf);
    parameter real lambda = 0.0 from [0:0.6];      // 1/V of drain voltage above 1.5 V

    // SINK
    parameter real ksink = 4e-11 from [0:inf);     // A^2, sink current times driver current
    parameter real isinkmax = 5e-3 from (0:inf);

    // GATE NODE
    parameter real cg = 7.5e-12 from (0:inf);      // plates to vss
    parameter real rz = 600 from [0:inf);          // lead resistor in series with the plates
    parameter real cgv = 1.5e-12 from [0:inf);     // Cgs and Cgb, bootstrapped by vout
    parameter real cgd = 0.2e-12 from [0:inf);     // Cgd, feedthrough from vdd
    parameter real cw = 0.1e-12 from [0:inf);      // wiring and mirror drain to vss

    // GATE BOOST
    // The top arms the boost with ready once the search has ended. The model has no ready input,
    // so armed stands in for it, and it is off by default, as during a search.
    parameter integer armed = 0 from [0:1];
    parameter real nboost = 2.2 from (0:inf);      // comparator pair slope factor
    parameter real vswitch = 1e-3 from (0:inf);    // comparator input span from off to on, at DC
    parameter real tcompare = 5e-9 from (0:inf);   // comparator output's full swing at full overdrive
    parameter real onset = 0.3 from [0:1);         // share of either swing before the kick's PMOS or the drain conducts
    parameter real ckick = 1.47e-12 from [0:inf);  // kick capacitor, 27 x 27 um of MIM
    parameter real rkick = 4e3 from (0:inf);       // kick node's pull-up with the comparator fully over
    parameter real kreturn = 0.03125 from [0:inf); // return sink's share of the tail, 5 of its 160 units
    parameter real vreturn = 0.1 from (0:inf);     // span of the return sink's triode region at 0 V
    parameter real vdrain = 0.065 from (0:inf);    // rail above vref at which the drain turns on
    parameter real tdrain = 5e-9 from (0:inf);     // overshoot comparator output's full swing at full overdrive
    parameter real rdrain = 2e3 from (0:inf);      // kick node's pull-down with the drain fully on

    // BENCH
    parameter real vfeedback = 0.0;                // held-code benches' source from vout to the feedback input

    real ut, vds, vgs, vsense, idrive, ihead, itail;
    real bits5, bits4, bits3, bits2, bits1, bits0, code, error;
    real x, vlin, headroom, reach, lift, trim, up, down, leak, igate, isink;
    real threshold, overdrive, swing, firing, excess, turn, draining;
    integer whole;

    analog function real ekv;
        input vgs, is, vth, nd, ut;
        real vgs, is, vth, nd, ut, arg;
        begin
            arg = (vgs - vth) / (2 * nd * ut);
            if (arg > 40)
                ekv = is * arg * arg;
            else
                ekv = is * pow(ln(1 + exp(arg)), 2);
        end
    endfunction

    analog function real softplus;
        input v;
        real v;
        begin
            if (v > 40)
                softplus = v;
            else
                softplus = ln(1 + exp(v));
        end
    endfunction

    analog function real clip;
        input v;
        real v;
        begin
            clip = min(max(v, 0), 1);
        end
    endfunction

    analog begin
        ut = $vt;

        // CODE
        bits5 = clip(V(c5, vss) / vbit);
        bits4 = clip(V(c4, vss) / vbit);
        bits3 = clip(V(c3, vss) / vbit);
        bits2 = clip(V(c2, vss) / vbit);
        bits1 = clip(V(c1, vss) / vbit);
        bits0 = clip(V(c0, vss) / vbit);
        code = 32 * bits5 + 16 * bits4 + 8 * bits3 + 4 * bits2 + 2 * bits1 + bits0;
        whole = 32 * (bits5 > 0.5) + 16 * (bits4 > 0.5) + 8 * (bits3 > 0.5)
              + 4 * (bits2 > 0.5) + 2 * (bits1 > 0.5) + (bits0 > 0.5);

        case (whole)
            0: error = e0;   1: error = e1;   2: error = e2;   3: error = e3;
            4: error = e4;   5: error = e5;   6: error = e6;   7: error = e7;
            8: error = e8;   9: error = e9;   10: error = e10; 11: error = e11;
            12: error = e12; 13: error = e13; 14: error = e14; 15: error = e15;
            16: error = e16; 17: error = e17; 18: error = e18; 19: error = e19;
            20: error = e20; 21: error = e21; 22: error = e22; 23: error = e23;
            24: error = e24; 25: error = e25; 26: error = e26; 27: error = e27;
            28: error = e28; 29: error = e29; 30: error = e30; 31: error = e31;
            32: error = e32; 33: error = e33; 34: error = e34; 35: error = e35;
            36: error = e36; 37: error = e37; 38: error = e38; 39: error = e39;
            40: error = e40; 41: error = e41; 42: error = e42; 43: error = e43;
            44: error = e44; 45: error = e45; 46: error = e46; 47: error = e47;
            48: error = e48; 49: error = e49; 50: error = e50; 51: error = e51;
            52: error = e52; 53: error = e53; 54: error = e54; 55: error = e55;
            56: error = e56; 57: error = e57; 58: error = e58; 59: error = e59;
            60: error = e60; 61: error = e61; 62: error = e62; default: error = e63;
        endcase

        // DRIVER AND SINK
        // The drain factor reads vdd - vout no lower than zero. Below it the factor would pass
        // through zero, an operating point with vout above vdd and the gate left anywhere.
        vds = max(V(vdd, vout), 0);
        vgs = V(gate, vout);
        idrive = ekv(vgs, is, vth, nd, ut) * (1 + lambda * (vds - 1.5));
        isink = 1 / (idrive / ksink + 1 / isinkmax);
        I(vdd, vout) <+ idrive;
        I(vout, vss) <+ isink;

        // ADAPTIVE TAIL
        // The sense gate sees the driver's Vgs through a low-pass, so the tail follows the
        // averaged Vgs, not the load.
        I(sense, vss) <+ (V(sense, vss) - vgs) / tsense * 1e-12;
        I(sense, vss) <+ ddt(1e-12 * V(sense, vss));
        vsense = V(sense, vss);
        itail = i0 + ktail * ekv(vsense, is, vth, nd, ut) * (1 + lambda * (vds - 1.5));

        // PAIR INTO THE GATE
        // The trim cells are shares of the tail, steered by their bits: the up cells' current
        // reaches the gate through the mirror, so a mirror out of saturation loses that part,
        // while the down cells pull the gate directly. A code's offset in volts is its share
        // times vlin, so the LSB follows the tail.
        vlin = 2 * n * ut * sqrt(1 + itail / ispec);
        x = tanh((V(vref, vss) - V(vout, vss) - vfeedback) / vlin);
        headroom = V(vdd, gate) - vreach;
        reach = vsmooth * ln(1 + exp(min(headroom / vsmooth, 40.0)));
        if (headroom / vsmooth > 40.0)
            reach = headroom;
        lift = tanh(reach / vsat);
        trim = vos0 / (2 * n * ut) + kstep * (code - 31.5 + error);
        up = (kdac + trim) / 2;
        down = (kdac - trim) / 2;
        leak = ileak + kleak * (code - 31.5) / 31.5;
        igate = itail * (((1 + x) * lift - (1 - x)) / 2 + up * lift - down
                         - (V(gate, vss) - V(vdd, vss) + vmid) / early)
              - itail * leak / (itail + iknee);
        I(vss, gate) <+ igate;

        // GATE CAPACITANCE
        I(gate, plate) <+ V(gate, plate) / max(rz, 1e-3);
        I(plate, vss) <+ ddt(cg * V(plate, vss));
        I(gate, vout) <+ ddt(cgv * V(gate, vout));
        I(gate, vdd) <+ ddt(cgd * V(gate, vdd));
        I(gate, vss) <+ ddt(cw * V(gate, vss));

        // GATE BOOST
        // The comparator's 5:2 pair turns over n UT ln 2.5 below vref. Its output, verdict, runs from
        // 0 (kick off) to 1 V (on) and slews at the pair's net current into its own capacitance, so a
        // small overdrive fires late; at DC its gain turns it over within vswitch.
        threshold = nboost * ut * ln(2.5);
        overdrive = tanh((V(vref, vout) - threshold) / (2 * nboost * ut));
        swing = 1e-12 / tcompare;
        I(verdict, vss) <+ ddt(1e-12 * V(verdict, vss)) - swing * overdrive;
        I(verdict, vss) <+ swing * vswitch / (2 * nboost * ut) * (V(verdict, vss) - 0.5);
        // Stiff clamps hold it within 0 and 1 V, as the mirror and the tail bound the output node
        I(verdict, vss) <+ 100 * swing * (softplus((V(verdict, vss) - 1) / 1e-3)
                                          - softplus(-V(verdict, vss) / 1e-3));
        firing = armed * clip((V(verdict, vss) - onset) / (1 - onset));

        // The overshoot comparator is the same pair turned over vdrain above vref, with a speed of its
        // own. Its output, node overshoot, turns on the drain.
        excess = tanh((V(vout, vref) - vdrain) / (2 * nboost * ut));
        turn = 1e-12 / tdrain;
        I(overshoot, vss) <+ ddt(1e-12 * V(overshoot, vss)) - turn * excess;
        I(overshoot, vss) <+ turn * vswitch / (2 * nboost * ut) * (V(overshoot, vss) - 0.5);
        I(overshoot, vss) <+ 100 * turn * (softplus((V(overshoot, vss) - 1) / 1e-3)
                                           - softplus(-V(overshoot, vss) / 1e-3));
        draining = armed * clip((V(overshoot, vss) - onset) / (1 - onset));

        // The kick node is pulled to vdd and pushes charge into the gate. The return sink, a share of
        // the tail, takes it back slowly, and the drain at once. 1 nS keeps the node defined while
        // the sink saturates and the pull-up and the drain are off.
        I(vdd, kick) <+ firing * V(vdd, kick) / rkick;
        I(kick, vss) <+ kreturn * itail * tanh(V(kick, vss) / vreturn) + V(kick, vss) * 1e-9;
        I(kick, vss) <+ draining * V(kick, vss) / rdrain;
        I(kick, gate) <+ ddt(ckick * V(kick, gate));
    end
endmodule
