Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan and worked concrete cases through it on paper, from the
kit's device figures, with nothing simulated. A second reading of the plan added one
case on the extracted rows. After the first chain met every row, the plan for the
corners, the layout and the model was read again by one reviewer with the specification
and the project as it stood (cases 9 to 13), and the crossing runs and the noise ranking
of the first chain gave cases 14 to 16. The table keeps every case, what changed, and
the bench or run that now shows it. Nothing was eased to close a case.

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
       500 uA, every corner); operating points at tt in the design guide.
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
     - Built. The CI run named in the README judges the three rows on the
       extracted core at every corner (worst 66.6 dBOhm, 369 MHz, 387 nA).
   * - 9
     - Once the core is drawn, the chain benches simulate flat extracted
       netlists with renumbered devices, so the noise shares and the headroom
       device list name devices that no longer exist, and the ngspice error
       voids the noise and headroom rows at every corner.
     - critical
     - Benches find the devices that they need by the nets on their terminals
       and type (``tools/terminals.tcl``), with drain and source either way
       round and every finger, and stop with the device's signature when one is
       missing. The design guide lists the internal nets that the layout must label.
     - ``tests/terminals.test``, ``tests/noise.test`` and
       ``tests/headroom.test``; ``noise``, ``headroom`` and ``mb_sweep`` on the
       extracted core at every corner in the CI run named in the README.
       ``mb_sweep`` needed two fixes there (``doc/design_notes.md``, RGC core
       layout).
   * - 10
     - The pfet follower M4 has its body at its source, but an n-well that
       touches the deep n-well is tied to it, so M4 inside the deep n-well fails
       LVS, and moving its body to VDD lowers n3 where M3 and M3K are short of
       headroom.
     - high
     - M4 gets an n-well of its own outside the deep n-well, inside the rings.
       The frozen device list in the design guide gives every body connection.
     - LVS of ``fb_amp`` passes in ``signoff/rgc_core.toml`` with M4's n-well at
       ``out``; ``headroom`` on the extracted core, 67 mV at worst.
   * - 11
     - A circuit fault that must move a model figure is caught by no model row,
       because the fit reads the faulty block and ``model_bandwidth`` stays met.
     - high
     - The model gets an absolute figure with a project row of its own, and the
       fault names that row.
     - not built yet; the fault's entry in ``signoff run``. Listed in
       ``signoff/pending``.
   * - 12
     - Crossings, noise margin, the booster decision and the drawing of about
       40 devices in one step: the layout cannot start before the sizes stop
       moving.
     - high
     - Three steps: crossings, noise and the booster on the schematic with the
       sizes frozen (design guide, Devices of the RGC core); then the drawing and
       extraction; then the model.
     - each step's own runs; this step's are ``make crossings``
       (``doc/crossings.md``) and the CI run named in the README.
   * - 13
     - An analog configuration for the drawn core with no locked limits file of
       its name cannot pass the lock check.
     - none
     - Wrong: signoff passes the lock check of such a configuration and notes
       that its limits are its own, as tried on a scratch configuration.
     - ``signoff run signoff/rgc_core.toml`` passes its lock check with that
       note.
   * - 14
     - Crossings on the schematic: at sf, 1.8 V, 27 C, M3K has -7 mV and M3
       13 mV of VDS - VDSAT at 500 uA; at ff, 1.71 V, 125 C with high R and C,
       MS has 21 mV; at ss, 1.89 V, -40 C, M3K has 42 mV and the TIA loop 49
       degrees with 1.4 dB of peaking.
     - high
     - MP sources less excess current over MS, M4 is 1000 um, M3K runs at
       0.8 uA/um, MS and its masters are twice as wide, and the TIA
       compensation is 1.35 pF (``doc/design_notes.md``, crossings and the noise
       margin). The least margin at any crossing is now 59 mV and the least TIA
       margin 50 degrees.
     - ``make crossings`` (``doc/crossings.md``, outside CI); in CI the rows
       ``headroom_supply`` and ``tia_loop_margin_supply`` at 1.71 and 1.89 V at
       every corner. The process and passive crossings are not in CI, which
       ``signoff/pending`` says.
   * - 15
     - Noise at 392 nA at ff_hot and 397 nA at ss, 1.71 V, 125 C with low R and
       C, 2 % under the limit before any layout capacitance.
     - high
     - RF of 600 Ohm, a smaller MP excess, a wider converter pair and the
       stronger TIA compensation. The worst figure is 361 nA on the schematic.
       The 450 MHz stretch bandwidth is now missed at ss_hot and at three
       crossings.
     - ``noise`` prints the ten largest devices beside ``in_rms_na``; rows
       ``noise`` and ``noise_supply`` (1.71 and 1.89 V) at every corner in CI;
       ``make crossings``.
   * - 16
     - The input impedance is 14 Ohm at 1 MHz but 75 Ohm at 50 MHz and 106 Ohm
       at 350 MHz, because the booster acts only below about 40 MHz, and the MB
       width sweep is flat within 0.5 %, so it shows no minimum.
     - medium
     - None to the circuit. The RGC noise equation written with this booster's
       bandwidth, and trials with a smaller booster capacitor, show that a faster
       booster fails the noise row and costs loop margin, while the TIA sets the
       bandwidth. The sweep is widened to 1.8 to 1280 um, where it shows a
       shallow minimum at 20 to 28 um and MS leaves saturation at the wide end.
     - ``ac`` prints ``rin_1m_ohm``, ``rin_50m_ohm`` and ``rin_350m_ohm``;
       ``mb_sweep`` row at every corner; ``doc/design_notes.md``, MB width and
       the booster bandwidth.

Review of the plan for the later work
-------------------------------------

With the first channel signed off, the plan for the output driver, the loss-of-signal
(LOS) detector, the second channel and the stretch rows was read by one fresh reviewer
with the specification and the project as it stood. The cases were worked on paper from
the kit's device figures, and nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 17
     - LOS during the chain's eye runs. The operating point carries no AC, so a
       1 us filter starts at its no-signal level and ``los`` starts asserted;
       10 uApp would cross the deassert level after 0.16 us at ss_cold, 0.37 us
       at tt and 1.7 us at ff_hot, and squelch the pads through the measured
       period (254 to 508 ns) at ss_hot and ff_hot. A noiseless dark run reads a
       static pad whether or not the squelch works.
     - critical
     - The detector attacks fast and decays slowly: weak-inversion followers
       charge the 1 us RC as soon as the signal rises, so no bench presets the
       filter. The eye benches save ``los`` and fail on any assertion in the
       measured bits. No-light LOS runs with seeded noise. The squelch row runs
       with ``sq`` forced high, in the driver's step.
     - ``eye`` at every corner in CI (``tools/eye.tcl``, ``tests/eye.test``);
       ``make los-noise`` at tt and ff_hot
       (``doc/los_noise.md``, schematic), where ``los`` stays asserted with no
       crossing; the ``driver_squelch`` row (``sq`` held high at 500 uApp,
       8.1 to 9.4 mVppd at the five corners) and the ``chan`` bench's eye at
       the pads at tt, which fails on any assertion, in the CI run named in
       the README.
   * - 18
     - The driver's 400 mVppd from 8 mA is the ideal figure. At ff_cold the
       back-termination is about 41 Ohm and the swing about 367 mVppd, and
       8.8 mA would put the channel at 28.9 mW against the 28 mW limit.
     - high
     - Swing row at 300 mVppd or more at every corner, tail near 7 mA, the
       driver's bias branch in the budget, and the whole channel's power as a
       row of its own.
     - ``driver_swing`` at the five corners (326 mVppd at worst, ff_cold,
       from a 6.9 mA tail) and ``chan_power`` at tt (24.9 and 25.9 mW), in the
       CI run named in the README.
   * - 19
     - The last stage's output common mode is about 1.14 V at ss_hot, so a pair
       that loads it with at most 200 fF leaves its tail about 0.28 V, less than
       a degenerated sink needs. A driver beside the board's 200 fF also moves
       the last stage's pole from about 500 to 300 MHz and fails the model's
       bandwidth row.
     - high
     - The tail is a long-channel sink mirrored from ``nbias`` with no
       degeneration, and the driver replaces the 200 fF in ``oshtia_chan`` at
       200 fF or less, so the rows into 200 fF on ``oshtia_rx`` stand for it.
     - ``driver_cin`` at the five corners (190 fF at worst, ff_cold) in the
       CI run named in the README. The sink's headroom is printed by the
       ``driver`` bench: 11 mV at ss_hot balanced, and -78 mV for about 170 ps
       at each crossing during the data, with every driver row still met
       (``doc/design_notes.md``, CML driver).
   * - 20
     - An adaptive input bias that adds the mean photocurrent to MS leaves M1 at
       about -90 uA on every one at 500 uApp, so the TIA loop opens while the DC
       headroom sweep still passes. Kept at 125 uA, M1 needs a base of 375 uA,
       and with MS and MP noiseless the rest still gives 283 nA at ff_hot.
     - high
     - MS follows the peak photocurrent (fast attack, slow decay), the stretch
       step adds a 500 uApp eye and a dark-to-500 uApp step, and the 300 nA row
       needs a second measure beside the bias. The step gets its own review.
     - the stretch step, not started; the stretch rows are printed in every CI
       run and gate nothing.
   * - 21
     - Bench time. A 1 us LOS filter needs ramps of tens of microseconds, about
       3 hours a corner on a block bench of 120 devices and 10 hours for 30
       mismatch samples. One dual-channel eye is about twice a chain eye, and CI
       was already 36 minutes from a fresh clone.
     - high
     - LOS thresholds found quasi-statically (the filter node held at the
       comparator's trips, the trips from DC sweeps both ways), mismatch on
       those, the noise margin from ``.noise``, the LOS times from the model.
       The transistor step, the seeded-noise run and the dual-channel eyes are
       make targets with recorded results. The eye transient was made faster
       first.
     - ``eye`` at a 50 ps step ceiling with KLU (``doc/design_notes.md``, Eye
       transient time); the ``los`` bench at five corners and 30 samples in CI;
       ``make los-times`` (model), ``make los-step`` and
       ``make los-noise`` (schematic), recorded in ``doc/``; CI wall time in the README.

Review of the supply pins and decoupling
----------------------------------------

Before the decoupling cell was built, the changed plan (bond wires in every bench, the
supply sensitivity, one damped 200 pF decoupling cell a channel) was read with the
specification alone by one fresh reviewer, who worked the cases on paper for about ten
minutes and simulated nothing. The table keeps every case, what changed and what now
shows it. Nothing was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 22
     - A MOS capacitor with drain, source and body tied is a plain capacitor to
       the kit's quasi-static model, so the planned 3 Ohm of channel resistance
       would not be in any bench, and 200 pF behind 2 nH would ring with a Q near 8.
       On silicon that channel resistance also spreads by three times.
     - critical
     - The damping is 28 res_high_po strips in parallel (4.6 Ohm at tt) in series
       with 200 pF of gate oxide in 4 um fingers (``cells/decap.spice``). A
       bench of the cell alone that fits its R and C was not built.
     - ``pair_coupling`` at the five corners in CI; a 9.6 pF bank of the kit's
       nfet showed 0.05 Ohm at 300 MHz (``doc/design_notes.md``, Supply and
       ground pins).
   * - 23
     - The wrapped-phase margin rule could pass an unstable loop: a crossing at
       -200 degrees, or a gain above 0 dB while the phase passes -180 degrees
       between a rising and a falling crossing that are both far from it.
     - critical
     - ``benches/margin.ctl`` judges every falling crossing, prints -180 wherever
       the phase passes -180 degrees modulo 360 with the gain at 0 dB or more, and
       where the sweep ends above 0 dB.
     - ``tests/margin.test`` (cases 1.2 and 1.4 are those two cases and fail as
       they must); ``loops`` at the five corners in CI.
   * - 24
     - The pair's coupling judged at 350 MHz alone and at the TIA output,
       single-ended, misses the resonance that the decoupling puts in the band and
       what the limiting stages see.
     - high
     - The pair row takes the converters' differential outputs at their worst
       from 1 to 500 MHz. The dual channel's AC crosstalk is printed over 1 to
       350 MHz, and its victim eye runs with the other channel at 500 uApp.
     - ``pair_coupling`` and ``dual_ac`` at the five corners in CI;
       ``make dual-eye`` (``doc/dual_eye.md``).
   * - 25
     - The decoupling's resistance sized for one channel at tt leaves the loop
       underdamped where two channels share the pins, at ff_cold.
     - high
     - 4.6 Ohm at tt (3.9 at ff_cold, 5.3 at ss_hot), about Q 0.7 alone and 0.9
       for two channels.
     - ``pair_coupling`` and ``dual_ac`` at ff_cold in CI.
   * - 26
     - Block benches with the wires but no decoupling see a supply that no chip
       has, and neither the pads' capacitance nor the wires' mutual inductance is
       modelled.
     - high
     - The decoupling cell is in ``benches/supply.inc``, so every bench that has
       the wires has one channel's decoupling. Pad capacitance, mutual inductance
       and a spread of the wires' inductance are not modelled, and the documents
       say so.
     - every bench in CI.
   * - 27
     - The supply sensitivity is ambiguous: driven at the die it shorts the
       decoupling, and divided by the transimpedance at 50 MHz it understates
       the figure near 350 MHz at slow corners.
     - medium
     - The source is the board's supply behind its wire, the figure is per volt
       between the chip's ``vdd`` and ``vss``, and it is divided by the
       transimpedance at 50 MHz as the task of the second channel defines it.
     - ``ac`` at the five corners in CI (printed, not a row).
   * - 28
     - 200 pF behind 2 nH rings on a fast supply step, and the bias turning on
       dips the rail.
     - medium
     - None yet: the ramp bench ramps in 10 us, and a fast step was not run.
     - ``startup`` at the five corners in CI (10 us ramp only).
   * - 29
     - The single channel's resonance (near 250 MHz) sits at the data's Nyquist
       frequency, so supply ripple could show up as jitter at 10 uApp.
     - medium
     - The channel's eye at its pads runs with the wires, the decoupling, the
       driver and LOS.
     - ``chan`` at tt in CI; ``make chan-eye`` at tt and ff_hot.

Review of the plan beyond the specification
-------------------------------------------

With the specification built, the plan for supply rejection, the receiver's blocks
drawn and the driver with margin was read with the specification, the earlier cases and
the circuits as they stood by one fresh reviewer, who worked the cases from the
netlists' sizes and the kit's figures and simulated nothing. The figures that the plan
starts from came from runs of the landed decks. Cases 30 to 32 are built; 33 and 34
belong to the drawing of the receiver's blocks, which has not started.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 30
     - The compensation capacitor ``xcc`` (about 1.45 pF) sits between n3
       (through RZ) and ``vdd``, so it injects jwCc times the supply into n3:
       about 0.16 uA/mV at 50 MHz and 0.47 at 150 MHz once M3P's term is gone.
     - critical
     - ``xcc`` is a MIM capacitor of 29 um (1.68 pF) from RZ to ``vss``, with
       RZ at 200 Ohm, re-tuned for the TIA margin at ss, 1.89 V, -40 C and the
       bandwidth at ss_hot.
     - ``ac`` (``supply_sensitivity``, bandwidth) and ``loops`` at the five
       corners and both supply ends in CI; ``make crossings``.
   * - 31
     - The photodiode's 1 pF returns to the board's ground while the chip's
       ``vss`` moves on its bond wire, so the input takes about 0.45 uA/mV at
       250 MHz; no on-chip measure reaches it.
     - critical
     - A chip pin ``pdbias`` for the cathode, fed from ``vdd`` through 500 Ohm
       and held to ``vss`` by 100 pF (``cells/pd_filter.spice``), so the
       photodiode loads the input with 0.99 pF. Every bench, the cells above
       the blocks and the model take the port.
     - ``ac`` at the five corners in CI (supply figure and bandwidth with the
       filtered return); ``pair_coupling`` and ``dual_ac`` with each channel's
       own filter.
   * - 32
     - The plan's first ways in each break something or miss the band: a pull-up
       that is not class-AB costs about 1.9 mA, a local RC supply needs 1.4 nF,
       a filter on the booster's RB buys nothing, and a split of the reference
       alone leaves about 0.55 uA/mV at 1 MHz because M3P's term rises through
       the RB-CAC high-pass.
     - high
     - Class AB kept. RB of M3P is 110 kOhm (was 55 kOhm; 550 kOhm, as the
       plan had it, broke the start-up row). The converter's reference follows
       the supply at 4/7 through a split capacitor whose ``vdd`` part sits
       behind a two-pole ladder, because a flat split left 0.7 to 1.0 uA/mV at
       350 MHz (``doc/design_notes.md``, Supply rejection).
     - ``ac`` at the five corners, ``startup`` at the five corners and the
       ``ripple`` rows at tt in CI; ``make ripple``; ``make crossings``.
   * - 33
     - Drawn blocks multiply the eye netlist: the decoupling's 625 fingers
       extract one device each, and with the receiver's blocks the eye deck
       grows from about 770 to about 1,700 instances, about twice the CPU of
       every chain transient.
     - high
     - The decoupling is to be drawn as few long fingers, one eye run timed as
       each block lands, and the run time by bench written in the README. The
       MB sweep is cheaper first: a coarse pass and the grid around its least,
       11 runs where it had 17.
     - the README's run time by bench from the last CI run; the drawing of the
       receiver's blocks and of the decoupling, not started.
   * - 34
     - The rows first proposed for drawn blocks are set against the wrong
       figures: a converter gain of at least 4 fails at ff_hot for a known
       reason, and a stage gain of at least 3 passes three stages that leave
       about 190 mVpp at 10 uApp.
     - medium
     - Floors from the budget: each stage at least 3.4 at 50 MHz, the
       converter at least 3, with the schematic's figure printed beside the
       extracted one.
     - the drawn blocks' configuration, not started.

Review of the supply-rejection change
-------------------------------------

Before the change was committed, the changed plan (the compensation capacitor on
``vss``, RB of M3P larger, the ``pdbias`` pin and its filter, the split reference with
its ladder, the new rows) was given with the specification alone to one fresh reviewer,
who worked the cases with the kit's models and small calculations of its own for about
forty minutes. The plan then had a 1 kOhm and 66 pF filter and a ladder of n+ diffusion.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 35
     - The cancellation is not checked at the crossings, and the ladder does not
       track the TIA there: at slow devices with low R and C the ladder is fast
       while the TIA is slow, which could add about 0.16 uA/mV near 350 MHz.
       The TIA margin with Cc and RZ at their low corners is not run either.
     - high
     - The crossings run the ``ac`` and ``loops`` benches, which print the
       supply figure and the margins there. A ladder that tracks the TIA better
       was not found within the kit's four devices of the design (n+ diffusion,
       a pfet in triode and a high-pass were tried, ``doc/design_notes.md``).
     - ``make crossings`` (``doc/crossings.md``); misses there stand in
       ``signoff/pending``.
   * - 36
     - The diffusion resistors are not among the specification's devices, and
       the kit's model of them has no contact resistance (about 6 Ohm an end at
       10 um), so the 50 Ohm part would really be about 63 Ohm.
     - medium
     - The ladder is res_high_po: 101 Ohm and two 101 Ohm in parallel, whose
       heads the kit's model holds.
     - ``ac`` at the five corners in CI.
   * - 37
     - The supply step that showed the fault is not benched, and below 1 MHz the
       RB-CAC high-pass and the reference's RC leave a band-pass residual (about
       0.1 uA/mV near 170 kHz), so a 50 mV step could cost bits at 10 uApp.
     - medium
     - ``make ripple`` records steps of 10 and 50 mV (1 ns edge) at the five
       corners at 10 uApp, and ``ac`` prints the figure at 100 kHz. RB cannot
       grow further without breaking the start-up row.
     - ``make ripple`` (``doc/supply_step.md``); ``ac`` in CI
       (``supply_100k_ua_per_mv``, printed).
   * - 38
     - 1 kOhm in the photodiode's return leaves 0.3 to 0.45 V of reverse bias at
       500 uA, ss_cold and high R, and a bench with a fixed 1 pF cannot see it.
     - medium
     - 500 Ohm and 100 pF: the drop is halved, and the filter's own supply path
       stays about 0.02 uA/mV. The ``headroom`` bench prints the least
       ``pdbias - in`` over 0 to 500 uA.
     - ``headroom`` at the five corners in CI (``pd_bias_mv``, printed).
   * - 39
     - The ripple rows stop at 100 MHz, where the on-chip ripple peaks at 150 to
       250 MHz and the cancellation's residual near 350 MHz.
     - low
     - ``make ripple`` adds 250 MHz at the five corners. The rows in CI stay at
       1, 10 and 100 MHz.
     - ``make ripple`` (``doc/ripple.md``).
