// Macro-model of the converter: error amplifier, adaptive tail, trim, driver and sink.
`include "constants.vams"
`include "disciplines.vams"

module dtr_model(vdd, vss, vref, vout, gate, c5, c4, c3, c2, c1, c0);
    inout vdd, vss, vref, vout, gate;
    input c5, c4, c3, c2, c1, c0;
    electrical vdd, vss, vref, vout, gate, c5, c4, c3, c2, c1, c0;
    electrical plate, sense;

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
    parameter real lsb300 = 1.3e-3;                // LSB at 300.15 K, proportional to absolute temperature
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

    real ut, vds, vgs, vsense, idrive, ihead, itail;
    real bits5, bits4, bits3, bits2, bits1, bits0, code, error, lsb, vos;
    real x, vlin, headroom, reach, lift, trim, up, down, leak, igate, isink;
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

        // TRIM OFFSET
        lsb = lsb300 * $temperature / 300.15;
        vos = vos0 + lsb * (code - 31.5 + error);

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
        // while the down cells pull the gate directly.
        vlin = 2 * n * ut * sqrt(1 + itail / ispec);
        x = tanh((V(vref, vss) - V(vout, vss)) / vlin);
        headroom = V(vdd, gate) - vreach;
        reach = vsmooth * ln(1 + exp(min(headroom / vsmooth, 40.0)));
        if (headroom / vsmooth > 40.0)
            reach = headroom;
        lift = tanh(reach / vsat);
        trim = vos / (2 * n * ut);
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
    end
endmodule
