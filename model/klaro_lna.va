// Behavioural model of klaro-lna at its own pins, one parameter set for each band.

`include "constants.vams"
`include "disciplines.vams"

module klaro_lna_va(rfin, src, out, band, third, vdd, vss);
    inout rfin, src, out, band, third, vdd, vss;
    electrical rfin, src, out, band, third, vdd, vss, gate;

    // L2, BAND low
    parameter real rin_l2 = 40 from (0:inf);         // input real part less the bond wire's loss, ohm
    parameter real cin_l2 = 1.0e-12 from (0:inf);    // gate-to-source capacitance with Cext, F
    parameter real gm_l2 = 60e-3 from (0:inf);       // transconductance from the gate-to-source voltage, S
    parameter real isat_l2 = 5e-3 from (0:inf);      // tanh saturation current, A
    parameter real vn_l2 = 0.3e-9 from [0:inf);      // white noise in series with the input, V/sqrt(Hz)
    parameter real rout_l2 = 2e3 from (0:inf);       // output resistance of the chip at OUT, ohm
    parameter real cout_l2 = 4.0e-12 from (0:inf);   // tank bank and OUT capacitance, F
    parameter real idd_l2 = 5e-3 from [0:inf);       // supply current, A
    parameter real idc_l2 = 4.6e-3 from [0:inf);       // stage current through OUT, A
    parameter real vknee_l2 = 0.3;                       // OUT voltage at half the stage current, V
    parameter real vwidth_l2 = 0.1 from (0:inf);         // width of the cascode's knee, V

    // L1, BAND high
    parameter real rin_l1 = 40 from (0:inf);
    parameter real cin_l1 = 0.7e-12 from (0:inf);
    parameter real gm_l1 = 40e-3 from (0:inf);
    parameter real isat_l1 = 3e-3 from (0:inf);
    parameter real vn_l1 = 0.3e-9 from [0:inf);
    parameter real rout_l1 = 2e3 from (0:inf);
    parameter real cout_l1 = 2.5e-12 from (0:inf);
    parameter real idd_l1 = 3e-3 from [0:inf);
    parameter real idc_l1 = 2.5e-3 from [0:inf);
    parameter real vknee_l1 = 0.3;
    parameter real vwidth_l1 = 0.1 from (0:inf);

    // L5, pin L5 high whatever BAND is
    parameter real rin_l5 = 40 from (0:inf);
    parameter real cin_l5 = 1.1e-12 from (0:inf);
    parameter real gm_l5 = 62e-3 from (0:inf);
    parameter real isat_l5 = 5e-3 from (0:inf);
    parameter real vn_l5 = 0.3e-9 from [0:inf);
    parameter real rout_l5 = 2e3 from (0:inf);
    parameter real cout_l5 = 4.4e-12 from (0:inf);
    parameter real idd_l5 = 5e-3 from [0:inf);
    parameter real idc_l5 = 4.85e-3 from [0:inf);
    parameter real vknee_l5 = 0.3;
    parameter real vwidth_l5 = 0.1 from (0:inf);

    // Holds the input's DC level, as the gate resistor does in the circuit. It is invisible at RF.
    parameter real rdc = 1e9 from (0:inf);

    real l1, l5, rin, cin, gm, isat, vn, rout, cout, idd, idc, vknee, vwidth, idle, knee, slope;

    analog begin
        // BAND SELECT
        l5 = V(third, vss) > 0.5 * V(vdd, vss);
        l1 = !l5 && V(band, vss) > 0.5 * V(vdd, vss);
        rin = l5 ? rin_l5 : l1 ? rin_l1 : rin_l2;
        cin = l5 ? cin_l5 : l1 ? cin_l1 : cin_l2;
        gm = l5 ? gm_l5 : l1 ? gm_l1 : gm_l2;
        isat = l5 ? isat_l5 : l1 ? isat_l1 : isat_l2;
        vn = l5 ? vn_l5 : l1 ? vn_l1 : vn_l2;
        rout = l5 ? rout_l5 : l1 ? rout_l1 : rout_l2;
        cout = l5 ? cout_l5 : l1 ? cout_l1 : cout_l2;
        idd = l5 ? idd_l5 : l1 ? idd_l1 : idd_l2;
        idc = l5 ? idc_l5 : l1 ? idc_l1 : idc_l2;
        vknee = l5 ? vknee_l5 : l1 ? vknee_l1 : vknee_l2;
        vwidth = l5 ? vwidth_l5 : l1 ? vwidth_l1 : vwidth_l2;

        // OUTPUT KNEE
        // The stage current falls off as OUT swings down into the cascode's knee. The factor is 1 at the idle
        // OUT voltage, the supply, and its slope there is taken back out of the output conductance, so the
        // small-signal gain is that of the fit.
        idle = tanh((V(vdd, vss) - vknee) / vwidth);
        knee = (1 + tanh((V(out, vss) - vknee) / vwidth)) / (1 + idle);
        slope = idc * (1 - idle * idle) / (vwidth * (1 + idle));

        // SERIES INPUT
        // With the board's Lg and Ls this is the series-resonant input. The series noise voltage vn
        // is written as its Norton current across rin.
        I(rfin, gate) <+ V(rfin, gate) / rin + white_noise(vn * vn / (rin * rin), "input");
        I(gate, src) <+ ddt(cin * V(gate, src));
        I(rfin, vss) <+ V(rfin, vss) / rdc;

        // TRANSCONDUCTOR
        // The stage's idle current flows in through OUT, from the board's tank inductor, as on the chip.
        I(out, vss) <+ (idc + isat * tanh(gm * V(gate, src) / isat)) * knee;

        // OUTPUT
        // With the board's tank inductor from VDD, rout and cout make the parallel RLC tank. They
        // return to VDD so that the tank carries no DC current.
        I(out, vdd) <+ V(out, vdd) * (1 / rout - slope) + ddt(cout * V(out, vdd));

        // SUPPLY
        I(vdd, vss) <+ idd - idc;
    end
endmodule
