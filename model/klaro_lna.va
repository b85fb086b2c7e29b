// Behavioural model of klaro-lna at its own pins, one parameter set for each band.

`include "constants.vams"
`include "disciplines.vams"

module klaro_lna_va(rfin, src, out, band, vdd, vss);
    inout rfin, src, out, band, vdd, vss;
    electrical rfin, src, out, band, vdd, vss, gate;

    // L2, BAND low
    parameter real rin_l2 = 40 from (0:inf);         // input real part less the bond wire's loss, ohm
    parameter real cin_l2 = 1.0e-12 from (0:inf);    // gate-to-source capacitance with Cext, F
    parameter real gm_l2 = 60e-3 from (0:inf);       // transconductance from the gate-to-source voltage, S
    parameter real isat_l2 = 5e-3 from (0:inf);      // tanh saturation current, A
    parameter real vn_l2 = 0.3e-9 from [0:inf);      // white noise in series with the input, V/sqrt(Hz)
    parameter real rout_l2 = 2e3 from (0:inf);       // output resistance of the chip at OUT, ohm
    parameter real cout_l2 = 4.0e-12 from (0:inf);   // tank bank and OUT capacitance, F
    parameter real idd_l2 = 5e-3 from [0:inf);       // supply current, A

    // L1, BAND high
    parameter real rin_l1 = 40 from (0:inf);
    parameter real cin_l1 = 0.7e-12 from (0:inf);
    parameter real gm_l1 = 40e-3 from (0:inf);
    parameter real isat_l1 = 3e-3 from (0:inf);
    parameter real vn_l1 = 0.3e-9 from [0:inf);
    parameter real rout_l1 = 2e3 from (0:inf);
    parameter real cout_l1 = 2.5e-12 from (0:inf);
    parameter real idd_l1 = 3e-3 from [0:inf);

    // Holds the input's DC level, as the gate resistor does in the circuit. It is invisible at RF.
    parameter real rdc = 1e9 from (0:inf);

    real l1, rin, cin, gm, isat, vn, rout, cout, idd;

    analog begin
        // BAND SELECT
        l1 = V(band, vss) > 0.5 * V(vdd, vss);
        rin = l1 ? rin_l1 : rin_l2;
        cin = l1 ? cin_l1 : cin_l2;
        gm = l1 ? gm_l1 : gm_l2;
        isat = l1 ? isat_l1 : isat_l2;
        vn = l1 ? vn_l1 : vn_l2;
        rout = l1 ? rout_l1 : rout_l2;
        cout = l1 ? cout_l1 : cout_l2;
        idd = l1 ? idd_l1 : idd_l2;

        // SERIES INPUT
        // With the board's Lg and Ls this is the series-resonant input. The series noise voltage vn
        // is written as its Norton current across rin.
        I(rfin, gate) <+ V(rfin, gate) / rin + white_noise(vn * vn / (rin * rin), "input");
        I(gate, src) <+ ddt(cin * V(gate, src));
        I(rfin, vss) <+ V(rfin, vss) / rdc;

        // TRANSCONDUCTOR
        I(out, vss) <+ isat * tanh(gm * V(gate, src) / isat);

        // OUTPUT
        // With the board's tank inductor from VDD, rout and cout make the parallel RLC tank. They
        // return to VDD so that the tank carries no DC current.
        I(out, vdd) <+ V(out, vdd) / rout + ddt(cout * V(out, vdd));

        // SUPPLY
        I(vdd, vss) <+ idd;
    end
endmodule
