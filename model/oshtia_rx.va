// oshtia_rx: small-signal, limiting and loss-of-signal model of one receiver channel, fitted by model/fit.tcl

`include "disciplines.vams"
`include "constants.vams"

module oshtia_rx(in, pdbias, outp, outn, los, iref, vdd, vss);
    inout in, pdbias, outp, outn, los, iref, vdd, vss;
    electrical in, pdbias, outp, outn, los, iref, vdd, vss;

    // Internal signals are volts against ground. The converter and the
    // limiting stages carry the differential signal only.
    electrical tpole, tdrive, tseries, tia;
    electrical ref, conv;
    electrical stage1, stage2;
    electrical correction;
    electrical envelope, lost;
    branch (tseries, tia) tcoil;

    // input
    parameter real rin = 14.0 from (0:inf);
    parameter real vin = 0.655;
    parameter real riref = 17.36e3 from (0:inf);

    // photodiode cathode filter, as drawn in cells/pd_filter.spice
    parameter real rpdbias = 500.0 from (0:inf);
    parameter real cpdbias = 100e-12 from (0:inf);

    // tia
    parameter real ztia = 583.5 from (0:inf);
    parameter real ftia = 447e6 from (0:inf);
    parameter real qtia = 1.087 from (0:inf);
    parameter real ftia_real = 527e6 from (0:inf);

    // converter
    parameter real gconv = 4.721 from (0:inf);
    parameter real fref = 484e3 from (0:inf);
    parameter real fconv = 1.552e9 from (0:inf);

    // limiting stages
    parameter real gla = 5.015 from (0:inf);
    parameter real swing = 0.978 from (0:inf);
    parameter real fla = 1.426e9 from (0:inf);

    // outputs
    parameter real rout = 795.0 from (0:inf);
    parameter real cout = 94.1e-15 from [0:inf);
    parameter real vocm = 1.318;

    // offset loop
    parameter real aos = 4.718 from (0:inf);
    parameter real fos = 100.4 from (0:inf);

    // loss of signal, envelope levels in volts of stage 1
    parameter real los_deassert = 32.50e-3 from (0:inf);
    parameter real los_assert = 23.97e-3 from (0:inf);
    parameter real los_attack = 43.93e-9 from (0:inf);
    parameter real los_decay = 0.9520e-6 from (0:inf);
    parameter real los_floor = 0.5223 from (0:inf);
    parameter real los_comparator = 10e-9 from (0:inf);
    parameter real los_rout = 1e3 from (0:inf);

    // Poles are written as a 1 kOhm resistor into a capacitor.
    localparam real rpole = 1e3;
    localparam real ctia = 1e-12;

    // Rounding width of the rectifier, and the loop gain of the
    // comparator's positive feedback at its hysteresis.
    localparam real rectifier_width = 1e-3;
    localparam real feedback = 50.0;

    real ltia, rtia, isignal, limited;
    real rectified, width, charge;
    real fold, centre, half, hysteresis, slope;

    analog begin
        // series RLC of the tia poles, ftia and qtia on a 1 pF capacitor
        ltia = 1.0 / (pow(`M_TWO_PI * ftia, 2) * ctia);
        rtia = sqrt(ltia / ctia) / qtia;

        // input
        isignal = (V(in, vss) - vin) / rin;
        I(in, vss) <+ isignal;
        I(iref, vss) <+ V(iref, vss) / riref;
        I(vdd, pdbias) <+ V(vdd, pdbias) / rpdbias;
        I(pdbias, vss) <+ cpdbias * ddt(V(pdbias, vss));

        // tia, a real pole and then the peaking pair
        I(tpole) <+ (V(tpole) + ztia * isignal) / rpole;
        I(tpole) <+ ddt(V(tpole)) / (`M_TWO_PI * ftia_real * rpole);
        V(tdrive) <+ V(tpole);
        I(tdrive, tseries) <+ V(tdrive, tseries) / rtia;
        V(tcoil) <+ ltia * ddt(I(tcoil));
        I(tia) <+ ctia * ddt(V(tia));

        // converter reference low-pass
        I(ref) <+ (V(ref) - V(tia)) / rpole;
        I(ref) <+ ddt(V(ref)) / (`M_TWO_PI * fref * rpole);

        // converter, offset correction at its loads
        I(conv) <+ (V(conv) - gconv * (V(ref) - V(tia)) + V(correction)) / rpole;
        I(conv) <+ ddt(V(conv)) / (`M_TWO_PI * fconv * rpole);

        // limiting stages 1 and 2
        I(stage1) <+ (V(stage1) - swing * tanh(gla * V(conv) / swing)) / rpole;
        I(stage1) <+ ddt(V(stage1)) / (`M_TWO_PI * fla * rpole);
        I(stage2) <+ (V(stage2) - swing * tanh(gla * V(stage1) / swing)) / rpole;
        I(stage2) <+ ddt(V(stage2)) / (`M_TWO_PI * fla * rpole);

        // The third stage has its pole at the pins: rout into cout and the load.
        limited = swing * tanh(gla * V(stage2) / swing);
        I(outp, vss) <+ (V(outp, vss) - vocm - limited / 2) / rout;
        I(outp, vss) <+ cout * ddt(V(outp, vss));
        I(outn, vss) <+ (V(outn, vss) - vocm + limited / 2) / rout;
        I(outn, vss) <+ cout * ddt(V(outn, vss));

        // offset loop, a lossy RC integrator of the output difference
        I(correction) <+ (V(correction) - aos * V(outp, outn)) / rpole;
        I(correction) <+ ddt(V(correction)) / (`M_TWO_PI * fos * rpole);

        // rectifier, a rounded |stage1|
        rectified = sqrt(V(stage1) * V(stage1) + rectifier_width * rectifier_width)
            - rectifier_width;

        // Envelope E, as the detector's filt: a follower charges it with a
        // current exponential in (rectified - E) / width, and R discharges it
        // towards -los_floor, so that it rests at 0 with no signal. filt
        // decays to vss from an idle level far above its signal, and
        // los_floor is that level in envelope volts. The width gives the
        // small-signal attack los_attack.
        width = los_floor * los_attack / max(los_decay - los_attack, 1e-3 * los_decay);
        charge = los_floor * limexp((rectified - V(envelope)) / width);
        I(envelope) <+ (V(envelope) + los_floor - charge) / rpole;
        I(envelope) <+ ddt(V(envelope)) * los_decay / rpole;

        // Comparator with hysteresis, lost = +1 while the signal is lost.
        // The state y = tanh(slope * (centre - envelope + hysteresis * y))
        // loses its upper branch at centre + half and its lower one at
        // centre - half, where half is hysteresis times the fold factor.
        fold = sqrt(1.0 - 1.0 / feedback);
        centre = (los_deassert + los_assert) / 2;
        half = max((los_deassert - los_assert) / 2, 1e-6);
        hysteresis = half / (fold - 0.5 * ln((1.0 + fold) / (1.0 - fold)) / feedback);
        slope = feedback / hysteresis;
        I(lost) <+ (V(lost) - tanh(slope * (centre - V(envelope) + hysteresis * V(lost)))) / rpole;
        I(lost) <+ ddt(V(lost)) * los_comparator / rpole;

        // los pin, pulled to vdd while lost and to vss otherwise
        I(vdd, los) <+ V(vdd, los) * (1 + V(lost)) / (2 * los_rout);
        I(los, vss) <+ V(los, vss) * (1 - V(lost)) / (2 * los_rout);
    end
endmodule
