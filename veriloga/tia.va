`include "disciplines.vams"
`include "constants.vams"

module tia_model(VDD, VSS, VREF, IN, OUT, FB);
    inout VDD, VSS, VREF, IN, OUT, FB;
    electrical VDD, VSS, VREF, IN, OUT, FB;
    electrical inp, tail, n3, n1, nz;

    // 0 tt, 1 ss, 2 ff, 3 ss_bcs
    parameter integer corner = 0 from [0:3];
    // clamp that holds OUT within its swing
    parameter real gclamp = 1e-3 from (0:inf);
    parameter real vclamp = 10e-3 from (0:inf);

    real vdd0, vout0, vos, idd0, gsupply, ihalf, iout0;
    real gm1, gmb1, gds1, gds2, cgs1, cgd1, cgb1, xdg1, xsg1, vgs1, vtail, g5, c5;
    real g3, c3_vdd, c3_vss, v3, gm4, g4, cgd4, xdg4, c1_vdd, c1_vss, v1;
    real gm2, g2_vdd, g2_vss, c2_vdd, c2_vss, cm, xdg2, cc, rz;
    real vmin, vmax, en_white, en_flicker, in_white;
    real rf, cf, cin;
    real vsupply, excess_high, excess_low;

    analog begin
        @(initial_step) begin
            case (corner)
            `include "tia_params.va"
            endcase
        end
        vsupply = V(VDD, VSS);

        // supply current besides the op-amp's own branches
        I(VDD, VSS) <+ idd0 - iout0 - 2 * ihalf + gsupply * (vsupply - vdd0);

        // offset and input-referred noise on the VREF side
        V(inp, VREF) <+ vos + white_noise(en_white, "en_white") + flicker_noise(en_flicker, 1, "en_flicker");
        I(IN, VREF) <+ white_noise(in_white, "in_white");

        // input pair and its tail
        I(n3, tail) <+ ihalf + gm1 * (V(IN, tail) - vgs1) + gmb1 * (V(VSS, tail) + vtail)
            + gds1 * (V(n3, tail) - (v3 - vtail));
        I(n1, tail) <+ ihalf + gm1 * (V(inp, tail) - vgs1) + gmb1 * (V(VSS, tail) + vtail)
            + gds2 * (V(n1, tail) - (v1 - vtail));
        I(tail, VSS) <+ 2 * ihalf + g5 * (V(tail, VSS) - vtail);
        I(tail, VSS) <+ c5 * ddt(V(tail, VSS));
        I(IN, tail) <+ cgs1 * ddt(V(IN, tail));
        I(inp, tail) <+ cgs1 * ddt(V(inp, tail));
        I(IN, n3) <+ cgd1 * ddt(V(IN, n3));
        I(inp, n1) <+ cgd1 * ddt(V(inp, n1));
        I(IN, VSS) <+ cgb1 * ddt(V(IN, VSS));

        // Drain and source charge follow the gate by cdg and csg, not by the reciprocal cgd and cgs; the
        // pair's share of this is worth about 2 deg of phase margin.
        I(n3, VSS) <+ -xdg1 * ddt(V(IN, VSS));
        I(n1, VSS) <+ -xdg1 * ddt(V(inp, VSS));
        I(tail, VSS) <+ -xsg1 * ddt(V(IN, VSS)) - xsg1 * ddt(V(inp, VSS));

        // mirror
        I(VDD, n3) <+ ihalf + g3 * (V(VDD, n3) - (vdd0 - v3));
        I(n3, VDD) <+ c3_vdd * ddt(V(n3, VDD));
        I(n3, VSS) <+ c3_vss * ddt(V(n3, VSS));
        I(VDD, n1) <+ ihalf + gm4 * (V(VDD, n3) - (vdd0 - v3)) + g4 * (V(VDD, n1) - (vdd0 - v1));
        I(n1, VDD) <+ c1_vdd * ddt(V(n1, VDD));
        I(n1, VSS) <+ c1_vss * ddt(V(n1, VSS));
        I(n3, n1) <+ cgd4 * ddt(V(n3, n1));
        I(n1, VDD) <+ -xdg4 * ddt(V(n3, VDD));

        // second stage and its sink
        I(VDD, OUT) <+ iout0 + gm2 * (V(VDD, n1) - (vdd0 - v1)) + g2_vdd * (V(VDD, OUT) - (vdd0 - vout0));
        I(OUT, VSS) <+ iout0 + g2_vss * (V(OUT, VSS) - vout0);
        I(OUT, VDD) <+ c2_vdd * ddt(V(OUT, VDD));
        I(OUT, VSS) <+ c2_vss * ddt(V(OUT, VSS));
        I(OUT, VDD) <+ -xdg2 * ddt(V(n1, VDD));

        // Miller compensation through the nulling resistor
        I(n1, nz) <+ V(n1, nz) / rz;
        I(nz, OUT) <+ cc * ddt(V(nz, OUT));
        I(n1, OUT) <+ cm * ddt(V(n1, OUT));

        // output swing
        excess_high = V(OUT, VSS) - (vsupply - (vdd0 - vmax));
        excess_low = vmin - V(OUT, VSS);
        I(OUT, VSS) <+ gclamp * vclamp * (ln(1 + limexp(excess_high / vclamp)) - ln(1 + limexp(excess_low / vclamp)));

        // feedback network and input capacitor
        I(FB, IN) <+ V(FB, IN) / rf + white_noise(4 * `P_K * $temperature / rf, "rf");
        I(IN, FB) <+ cf * ddt(V(IN, FB));
        I(IN, VREF) <+ cin * ddt(V(IN, VREF));
    end
endmodule
