Design review
=============

The architecture of hake-sense was reviewed before any circuit was drawn. Each finding below was
worked through as a concrete case, fixed in the architecture, and is covered by a bench or a run
of this project. Where that bench or run does not exist yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - TX driven through a minimum transmission gate: at VREF = 1.2 V only the PMOS conducts, so K
       ends its phase 2 to 5 % short through 2 kOhm and 11.6 pF. The reading falls 40 fF at tt and
       87 fF at ss_cold, and the search ends one code low at ss_cold.
     - high
     - TX is a PMOS switch to VREF and an NMOS switch to VDC, sized for about 1.5 kOhm at ss,
       1.62 V and -40 C. K must be within 0.4 mV of its level 10 ns before each phase ends.
     - convert bench (``tx_short1_mv``, ``tx_short2_mv`` at every corner); conversion and
       cal_residual rows.
   * - R2
     - Reset that clamps G to VTRIP leaves the amplifier open loop. The replica's few mV of
       offset rail O, CF2 leaves reset holding the rail and VOCM is pulled 0.3 V; the first cycle
       after each reset carries 38 to 106 fF of error.
     - high
     - Reset in unity gain: O tied to G, CF1 on VOCM, CF2 from O to VTRIP, and every plate at its
       phase-1 level during the reset cycle. No clamp on G. As built, CF1 is emptied instead and
       O leaves reset at the trip point, which is the comparator's reference (see the first note
       below).
     - cal bench (``o_reset_min_v``, ``o_reset_max_v`` and ``ones_trial1`` to ``ones_trial5``);
       charge and parasitic rows at every corner.
   * - R3
     - The search counted decisions 1 to 16 but fed back decisions 0 to 15, with decision 0 latched
       in the reset. The keep threshold moved to r = -31 fF.
     - medium
     - The decision latch is set to one during the reset (SETB), the 16 decisions after the reset
       are counted, a bit is kept on 8 or more, and BIT is read on the falling clock edge.
     - ``benches/blocks/ctrl_cosim.sp`` checks the counts of each trial against a reference at
       one electrode; the cal rows at every corner. The ctrl bench (rows logic_bench and
       logic_reset) runs the search at all 31 code boundaries, 1 fF either side of the
       threshold, with 0 and +/-23 mV of comparator offset, and sweeps r across the boundaries of
       codes 16 and 15 in 1 fF steps: the code flips between r = 0 and +1 fF. The planted fault
       ctrl_keep_strict moves the threshold to about +31 fF and logic_bench catches it. The
       model's record across the code 15 boundary (``make model_threshold``, doc/model_threshold.rst)
       runs the same sweep through the model.
   * - R4
     - Electrode charge through 2 kOhm into 1.65 pF plus 10 pF settles too slowly at ss_cold; the
       unsettled charge is lost to CF2 and does not cancel in the ratio (4 to 8 fF).
     - high
     - Budget of 1 fF unsettled charge at both phase ends at ss_cold, which needs an amplifier gm
       of about 1.3 mS with its input in weak inversion.
     - parasitic and convert rows at ss_cold; the parasitic_30p stretch row. The parasitic bench
       at 500 kHz (``--at tper=2u``, one run each, commit 572d029) reads 3.01 fF at tt and 2.05 fF
       at ss_cold with 10 pF, against 0.82 and 0.21 fF at 1 MHz, so at 10 pF the shift is not
       limited by settling. With 30 pF at tt it reads +1.00 fF against -44.2 fF at 1 MHz, so the
       stretch row's miss is the sense line's settling.
   * - R5
     - The readout Cb + CFB (2 ones / N - 1) has a one-sided quantization error of up to 5.2 fF
       at 96 cycles, leaving nothing for settling in the 10 fF budget.
     - high
     - Centred readout Cb + CFB (2 ones - N + 1) / N, error within CFB/N.
     - ``tests/test_measure.py`` (``test_reading_is_centred``); conversion row. The model's sweep
       of r from -125 to 225 fF in 1 fF steps at 96 and 128 cycles (``make model_reading``,
       doc/model_reading.rst).
   * - R6
     - A replica at the input device's current density adds 50 uA; the VOCM divider was not in
       the budget; the gain was planned at exactly 60 dB.
     - medium
     - Replica at 1:8, VOCM divider of 90 kOhm Thevenin or less in the budget, 64 dB gain budget
       at ss. As built there is no divider, and the gain is about 67 dB at every corner.
     - supply_current row; amp_gain_lv row with 40 samples at -40 and 85 C.
   * - R7
     - The channel bench with the five steps was estimated at 130 to 260 s a corner.
     - low
     - The five steps moved to the charge bench, faults aim at short benches, and each bench's
       time is measured.
     - Channel bench time at ss_cold on one thread, recorded in the README.
   * - R8
     - The swing budget counted only phase 2, but in phase 1 the reverse charge lands on CF2 and
       moves O as far.
     - low
     - Excursion budgeted over both phases, the window centred on O's resting level at ss and
       1.62 V (VTRIP as built).
     - amp_swing_lv row; channel bench prints ``o_peak_v`` (phase ends) and ``o_transient_v``.
   * - R9
     - The locked charge figure could be read as the search residual (about 50 fF).
     - low
     - The row reads ``charge.fit_error_ff``; the search residual prints as ``trim_residual_ff``.
     - charge bench prints both.
   * - R10
     - VREF applied while VDD ramps forward-biases the switch diffusions on VREF into their wells.
     - low
     - VREF and VDC never above VDD + 0.3 V; the benches ramp all three together.
     - cal bench prints ``vref_over_vdd_mv`` and ``vdc_over_vdd_mv``.

Second round: the integrator as built
-------------------------------------

The first circuits were reviewed again once every block existed, against their bench results.
These findings and their fixes follow the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At ss_cold the 96-cycle conversion read -12.0 fF and the parasitic shift -8.8 fF. The TX
       PMOS (8 um, in a well on VDD) passed VREF with its source 0.4 V below its body, so the
       drive plate ended phase 1 1.27 mV short, and a 2.85 pF electrode read -38 fF.
     - high
     - TX PMOS of 48 um in its own well on VREF, TX NMOS of 8 um, each behind an inverter from
       the phase generator. The plate now ends both phases within 0.09 mV at every tested point.
     - convert bench prints ``tx_short1_mv``, ``tx_short2_mv``, ``line1_ff`` and ``line2_ff``;
       the conversion row and the project's own conversion_range row at 0.35 and 2.85 pF at
       every corner.
   * - R12
     - A budget on the drive plate alone was about six times too loose, because the charge at G
       lags the plate by the sense pole.
     - medium
     - Budget on the charge still in flight on the sense line, 1 fF at 2.9 pF and ss_cold.
     - ``line1_ff`` and ``line2_ff`` in the convert bench. At 2.85 pF and ss_cold they read 1.11
       and 1.28 fF, over the budget, and are listed as open.
   * - R13
     - The set latch and DP1's reset term took INTRST straight from the controller, so their
       order against the 16th decision held only through the bench's 2 ns edge on INTRST, and
       the TX PMOS and NMOS could conduct together at reset entry.
     - medium
     - INTRST is resampled inside hake_phases on the falling clock edge, so R moves only in the
       gap before phase 2, and DP1's reset term waits for DP2 to fall.
     - reset timing bench (INTRST 0 to 5 ns after CLK in 0.1 ns steps, 0.1 ns edge, every
       corner), rows reset_order, reset_tx_overlap and reset_tx_dead, with the TX overlap read
       from the TX switches' currents; phase_order_reset and phase_tx_overlap on the phases
       bench.
   * - R14
     - The convert bench added its 100 fF one cycle into the conversion, so every reading was
       1.04 fF low.
     - low
     - The extra cells join in the middle of phase 2 of the conversion's reset cycle, triggered
       from the controller's own INTRST and cal_done, and the bench fails if the record shows
       them joining anywhere else.
     - convert bench prints ``join_after_reset_ns`` (750 ns at every tested point).
   * - R15
     - The bench's lines and cp are kit parts that follow the resistor and capacitor corners, so
       ss_cold runs about 1.35 times the specification's RC on the electrode.
     - medium
     - Kept: the ss_cold rows are judged on the harsher electrode, which is margin.
     - every ss_cold row; the README's results say so.
   * - R16
     - Under the VBNC fault one amplifier sample lost its operating point and ran into its time
       limit, so signoff counted no catch.
     - medium
     - Every operating point of the amplifier bench after the first starts from the circuit's own
       bias (the mirror's outputs and the replica's nodes, taken from the first solution), and
       the transient fallback is switched off, so a missed operating point stops the run at once.
     - amp_swing_lv under the planted VBNC fault: every sample finishes, and the 40 at 85 C miss
       the swing (0.18 V worst).
   * - R17
     - The block benches printed figures that no row judged, so CI did not run them.
     - low
     - The project's own rows: phase_gap21, phase_gap12, phase_order1, phase_order2 and
       phase_order_reset on the phases bench, reset_order and reset_tx_overlap on the reset
       timing bench, bias_headroom_below, bias_headroom_above, bias_input_drain, bias_source_drop and
       bias_settle on the bias bench, comparator_offset (20 mismatch samples), comparator_decisions
       and comparator_set on the comparator bench, ctrl_cosim_errors on the controller's
       co-simulation bench, array_msb and array_lsb on the array bench, phase_tx_overlap and
       phase_tx_dead on the phases bench.
     - ``signoff run signoff/hake.toml`` prints each of them.

Third round: the changed circuit
--------------------------------

The TX drive block, the array's rail resistors, the INTRST resampling, the drawn core and the
resized comparator were reviewed once more against the specification, the plan and the circuit
as built. The cases were worked by hand and two of them confirmed with single ``signoff sim``
runs of the cal bench at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The reset switch from O to G (8 minimum NMOS) has its source on G, so at ss_cold it has
       0.98 V of gate drive and works near threshold, 2.1 uA a finger. After a search trial that
       rails O high, CF1 holds about 5.2 pC, and in mismatch sample 1 it still held 0.40 V when R
       fell. At 2.35 pF the next trial, 50 fF below its threshold, then kept its bit and the search
       ended at code 24 with a residual of -50 fF.
     - high
     - Reset switch of 8 fingers of 1.26 um (about 20 uA each at that corner), drawn in the core.
       CF1 empties within 0.3 us of R's 1 us in every sample tried. Widening the L to G switch
       instead changed nothing.
     - the project's own rows cal_residual_overload (2.35 pF, every corner) and
       cal_residual_overload_mismatch (2.35 pF, 4 samples at ss_cold); the cal bench prints
       ``o_reset_offset_mv``, O against VTRIP 5 ns before R falls.
   * - R19
     - Every cal electrode (0.35, 1.55 and 2.85 pF) sits halfway between two codes, so a keep
       threshold anywhere from -50 to +50 fF gives the same code and a 50 fF residual. In R18's
       case at 1.55 pF two samples misread a trial by three ones and the rows still read 50 fF.
     - medium
     - A cal electrode at 2.35 pF, where a trial lands 50 fF from its threshold right after a
       saturated trial. The trial counts are printed (``ones_trial1`` to ``ones_trial5``) but not
       checked against the counts that each trial's residual predicts.
     - cal_residual_overload and cal_residual_overload_mismatch; the check of the trial counts is
       listed in ``signoff/pending``.
   * - R20
     - The 9 fF of search threshold that offsets may take is given whole to the comparator
       (comparator_offset, 23 mV), while the amplifier's offset against its VTRIP replica moves the
       same threshold by the same 0.39 fF per mV. At ss_cold that offset runs from -7.6 to +11.9 mV;
       with the comparator's worst of 11.3 mV the two worsts add to 9.1 fF.
     - low
     - None yet. The residual band keeps 25 fF beyond its nominal (0, 100] fF.
     - listed in ``signoff/pending``.

Found sound in this round: the TX plate ends every phase within 0.09 mV at every tested point; the
TX PMOS's drain junction never forward-biases; DP2 cannot glitch, since R moves only at the falling
clock edge; the array's rails settle in 34 ns at ss_cold against about 470 ns of phase, with no DC
path through their resistors; O's phase-start excursion is 0.26 V against 0.62 V of room at
ss_cold; the comparator decides in 2.8 to 5.7 ns against 13.8 ns from the strobe to DP1 at
ff_hot, and its kick on O moves no integrator charge because O, L and F2 are isolated in the gap;
the metal3 shields all reach VSS.

Design failures met on the way
------------------------------

Each note gives what went wrong in simulation, why, and what was changed. Its figures come from
single ``signoff sim`` runs of the bench it names, made while the fix was worked out; the README's
results come from the clean-clone CI run.

Output-side feedback switch dead at ss, 1.62 V, -40 C
   CF1 was switched to O through a transmission gate, as planned. At that corner both devices of
   a gate sit below threshold between 0.7 and 1.0 V (four minimum gates in parallel measured
   760 kOhm at 0.8 V), so in phase 2 the loop closed through a resistor of megohms and the phase
   margin fell to 40 degrees with a 0.6 MHz crossover. CF1 now stays on O and its other plate is
   switched to G, where every switch of the integrator sits (0.52 to 0.64 V). The reset empties
   CF1 in unity gain, O leaves reset at the amplifier's trip point, and the comparator compares O
   with VTRIP instead of VOCM, so the VOCM divider was removed and the amplifier's output window
   is centred on VTRIP. This changes the reviewed integrator, and the change has not had a review by
   people outside the design (listed as open).

Summing-node switches too weak at the cold slow corner
   Even at G an NMOS has only about 0.2 V of overdrive at ss, 1.62 V, -40 C. With minimum
   switches the unity-gain reset left O at 1.2 V after a search step had railed it, and the
   plate of CF1 trailed G by 8 mV through phase 2. The switches in the feedback paths were made 8
   to 12 minimum devices wide, and O then left every nominal reset within 1 mV of the trip point
   at that corner. That was not enough over mismatch (R18 and the note on the reset switch below).

Array plates short at ss, 1.62 V, -40 C
   To slow the array's edges toward the drive line's, every bit was given one switch pair. The
   16-unit plate then reached only 95.5 % of its swing by the end of phase 2 at the cold slow
   corner, and the search kept code 16 for a 1.55 pF electrode (residual -50 fF). The switch pairs
   are binary again (1, 1, 2, 4 and 8 in parallel), and the search returns code 15 there.

Phase generator dominating the run time
   The first phase generator had 180 devices with long-channel dead-time inverters. With it in
   place a 101 us search took 4.9 minutes, five times as long as with the generator replaced by
   ideal logic in a trial run. The generator was redrawn with 104 devices and plain gates, and
   the integrator's own switches now open two gates before the plate drives, which the charge
   injection needs anyway. The same search takes under 2.5 minutes.

Charge injection order at the phase ends
   A plate driver that opens before the integrator's switch at the end of a phase leaves its
   injected charge on the wrong capacitor, an offset of up to 6 fF for the full array. The
   integrator's switches (I1, V2) now follow the phases by two gates and the plate drives (DP1,
   DP2) by six, so every plate is released after the summing node is isolated. The phase bench
   prints both margins (``order1_ns``, ``order2_ns``, 0.10 to 0.41 ns over the corners).

Large output steps at each phase start
   The array switches settle in a few ns while the electrode's drive line takes about 35 ns, so
   at each phase start G first sees the array's charge alone and O moves by up to 0.6 V before
   the electrode catches up. The loop recovers within 200 ns at tt and the settled excursion is
   0.11 V, but the transient is printed as ``o_transient_v`` and is a candidate for the next
   revision.

Search that never started in co-simulation
   The controller's input bridges had a band between their low and high thresholds, which Icarus
   sees as 0 to x to 1, two edges for each clock edge. The five settling cycles then passed in
   three and the search never began. The bridges use a single threshold at VDD/2.

Comparator offset from kickback
   With VOCM's 50 fF against 2 pF on O, the StrongARM's kickback gave about -34 mV of offset.
   Each input now has a 108 kOhm and 200 fF filter, so the kick lands on equal capacitors.

Stability bench operating point
   An unbounded DC servo let the operating point of the integrate phase settle on a false solution
   with G at -1 V. The servo now stays within 0.25 V of 0.6 V, and its loop is open at every
   test frequency.

No round() in ngspice expressions
   ``round()`` is not an ngspice function, so the electrode multipliers failed to parse. The
   benches use ``floor(x + 0.5)``.

Amplifier window too high for a trip-point centre
   Once O rested at VTRIP, the gain fell 6 dB below its peak at 0.36 V (ss, -40 C) and 0.45 V
   (ss, 85 C), too close to VTRIP. Lowering VBNC and enlarging the NMOS cascode left the edge near
   0.31 V, because the gain kept rising toward the top of the window. M3 and M4 were shortened so
   that the PMOS half of the output resistance matches the NMOS half; the edge now lies 0.28 to
   0.43 V below VTRIP at ss and 0.26 V at ff, 85 C, at the cost of about 9 dB of gain.

Bias mirror mismatch after shortening
   With the reference PMOS at L = 0.5 its gate area dropped to 1.25 um2, the mirror mismatch reached
   about 10 uA and one mismatch sample's swing fell to 0.16 V. The mirror devices keep the original
   gate area, and the cascodes use L = 0.25, where the model bins behave.

Comparator offset from unequal latch loads
   The set-reset gates loaded the two StrongARM outputs differently, for over 1 mV of offset.
   Both outputs now drive identical inverters.

Non-overlap gap short at the fast corner
   The first delay resistor gave an 11 ns gap at ff_hot. It was lengthened to 140 um of poly, which
   the present generator keeps: 14 to 26 ns over the corners.

Controller bench blind to a threshold error
   The controller's co-simulation bench first used a 2.237 pF electrode, whose trial counts do not
   change if the keep threshold moves from 8 to 9. It now uses 1.321 pF, where one trial counts
   exactly 8 ones.

Reset order set by INTRST's edge
   The set latch took INTRST through a two-inverter buffer while phase 2 was still closing, and
   DP1's reset term bypassed the non-overlap logic. With a 0.1 ns INTRST edge within about 0.1 ns
   of the rising clock edge, the last decision before the reset was forced to one, the first one
   after it was a real decision, and the TX PMOS came on while DP2 still held the NMOS. The reset
   timing bench counted 1 failing case of 51 at tt and ff_hot and 2 at ss_cold on that generator.
   INTRST is now resampled by a master latch open in phase 1 and a slave open while CLK is low,
   and DP1's reset term waits for DP2 to fall. The sweep reads 0 at every corner. The integrator
   reset now runs from the falling edge of the INTRST cycle to the falling edge of the next one.

V2 late at the end of the reset
   With R driving V2 through a NOR and an inverter, V2 fell only 0.05 ns before DP1 at ff_hot as
   the reset ended, and a minimum R driver dipped from 1.62 to 1.47 V at ss_cold when phase 2
   opened the set latch onto it. V2 is now one NAND of PHI2B and the slave node, and R is driven
   at twice minimum: the reset exit margin is 0.19 to 0.39 ns and the dip stops at 1.53 V.

Drive plate short at the cold slow corner
   The 8 um TX PMOS sat in a well on VDD, 0.4 V above its source on VREF, and left the drive plate
   1.27 mV short at the end of phase 1 at ss_cold (2.99 mV at 2.85 pF, where the conversion read
   -38 fF). With 48 um in a well on VDD or on VREF the 2.85 pF reading was -6.8 fF, and 96 um
   changed nothing further, so the PMOS is 48 um in its own well on VREF. At 1.55 pF and ss_cold
   the conversion now reads -1.56 fF.

Looser time-step tolerance
   To shorten the channel benches a charge tolerance of 3e-14 (three times the default) was tried
   with the KLU solver. It halved the run time and moved the charge step by 0.2 to 0.3 fF, but in
   the parasitic bench at tt the comparator's output latch flipped within one 1.4 ns time step
   with both of its inputs idle, a solution the circuit cannot reach, and the reading moved by
   30 fF. A tolerance of 1e-13 moved the charge step by 0.7 fF and 1e-12 broke it, as did device
   bypass. The benches are back on the default tolerance and solver.

MIM cells and Magic's design rules
   The CFB cells were first drawn at a 7.1 um pitch with separate bottom plates, which broke the
   1.34 um clearance from a MIM to foreign metal3, and the G via stack under the CFB row broke it
   too. The row then moved onto one metal3 plate (since redrawn, see the note on the wiring across
   CFB), CF1's and CF2's bottom plates are joined over CF2's height, and G runs over the input
   row's gate track.

Switch fingers and clock coupling
   The unused lower gate contacts of the single-finger switches were under the minimum metal1
   area, and the first repair put gate metal beside the drops to G (0.85 to 1.15 fF of clock
   coupling each). The switches now have upper gate contacts only, for 0.57 to 0.73 fF.

Dummies in LVS
   netgen 1.5 keeps devices whose terminals all sit on one net and reported failed pin matching.
   make drops such devices from the layout's netlist before the match, as signoff's own LVS does.

Amplifier bench lost an operating point under the VBNC fault
   The servo held OUT with a tanh that is flat beyond 0.1 mV of its target, and every operating
   point started from nothing. Plain Newton failed on all of them and gmin stepping found them,
   until one faulted sample (ss, 85 C) defeated gmin and source stepping too. ngspice fell back to
   a transient operating point, which ran into the 3-minute limit, so the fault counted as not
   caught. The servo's slope is now 100, every later operating point starts from the bias
   mirror's and the replica's own solution, and the transient fallback is off. Every run, with
   and without the fault, finishes in 3 to 8 s, and the unfaulted figures moved by under 0.001 dB
   and 0.1 mV.

Comparator benched at the wrong common mode
   The comparator bench compared around VDD/2, while the channel compares O with VTRIP (0.52 to
   0.64 V). There the input pair carries a few microamperes, and a decision at 0.16 mV takes 14.6
   to 18 ns from strobe to Q (up to 20.4 ns over mismatch), against 0.8 to 2.3 ns at VDD/2. At
   ff_hot that is later than DP1, which follows the strobe by 13.9 ns. The bench now takes VTRIP
   from the replica. Every decision in these runs was still right, and the latch was then resized
   (next note).

Comparator resized for VTRIP's common mode
   At VTRIP the input pair runs in weak inversion, so its width sets the decision time. An 18/0.35
   NMOS pair in four fingers, with 10/0.35 dummies whose source and drain sit on the buffered
   clock, decides 0.16 mV in 3.9 ns at tt, 5.7 ns at ss_cold and 2.8 ns at ff_hot. The dummies lift
   both gates by about 24 mV as the strobe rises and cancel most of the kick of the falling drains,
   which leaves 0.4 to 0.7 mV on O and 0.8 to 1.6 mV on VTRIP. Two versions failed on the way. A
   PMOS pair resolved within one time step of the reset timing bench at ff_hot and got decisions
   30 mV from the trip point wrong. With the drains and the outputs precharged together, an output
   left high shared its charge with an empty drain at the end of a strobe and pulsed the
   set-reset latch, so the drains now precharge straight from STROBE and the outputs from the
   clock buffer. The wider pair's offset is 4.5 mV sigma at tt, 11.3 mV worst over 20 samples
   against the 23 mV budget. The rows comparator_delay (at most 6.9 ns, half of the 13.8 ns from
   the strobe to DP1 at ff_hot) and comparator_delay_mismatch (20 samples at ss_cold) hold it. In
   single channel runs with it, the 96-cycle conversion read -1.56 fF at tt and +3.65 fF at
   2.85 pF and ss_cold, the 128-cycle code -1.17 fF at ff_hot, and the search at ff_hot left
   50 fF.

Comparator offset larger than its estimate
   The schematic's estimate was about 1.5 mV of offset sigma. Twenty samples at each corner give
   2.7 to 3.0 mV, worst -6.6 mV, well inside the 23 mV that the search budget allows (1 mV of
   offset moves a 16-decision search step by 0.39 fF).

Extraction counted the MIM's own plates
   Magic's technology file for the kit orders the MIM's plane above every metal, so it does not
   see the top plate between metal3 and metal4, and it extracted the metal4 over metal3 inside
   each MIM as wiring capacitance on top of the device: 215 fF on CF1, 89 fF on CF2 and 18.3 fF on
   CFB (4 to 7 %). One 50 fF cell alone read 2.47 fF of it. ``make layout`` now extracts with a
   copy of that file in which the MIM's plane lies between metal3 and metal4
   (layout/shield_mim.py), which brings the cell to 0.55 fF, and signoff/hake.toml lists the
   result as the integrator's own extracted netlist (1149 fF of wiring against 1442 fF in Magic's
   own, which signoff's pex check accepts). The charge step at tt still read 47.0 fF for 50 fF
   after this, because of the wiring across CFB (next note).

Wiring capacitance across CFB
   The reading is the electrode in units of CFB, so capacitance between G and FBP beyond the five
   cells is a gain error. The first row put all seven cells on one metal3 plate at a 6.9 um
   pitch, each bottom-plate stub 0.6 um from the next cell's top plate, with a metal4 riser from
   every stub to an FBP bus and a metal4 G bus under the row. That gave 8.54 fF across CFB
   (3.4 %), and the conversion at the cal point plus 100 fF read one count low (-6.77 fF at tt,
   -11.98 fF at 2.85 pF and ss_cold). The cells now alternate in orientation, so stubs face
   stubs on a shared plate and top plates face top plates across a 1.6 um gap with no metal3 in
   it. The pairs are bridged at the top of each gap, one metal2 line joins them to the plate
   driver, G drops to the gate track in the middle of each gap, and a metal3 strip on VSS lies
   between the plates and the gate track. The extraction now gives 3.52 fF (1.4 %), of which 2.77
   fF is inside the kit's five cells, and G's total falls from 130.1 to 129.0 fF. Two details of
   the redraw: Magic's 0.4 um halo on metal3 wider than 3 um needs the bridges 1.2 um long, and
   the left dummy, which now faces a top plate, has its own plate on VSS.

TX overlap watched on the generator's old outputs
   The phases and reset timing benches counted TX overlap on DP1B and DP2, which drove the TX
   switches before the TX drive was resized, and still loaded them with the old switch gates.
   The TX drive is now its own subcircuit, hake_txdrive, which both benches drive into the
   channel benches' drive line and a 2.9 pF electrode. Overlap is read from the two switches'
   channel currents and the dead time from their gates.

Reset timing bench stepped over the TX edges
   Under the bench's 10 ns step limit ngspice took one 7 ns step across a whole TXP edge at
   ss_cold, and the dead time read 18.4 to 24 ns from cycle to cycle where the phases bench reads
   24.5 ns. Breakpoints every 1 ns over the 35 ns after each clock edge give 24.1 ns at every
   edge, for about 2.8 minutes of processor time a corner instead of 75 s.

Array bench windows across the plate releases
   The array bench's windows started after DP1 had released the plates and ended after DP2B had,
   so both releases' injection was counted and the 16-unit bit read 4.4 to 9.6 fF above 16 units.
   The channel opens its integrator switches before each release, so the injection cancels over
   the cycle. The windows now run from just before one release to just before the next, and the
   bits are read against a 16-unit reference of the same cell, because the capacitor corners move
   the cell by about 15 % each way.

Fingers slowed the channel benches
   Magic writes every finger as a transistor, 438 of them in the integrator against 14 in the
   schematic. layout/merge_parallel.py joins fingers with the same nets, model, W and L into one
   instance with m and with their summed junctions, which is exact in ngspice, and drops the
   dummies whose terminals are all on one net.

Comparator slower than the gap at two crossings
   The phase generator's non-overlap gap follows the resistors and capacitors, and the
   StrongARM's decision time at VTRIP's common mode follows the transistors. At ss, -40 C with the
   passives low, and at ff, 1.98 V, -40 C, a 0.16 mV decision (16 to 21 ns and 13 to 16 ns over
   mismatch) outlasted the 15.2 ns and 12.3 ns left in the gap after the strobe. Every decision in
   those runs was right. The resized comparator (above) decides there in 5.58 and 3.00 ns, and in
   6.18 and 3.33 ns over 20 mismatch samples (doc/crossings.rst, commit adfbcb3).

Reset level read half a cycle early
   The cal bench read O 5 ns before INTRST fell and found it 0.14 to 0.17 V above the trip point
   at ss_cold (1.27 V in one mismatch sample). Since INTRST is resampled on the falling clock edge
   (R13), the reset switch stays on for another half cycle after INTRST falls, so that reading was
   taken with O still on its way. The bench now reads O 5 ns before R falls: 0.6423 V, 0.09 mV
   from VTRIP, at ss_cold and 1.55 pF (o_reset_offset_mv).

Parasitic shift grows at a slower clock
   At 500 kHz the 10 pF parasitic shift is larger than at 1 MHz (3.01 against 0.82 fF at tt,
   2.05 against 0.21 fF at ss_cold), which settling cannot explain. A term that grows with the
   length of a phase, such as leakage on a held node, would fit, but it has not been traced. Both
   figures are inside the 8 fF limit. The reading counts the cycle in which the cp switch opens
   among the cycles with cp, which adds 1 to 3 fF at 1 MHz (run of 93887f2); that share has
   not been separated out at 500 kHz.

Spurious integrator reset under the trapezoidal rule
   In one fixed-code run of the model's channel deck with the trapezoidal rule and 10 ns / 50 ns
   steps, the single time step that spanned the rise of phase 1 left the INTRST resampler's slave
   latch and the set latch near their switching points, and R then stayed high through one phase 1
   with INTRST low. Nothing in the circuit drives them there: flipping R takes about 300 uA
   against the inverter that holds it (8.6 fF at tt), while the coupling from O, G and I1 gives
   under 1 uA. The same run with gear, with a 20 ns step limit or with trtol=1 had no extra reset,
   and about 50 trapezoidal channel runs of the present circuit (codes, cp and clock offsets at tt,
   and one each at ss_cold and ff_hot) showed none. The model's decks integrate with gear. The
   channel benches still use the trapezoidal rule. In the clean-clone CI run of 93887f2 the
   parasitic bench at tt showed it once: R high through the phase 1 of the cycle from 119.0 us
   with INTRST low, that cycle's step 9 % high, and parasitic_shift -6.27 fF. The same deck, run
   by hand in the compatibility mode that signoff selects, read 1.08 fF with gear and had no
   extra reset. This stays open until the channel benches move to gear. The
   resampler's master node has no defined level before the first phase 1, so R is high through
   the first phase 1 after power-up, before any reset is asked for.

Model bench after the comparator resize
   The model's fixed-code channel decks integrated with gear at the default reltol of 1e-3. With
   the wider comparator pair, whenever O ended phase 2 within about 1 mV of VTRIP (every few cycles
   at the bench's inputs, which are whole 50 fF cells), the long steps held the latch on its
   balance point through phase 1, and Q moved only when STROBE fell, after the feedback plate had
   taken it and before BIT was read. The zero-input run then read 23 fF of switch charge, the first
   step segment read 25 fF low, and model_agreement read 48.5 fF. At reltol 1e-4 (and 1e-5, with
   gear or the trapezoidal rule) the same inputs are decided in about 4 ns, and DP1 rises at 18.3
   ns. The model's decks now run at reltol 1e-4, and each run is refused when Q moves between DP1
   and the end of phase 2 or BIT disagrees with it. The charge bench, checked the same way, has no
   moved decision in the cycles that it reads.

Model reading short by CFB's wiring
   The model takes CFB from the extracted netlist: five cells and 3.5 fF of wiring to G make
   253.5 fF, so a residual read in units of 250 fF comes out 1.39 % low. Over r from -125 to
   225 fF this gives up to 5.85 fF of error at 96 cycles, beyond the 2.6 fF of quantization
   (doc/model_reading.rst). The conversion rows, at 10 fF, are met. It is listed as open.

Noise above its estimate
   The plan estimated about 0.6 fF rms of noise a cycle. The model's .noise runs give 1.57 fF at
   tt, led by the amplifier's NMOS cascode, its input device and its PMOS source (flicker noise
   reaching 1 MHz), then the 2 kOhm sense line and the bias mirror. After 256 cycles it is
   0.095 fF, against the 1 fF of the stretch row.

Reset switch starved at the cold slow corner in mismatch
   With its source on G, a minimum finger of the reset switch passes about 2.1 uA with 0.9 V
   across it at ss, 1.62 V, -40 C, and the kit's model gives a 0.42 um device about four times the
   threshold spread of a 1.26 um one. The whole of CF1's charge flows round the loop through it
   and the L to G switch, while G stays within 13 mV of VTRIP and the L to G switch drops under
   50 mV, so the reset switch alone sets the time. After a trial that railed O, mismatch sample 1
   held 0.40 V on CF1 when R fell, and the search at 2.35 pF ended one code high (-50 fF); three
   times the L to G switch changed nothing. The reset switch is now 8 fingers of 1.26 um, and CF1
   empties within 0.3 us in every sample tried (cal at ss_cold: 2.35 pF with 2 samples and 1.55
   pF with 8, every residual 50 fF). The charge thrown onto G at reset exit rises from 1.5 to
   4.9 fC, about 1 mV on O, and the 96-cycle conversion at tt reads the same code and count as
   before. While the reset empties CF1 from a rail, CF2, parked on VTRIP, pulls VTRIP down to
   0.17 to 0.25 V for about 0.3 us at ss_cold; it recovers before R falls in every run, and no row
   checks it. doc/crossings.rst holds the cal runs from before the change; the cal bench at the
   five crossings rerun on the widened switch (single runs on the circuits of commit 63842ad)
   ends at code 15 with 50 fF in 90.5 us at each of them.

Control vector named like a node
   In the comparator bench a control vector called ``level`` took the waveform of the node of the
   same name after each transient, and the offset bisection read nonsense. Control vectors must
   not share a name with a node.

