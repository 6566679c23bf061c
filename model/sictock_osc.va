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
    parameter real n = 1.5 from (0:inf);            // gate factor, MN14's current rises e-fold per n Ut on its gate
    parameter real m = 1.0 from (0:inf);            // source factor, MN14's current falls e-fold per m Ut on VC
    parameter real m_exp = 0.0;

    // TIMING NODES
    // MN14's charges on VC, vcomp and the comparator gate are functions of the three voltages,
    // so that none is lost or made over a cycle. Each takes its own linear terms, a term in
    // the overdrive (gate departure less VC), and a share of the channel that MN14 holds on
    // its drain while out of saturation. Values are at zero overdrive, with VC at 0.
    parameter real c = 2.2724e-12 from (0:inf);     // timing capacitor, with MN14's source
    parameter real cx = 9.7e-15 from (0:inf);       // vcomp, MN14 saturated
    parameter real cgg = 0.64e-12 from (0:inf);     // comparator gate
    parameter real cds = 35e-15;                    // vcomp's charge per volt of VC, saturated
    parameter real csd = 0.0;                       // VC's per volt of vcomp, saturated
    parameter real cgd = -1.4e-15;                  // the gate's per volt of vcomp, saturated
    parameter real cdo = -162e-15;                  // vcomp's charge per volt of overdrive
    parameter real cdo_slope = -465e-15;            // and its rise per volt
    parameter real cso = -242e-15;                  // VC's
    parameter real cso_slope = -695e-15;
    parameter real cgo = 418e-15;                   // the gate's
    parameter real cgo_slope = 1.30e-12;
    parameter real cch = 335e-15 from [0:inf);      // channel's share on vcomp, on VC and on the gate
    parameter real csch = 174e-15;
    parameter real cgch = -372e-15;
    parameter real kch = 1.41;                      // channel's rise per volt of overdrive
    parameter real vch = 0.0863 from (0:inf);       // MN14's drain-source voltage where half the channel is left
    parameter real ksat = 0.38 from [0:1);          // its rise per volt of overdrive
    parameter real vchw = 0.0353 from (0:inf);      // width of the channel's fall
    parameter real kwidth = 0.123 from [0:inf);     // its rise per volt of overdrive
    // The cycle keeps the overdrive between -0.2 and 0.1 V. Below -0.4 V the lines above
    // would turn the gate's and the channel's capacitance negative, and a Newton step at the
    // trip once found such a state at sf, 0 C, so the overdrive they see is held above it.
    localparam real overdrive_floor = -0.4;
    localparam real floor_width = 0.03;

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
    real v_c, v_comp, v_gate, v_ref, v_pair, overdrive, spread, channel;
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

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 30.0)
                softplus = x;
            else
                softplus = ln(1.0 + exp(x));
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

        // MN14'S CHANNEL
        // The channel's charge on the drain, per farad of cch, is the integral over the
        // drain-source voltage of a logistic fall, whose centre and width move with the
        // overdrive as the kit's do.
        overdrive = overdrive_floor + floor_width * softplus((v_gate - v_c - overdrive_floor) / floor_width);
        spread = max(vchw + kwidth * overdrive, 0.1 * vchw);
        channel = -(1.0 + kch * overdrive) * spread
                  * softplus((vch + ksat * overdrive - (v_comp - v_c)) / spread);

        // REFERENCE NODES
        // gate, ref and pair are the comparator gate, vref and the pair's gate as departures
        // from their DC levels. Each reset pulls the comparator gate down through MN14's
        // channel and each ramp lifts it again, and the pair, whose gate is slow, carries
        // part of that into vref, so the comparator's reference moves through the cycle.
        // Every nfet has its bulk on VSS, so a gate moves its current as exp(VG / (n Ut)) and
        // a source as exp(-VS / (m Ut)). In the kit m is not one: at ss, 0 C MN14's current
        // falls e-fold per 1.24 Ut of VC, and the comparator turns more slowly than with Ut,
        // while n is 1.59.
        i13 = ibu_t * capexp(v_gate / (n * ut) - v_ref / ut_source, 10.0);
        i12 = ibu_t * capexp(v_pair / (n * ut) - v_ref / ut_source, 10.0);
        i11 = 2.0 * ibu_t * capexp(v_pair / (n * ut), 10.0);

        I(gate, vss) <+ ddt(cgg * v_gate + cgd * v_comp + overdrive * (cgo + 0.5 * cgo_slope * overdrive)
                            + cgch * channel - cgr * v_ref);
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
        I(vc, vss) <+ ddt(c * v_c + csd * v_comp + overdrive * (cso + 0.5 * cso_slope * overdrive)
                          + csch * channel);
        I(vc, vss) <+ -i14 + gr * (discharge + powerdown) * v_c;
        I(vcomp, vss) <+ ddt(cx * v_comp + cds * v_c + overdrive * (cdo + 0.5 * cdo_slope * overdrive)
                             + cch * channel);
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
