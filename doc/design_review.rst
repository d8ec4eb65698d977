Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan and worked concrete cases through it by hand. A second
reading of the plan added one case on the extracted rows. The table keeps every
case, what changed, and the bench or run that now shows it. Nothing was eased to
close a case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Noise referred to the input frequency by frequency. Below the 0.5 MHz
       corner the converter RC resistor alone reads 430 nA, so the MB sweep
       would be flat.
     - critical
     - ``in_rms_na`` is the converter output noise from 1 kHz to 350 MHz divided
       by the transimpedance at 50 MHz. ``mb_sweep`` uses the same figure.
     - ``noise`` prints the referred density at 1 kHz, 10 kHz, 100 kHz, 1 MHz
       and 10 MHz beside the integral, at every corner.
   * - 2
     - X at ss, 1.71 V, -40 C reaches 1.60 V with the kit's thresholds and
       leaves MP 0.11 V, so there is no linear operating point.
     - critical
     - M1 and M2 in isolated p-wells with body at source, M2 and M3 at L of
       0.5 um or more, node table from simulation.
     - ``headroom`` row (least VDS - VDSAT at least 50 mV, photocurrent 0 to
       500 uA, every corner); operating points at tt in the README.
   * - 3
     - 500 uApp with RF = 1 kOhm clips the feedback amplifier at one corner, the
       loop opens and M1 leaves saturation.
     - high
     - RF about 0.5 kOhm, and the amplifier stays linear from 0 to 500 uA.
     - ``headroom`` sweeps 0 to 500 uA at every corner; ``eye`` at 500 uApp at
       every corner.
   * - 4
     - A 0.1 mA offset loop pair gives a loop gain below 1 back to the converter,
       so the residual offset reaches 28 to 39 mV at 3 sigma.
     - high
     - Integrator with gain and floating capacitors driving a larger correction
       pair, loop gain of 5 or more.
     - ``offset`` prints ``loop_gain`` beside ``vos_mv`` (project row
       ``offset_loop_gain``, at least 5, every corner); ``loops`` gives the
       loop's phase margin.
   * - 5
     - 10 uApp at ff_hot leaves 150 mVpp at the output, against 250 mVpp.
     - high
     - Limiting gain budgeted at 40 or more at ff_hot, three stages kept.
     - ``ac`` prints ``la_gain`` at every corner; ``eye`` at 10 uApp holds the
       swing row at ff_hot.
   * - 6
     - MS gives about 190 nA at ff, 1.89 V, 125 C, for about 290 nA in all.
     - medium
     - Noise budget redone at 125 C. The 400 nA row holds, the 300 nA stretch row
       is at risk.
     - ``noise`` at ff_hot prints the shares of MS, MP, RF and MB.
   * - 7
     - A grounded-capacitor integrator charges its common mode with the full
       time constant after a supply ramp, past the 50 us start-up limit.
     - medium
     - Floating differential capacitors in the integrator.
     - ``startup`` runs 300 us from a 10 us ramp and reports the settling.
   * - 8
     - The transimpedance, bandwidth and noise rows must hold with the RGC core
       extracted, but the chain benches include the schematic cells, so layout
       capacitance at the input, the gate of M1 and X would not show.
     - high
     - Once ``rgc_input`` and ``fb_amp`` are drawn, their ``layout`` and
       ``parasitics`` keys in ``signoff/oshtia.toml`` make every chain bench
       simulate the extracted netlists, and the three rows are judged on them.
       Until then the layout is on the pending list.
     - not built yet; listed in ``signoff/pending``
