`include "constants.vams"
`include "disciplines.vams"

module sictock_osc(vdd, vss, pd, osc);
    inout vdd, vss;
    input pd;
    output osc;
    electrical vdd, vss, pd, osc;
    electrical vc, vcomp, gate, ref, pair, q, width;

    // BIAS AND REFERENCE
    // IB, the unit's current, VREF and m are given at tnom and follow (T / tnom) to the power
    // of their exponents.
    parameter real tnom = 27.0;
    parameter real ib = 6.446e-9 from (0:inf);      // charging source, into vcomp
    parameter real ib_exp = 0.9026;
    parameter real ibu = 5.388e-9 from (0:inf);     // one unit, into the pair and MN13
    parameter real vref = 0.12452 from (0:inf);
    parameter real vref_exp = 0.9135;
    parameter real n = 1.2436 from (0:inf);         // slope factor, VREF over Ut ln 48
    parameter real m = 1.0 from (0:inf);            // source factor, MN14's current falls e-fold per m Ut on VC
    parameter real m_exp = 0.0;

    // TIMING NODES
    // Each self capacitance is the net's own with every other net held. The rest are MN14's
    // transcapacitances between VC (s), vcomp (d) and the comparator gate (g), which differ
    // each way in the kit's charge model: cXY gives the current into X as Y moves, and a
    // trailing s marks the value with MN14 saturated.
    parameter real c = 2.2724e-12 from (0:inf);     // timing capacitor
    parameter real cx = 17.61e-15 from (0:inf);     // vcomp, MN14 saturated
    parameter real cch = 293.0e-15 from [0:inf);    // added to vcomp as MN14 leaves saturation
    parameter real vch = 0.07007 from (0:inf);      // MN14's drain-source voltage where half is left
    parameter real vchw = 0.03307 from (0:inf);     // width of its fall
    parameter real cgg = 1.1219e-12 from (0:inf);   // comparator gate
    parameter real cggs = 1.0048e-12 from (0:inf);
    parameter real cgs = 182.3e-15;
    parameter real cgss = 349.0e-15;
    parameter real cgd = 314.2e-15;
    parameter real cgds = 2.2e-15;
    parameter real csg = 253.8e-15;
    parameter real csgs = 204.3e-15;
    parameter real csd = -144.9e-15;
    parameter real csds = 0.5e-15;
    parameter real cdg = 252.3e-15;
    parameter real cdgs = 136.8e-15;
    parameter real cds = -24.8e-15;
    parameter real cdss = -171.5e-15;

    // REFERENCE NODES
    parameter real cref = 947.3e-15 from (0:inf);   // vref
    parameter real cpair = 1.8693e-12 from (0:inf); // the pair's gate
    parameter real cgr = 151.4e-15 from [0:inf);    // comparator gate and vref
    parameter real crp = 507.3e-15 from [0:inf);    // vref and the pair's gate

    // RESET
    parameter real vtrip = 0.6252 from (0:inf);     // first gate's trip on vcomp
    parameter real gr = 93.05e-6 from (0:inf);      // reset switch conductance
    parameter real twidth = 1.0502e-6 from (0:inf); // minimum reset width

    // LATCH
    parameter real tq = 5e-9 from (0:inf);          // latch time constant
    parameter real h = 0.5 from (0:1);              // hysteresis, above w
    parameter real w = 0.02 from (0:inf);           // width of the logistic steps
    parameter real vsmooth = 5e-3 from (0:inf);     // width of the trip and PD steps
    parameter real vlow = 10e-3 from (0:inf);       // VC taken as discharged
    parameter real tclear = 20e-9 from (0:inf);     // width timer clearing time
    parameter real gscale = 1e-6 from (0:inf);      // conductance scale of the unitless states

    real tk, ut, ut_source, ib_t, ibu_t, vref_t, supply, powerdown;
    real v_c, v_comp, v_gate, v_ref, v_pair, triode;
    real i11, i12, i13, isat, i14, isource;
    real state, discharge, set, clear;

    // exp(x) below x0 and its tangent above, so that Newton's trial voltages stay bounded
    analog function real capexp;
        input x, x0;
        real x, x0;
        begin
            if (x < x0)
                capexp = exp(x);
            else
                capexp = exp(x0) * (1.0 + x - x0);
        end
    endfunction

    analog function real step;
        input x;
        real x;
        begin
            step = 0.5 * (1.0 + tanh(0.5 * x));
        end
    endfunction

    analog begin
        // TEMPERATURE
        tk = $temperature;
        ut = $vt;
        ib_t = ib * pow(tk / (tnom + `P_CELSIUS0), ib_exp);
        ibu_t = ibu * pow(tk / (tnom + `P_CELSIUS0), ib_exp);
        vref_t = vref * pow(tk / (tnom + `P_CELSIUS0), vref_exp);
        ut_source = m * pow(tk / (tnom + `P_CELSIUS0), m_exp) * ut;

        supply = V(vdd, vss);
        powerdown = step((V(pd, vss) - 0.5 * supply) / vsmooth);
        v_c = V(vc, vss);
        v_comp = V(vcomp, vss);
        v_gate = V(gate, vss);
        v_ref = V(ref, vss);
        v_pair = V(pair, vss);
        state = V(q, vss);
        discharge = step((state - 0.5) / w);
        triode = step((vch - (v_comp - v_c)) / vchw);

        // REFERENCE NODES
        // gate, ref and pair are the comparator gate, vref and the pair's gate as departures
        // from their DC levels. Each reset pulls the comparator gate down through MN14's
        // channel and each ramp lifts it again, and the pair, whose gate is slow, carries
        // part of that into vref, so the comparator's reference moves through the cycle.
        // Every nfet has its bulk on VSS, so a gate moves its current as exp(VG / (n Ut)) and
        // a source as exp(-VS / (m Ut)). In the kit m is not one: MN14's current falls e-fold
        // per 1.24 Ut of VC at ss, 0 C, and the comparator turns more slowly than with Ut.
        i13 = ibu_t * capexp(v_gate / (n * ut) - v_ref / ut_source, 10.0);
        i12 = ibu_t * capexp(v_pair / (n * ut) - v_ref / ut_source, 10.0);
        i11 = 2.0 * ibu_t * capexp(v_pair / (n * ut), 10.0);

        I(gate, vss) <+ (cggs + (cgg - cggs) * triode) * ddt(v_gate) - cgr * ddt(v_ref);
        I(gate, vss) <+ -(cgss + (cgs - cgss) * triode) * ddt(v_c)
                        - (cgds + (cgd - cgds) * triode) * ddt(v_comp);
        I(gate, vss) <+ i13 - ibu_t + gr * powerdown * v_gate;
        I(ref, vss) <+ ddt(cref * v_ref - cgr * v_gate - crp * v_pair);
        I(ref, vss) <+ i11 - i12 - i13 + gr * powerdown * v_ref;
        I(pair, vss) <+ ddt(cpair * v_pair - crp * v_ref);
        I(pair, vss) <+ i12 - ibu_t + gr * powerdown * v_pair;

        // COMPARATOR AND CHARGE
        // MN14 passes MN13's current times exp((VREF - VC) / Ut) while saturated and leaves
        // saturation as vcomp falls to VC. That makes I14 the smooth minimum of the saturated
        // current and IB, and holds vcomp at VC while VC is below the reference. The two share
        // their gate and their bulk, so only the sources differ and n drops out. The drain's
        // factor keeps Ut.
        isat = i13 * capexp((vref_t + v_ref - v_c) / ut_source, 10.0);
        i14 = isat * (1.0 - capexp((v_c - v_comp) / ut, 0.0));
        isource = ib_t * (1.0 - powerdown) * (1.0 - capexp((v_comp - supply) / ut, 0.0));

        // C dVC/dt = I14 - VC gr Q, and Cx dvcomp/dt = IB - I14
        I(vc, vss) <+ ddt(c * v_c);
        I(vc, vss) <+ -(csgs + (csg - csgs) * triode) * ddt(v_gate)
                      - (csds + (csd - csds) * triode) * ddt(v_comp);
        I(vc, vss) <+ -i14 + gr * (discharge + powerdown) * v_c;
        I(vcomp, vss) <+ (cx + cch * triode) * ddt(v_comp);
        I(vcomp, vss) <+ -(cdgs + (cdg - cdgs) * triode) * ddt(v_gate)
                         - (cdss + (cds - cdss) * triode) * ddt(v_c);
        I(vcomp, vss) <+ i14 - isource + gr * powerdown * v_comp;

        // MINIMUM WIDTH
        // width ramps from 0 to 1 in twidth while the reset is on and clears once it is off.
        I(width, vss) <+ ddt(gscale * twidth * V(width, vss));
        I(width, vss) <+ -gscale * (discharge - (1.0 - discharge) * V(width, vss) * twidth / tclear);

        // LATCH
        // tq dq/dt = S((set - clear + h (2q - 1)) / w) - q. The hysteresis h holds q set or
        // reset on its own, so the discharge cannot stall it half way.
        set = step((v_comp - vtrip) / vsmooth);
        clear = step((V(width, vss) - 1.0) / w) * step((vlow - v_c) / (0.2 * vlow)) + 2.0 * powerdown;
        I(q, vss) <+ ddt(gscale * tq * state);
        I(q, vss) <+ gscale * (state - step((set - clear + h * (2.0 * state - 1.0)) / w));

        // OUTPUT
        V(osc, vss) <+ supply * discharge;
    end
endmodule
