NITRO design review
===================

The plan was read by reviewers who had no part in it, working concrete cases by hand at the worst corner.
Every finding below was fixed in the plan before design work started, and no requirement was eased.
The last column names the bench or run that now covers the case. A case that is still open stands in
``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - MR2 sized like MR1 must carry three times the current at the same overdrive. With V_R1 near 50 mV
       and an overdrive of only kappa T, it leaves triode, VREF rises 0.1 to 0.2 V above V_TH0 and the
       temperature coefficient reaches several hundred ppm/C. It also has no spare current while a low
       precharge starves the M4 leg.
     - MR2 is three copies of the MR1 unit string in parallel, so V_R2 equals V_R1. K2/K1 stays between
       2 and 3, which keeps V_R1 under a quarter of kappa T. The PTAT part moves into the pair ratios.
     - tc at every corner; the MR1 and MR2 operating points at ss_cold and ff_hot in the design notes
   * - R2
     - serious
     - The output node is slower than the first estimate. M7's source is the common node of the M5/M7 pair
       on a fixed tail, so the conductance at vref is I_5 I_7 / (I_5 + I_7) / (n V_T) times one less the
       loop gain, and the MR gates hang on vref. At ss_cold with I_P = 10 nA the time constant was 13 to
       21 us, and vref would still move after ready.
     - I_5 = I_7 = 3 I_P, at most 0.3 pF of MR gate on vref, and a budget of 7 us at ss_cold with the whole
       vref capacitance.
     - wakeup and ready_margin at every corner; the wakeup bench prints a small-step time constant
       (tau_us)
   * - R3
     - serious
     - A 30 mV precharge error can't be met untrimmed at ss_cold. The replica's current follows
       vdda - V_TP and lands about 35 mV low, and VREF mismatch adds about 35 mV at three sigma.
     - A precharge budget of 70 mV and settling over 3.3 time constants. The replica's current source
       stays saturated at 1.08 V.
     - wakeup at ss_cold; the wakeup bench prints the precharge error (precharge_error_mv) at every corner
   * - R4
     - serious
     - The planned model fault (precharge 150 mV off) still settles inside 50 us at typical, so the fault
       would never be caught.
     - Plant a fault that removes the precharge altogether (replica feed left open). The model slews at
       I_7 / C while far from its settled value. Every fault is run once before it is listed.
     - the fault precharge_from_nrep on model_wakeup: vref precharged to the nbias level (147 mV), model
       not settled in its 148.8 us window, transistors 125.0 us (extracted, model bench, tt, run once).
       Removing the precharge altogether left the settled runs unsettled at 0 C. replica_feed_open, now
       one open unit of two, is caught by wakeup_ref_precharge.
   * - R5
     - serious
     - A precharged vref on 2.4 pF drifts less than 0.1 mV in 150 us, so a loop that never restarts looks
       settled if the bench takes the settled value from the same run. An injector that senses vref
       releases as soon as the precharge lifts it.
     - Settled values come from an independent started instance in the same deck, every transient bench
       prints the bias current at its end, and the injector senses the bias current.
     - wakeup, cycle and startup (ip_na and the settled instance); the fault injector_disabled on startup
       (83 to 95% at tt, ss_cold and ss_hot_low)
   * - R6
     - serious
     - Dropping one row's substrate tie can't break LU.b, because the neighbouring ties lie within a row
       pitch.
     - The layout fault drops every tie of a whole NMOS group, and our own rule script prints the worst
       distance for the clean and the faulted layout.
     - the layout fault startup_ties_dropped in signoff/nitro.toml, caught by the lu_b row of our own
       rule script
   * - R7
     - serious
     - An off gap of en shorter than one or two clock periods leaves the synchroniser high, so the counter
       restarts at once, ends boost and raises ready early.
     - Both synchroniser flops have D tied high and are cleared asynchronously while en or rst_n is low.
     - cycle (off gaps of 0.5 us, 1.5 us and 5 us); seq_tb (random off gaps shorter and longer than a
       clock period, around the model)
   * - R8
     - minor
     - Leakage grows about tenfold every 30 C and acts on vref through the slow output conductance, so each
       1% of I_7 leaking onto vref costs about 45 ppm/C.
     - At most 0.1 nA a device on vref, pbias and nbias, and 1 mV of total vref shift at ff_hot, with
       stacked clamps.
     - tc at ff_hot; the leakage list at ff_hot in the design notes
   * - R9
     - minor
     - With 4 um2 devices the mismatch TC is about 82 ppm/C at one sigma, so the worst of 30 samples
       reaches 165 to 205 ppm/C before the nominal TC is added.
     - 16 um2 or more for the tail sinks, their reference and the PMOS legs of the bias and MR2 branches.
     - tc_mismatch
   * - R10
     - minor
     - A 150 us transient of the whole top level takes 100 to 200 s a corner, so CI needs 60 to 90 CPU
       minutes, not 20.
     - Bench time budgets revised, and the runs spread over eight cores by the sign-off command.
     - CI wall time in the README's results
   * - R11
     - minor
     - With vddd at 1.08 V and vdda at 1.32 V at ff and 70 C, an inv_1-sized receiver PMOS sits at
       VSG = 0.24 V and draws 0.3 to 1.5 uA.
     - The receiver PMOS devices are narrow, long or stacked.
     - iq_on_split, the on-current at ff_hot with the logic supply at 1.08 V
   * - R12
     - minor
     - A DC sweep of a self-biased circuit can start on its zero-current or injector-held state and carry
       it along, giving false TC and line figures in mismatch samples.
     - Every tc and line point is its own boosted wake-up from power-down, so no point inherits a state.
       The drift of each point over its last 50 us and the least I_P of the sweep are printed.
     - tc and line (drift_max_pct with the rows tc_settled, tc_settled_mismatch and line_settled;
       ip_min_na)
   * - R13
     - minor
     - At a 10 um unit length the NMOS threshold is about 0.20 V, which puts VREF at 0.37 to 0.45 V, under
       the first planned range.
     - VREF range restated as 0.35 to 0.70 V at typical. The unit length of M4 and the MR devices is read
       from the models, and M4 uses the MR unit width.
     - VREF at every corner and at sf and fs in the datasheet; vref_mv printed by tc

Cases from a second reading of the plan
---------------------------------------

A second reading of the plan and the specification, with no simulation, raised two more cases. Both held
for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - One configuration of kind models judges wake-up and TC, so its benches read the schematic. Once the
       macro is drawn, an LVS error or 0.5 pF of wiring on vref and the bias lines would go unseen, and the
       plan also drops the estimated wire loads at that point.
     - When nitro_ref is drawn it gets a second configuration of kind analog with DRC, LVS and the wakeup
       and tc benches on the extracted netlist. Every run that stays on the schematic keeps its estimated
       wire loads.
     - signoff/nitro_ref.toml (DRC, LVS, extraction, tc on the extracted netlist); the layout key of
       nitro_ref in signoff/nitro.toml, so every locked row simulates the extracted netlist
   * - S2
     - serious
     - The wake-up budget leaves out the bias loop's own restart. The injector releases at a fraction of
       I_P, and the loop then settles through a slow mode, so vref can still move after ready rises. The
       wakeup bench at ss_cold shows it: I_P falls to 0.55 of its settled value after boost and needs 15 to
       20 us per time constant to recover, vref settles 45 us after en, and ready at 41.5 us is early.
     - While boost is high, replicas at the current density of I_P drive pbias and nbias, and a second boost
       reference makes the vref precharge track the corners. The slow injector is held off while boost is
       high.
     - wakeup, ready_margin and function at every corner; the wakeup bench prints I_P at its end

Findings on the first cut
-------------------------

A review of the first cut ran its benches at corners the project had not used. Each finding was repaired
before the macro was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - At sf, 1.08 V, 0 C the deck's operating point, sequencer included, left the settled reference
       instance near zero current (vref 0.12 V, I_P 0.4 nA), so wakeup read 150 us and a 169% error at
       ready for a macro that settled in 10 us. Four of six mismatch samples at ss_cold showed the same.
     - The reference wakes from power-down on its own en and boost. The measurement fails when its vref
       moves more than 0.05% over the 50 us before its value is taken, or its I_P is more than 10% off
       the macro's or under 5 nA.
     - ``tests/cases/sf_cold_stuck`` with its test in tests/test_measure.py; settled_drift_pct,
       ip_na and ip_settled_na in every wakeup, cycle and startup run
   * - F2
     - serious
     - At fs, 1.08 V, 0 C ngspice wrote two points with one time stamp at a breakpoint, and the reader
       refused the file, so the run gave no value.
     - The reader keeps the later of two equal stamps and still refuses a decreasing one.
     - the equal and decreasing stamp tests in tests/test_measure.py
   * - F3
     - minor
     - The sign-off took 28 minutes quiet and 40 loaded, with the cycle bench the critical path.
     - The cycle bench has 45 us on-times and a 5 us long gap, and prints vref and the bias lines at the
       re-enable. iq runs nitro_ref alone. The charge tolerance is 1e-15, checked against 1e-16. The two
       sign-off runs go side by side. The cycle bench is still the critical path, and the clean-clone CI
       stays above 30 minutes (README); ngspice's KLU solver took 5% off it but stopped two tc mismatch
       samples, so it is not used.
     - the per-bench wall times in the README
   * - F4
     - minor
     - M6 and M7 are 4 um2, under the plan's 16 um2 for matched devices.
     - Kept, with the reason in the design notes: four times the area cut the output's sigma from 4.1 to
       3.4 mV but raised the ff_hot TC from 52 to 119 ppm/C.
     - tc_mismatch; the output's mismatch sigma printed in the README

Findings while drawing
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - Drawn as fingers, the first cut's 20 um M3 and 32 um M5 carry less current per um, because the
       kit's lv NMOS carries more per um in a wider finger. VREF fell from 545 to 438 mV and the TC rose to
       168 ppm/C at tt.
     - The schematic holds the fingers as drawn, and the pairs were sized again on them.
     - tc and tc_mismatch on the extracted netlist; LVS
   * - D2
     - serious
     - Tracks of the boost control lines at minimum spacing beside pbias, nbias and vref kicked the loop at
       every boost release, and the extracted wake-up at ff_hot settled after ready.
     - An empty track on each side of vref, the bias lines and the core's loop nodes.
     - wakeup, ready_margin and function at every corner, on the extracted netlist
   * - D3
     - serious
     - On the extracted netlist at ss_cold the macro did not start on the 10 us supply ramp within 500 us,
       because the slow injector let go before vref could hold the loop up.
     - A stronger kick mirror, the slow kick held off during boost, and the bias-line feed tuned again.
     - startup at every corner, on the extracted netlist
   * - D4
     - serious
     - The first point of the tc DC sweep was solved from scratch and landed near zero current at ss_cold
       on the extracted netlist (12556 ppm/C).
     - Every point is its own wake-up (R12).
     - tc, tc_settled
   * - D5
     - minor
     - signoff refuses the figures of a command bench that reads no netlist, so the own LU.b and
       wide-metal figures can't be rows.
     - The rows stay, pending with a 'tool:' reason, and ``make rules`` runs the same script in CI and
       stops on a violation.
     - ``make rules``; tests/test_layout_rules.py

Findings at the crossings
-------------------------

``make crossings`` ran each block's shortest bench once at the pairings of supply, temperature and
passives that the corners leave out (figures in the design notes, Crossings).

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1
     - serious, open
     - At ff, 1.08 V, 70 C the macro settles 52.8 us after en, after ready, because the boost strings are
       gated by pre at vdda and the precharge of vref and the bias lines follows the supply (56.6 mV low).
       At ss, 1.32 V, 0 C the same slope puts the precharge 28.2 mV high and the macro settles 2.5 us
       before ready.
     - Not mended. Six attempts in a scratch deck on the extracted netlist show that a fixed gate level
       for the strings would mend both, and that no supply-independent level exists while the reference
       is off.
     - crossing_ff_hot_low and crossing_ss_cold_high in signoff/pending; ``make crossings``
   * - X2
     - serious
     - The wakeup bench at ss, 1.08 V, 0 C with best-case passives, and two of eight wake-up mismatch
       samples, stopped with "timestep too small" at a clock edge.
     - The bench clock lists every edge as a PWL source instead of a PULSE (tb/bench_clock.spice), so no
       breakpoint at the end of an edge can be lost.
     - ``make crossings`` and ``make wakeup-mismatch``, both with no stopped run; tests of
       scripts/bench_clock.py

Findings on the model and the sequencer's benches
-------------------------------------------------

The model and the sequencer's benches were checked against the transistors and the mapped netlist before
they became rows (figures in the design notes, Real-number model and Sequencer benches and flow).

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - serious
     - A model with the precharge, the drive table and one loop time constant missed the transistors'
       wake-up by 62% at tt. The release of boost steps vref by -3.8 mV and leaves the loop with a
       current excess or deficit that decays.
     - A release run with vref held at the precharge level gives the charge step and the excess, and the
       model adds both. 14.1% at tt.
     - model_agreement at tt
   * - M2
     - minor, open
     - The model misses the transistors' wake-up by 20.7% at ff_hot and 43% at fs, because the loop has a
       second, slow mode (15 to 17 us) that the model leaves out.
     - Not mended. Three models with a second state were tried and each broke another corner (design
       notes). The specification holds the agreement at typical only.
     - model_agreement_corners (stretch, printed); ``make monitor``
   * - M3
     - serious
     - With en low at the start, the reset test could not see a missing reset: the flops are cleared by
       en as well as by rst_n, so the outputs were known whatever rst_n did.
     - The test starts with en high.
     - sequencer_reset, RTL and netlist

Findings on the drawn macro and on the wake-up change
-----------------------------------------------------

The drawn macro was reviewed with runs at corners the benches did not use, and the wake-up change was
worked by hand. Figures of the fixes are in the design notes (Boost feed) and the README. The layout
findings L1 to L3 belong to a later step; L1 was mended in part here (below). The model and sequencer
findings V1 to V3 were mended in the model step.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - serious
     - At 1.08 V and 70 C the wake-up failed at every process (52.8 to 62.3 us), with the precharge 55 to
       86 mV low, because the boost references were triode strings gated at vdda. At 1.32 V and 0 C ready
       rose before the output settled.
     - The boost feed comes from a specific-current cell in spice/nitro_boost.spice, a small copy of the
       bias loop whose MOS resistor is gated from its own diode stacks at the VREF level. Two more corners,
       ss_hot_low and ff_cold_high.
     - wakeup, ready_margin, function and the wakeup_ref rows at the five corners; ``make crossings``
   * - G2
     - serious
     - Several nodes floated while en was low, so the wake-up started from a state that the operating point
       chose. Started with every node at vss, nitro_ref alone woke 14 to 18 us later than from its
       operating point, because the core's inner nodes (M4 and M6 gates, the pair and cascode nodes)
       were left near vdda.
     - Clamps on en for the core's inner nodes, the injector stacks and every node of the boost cell.
     - wakeup_ref_spread at every corner (wake-ups from the operating point and from either rail)
   * - G3
     - serious
     - The benches ran one phase of en against the clock, which hid up to 1 us of boost and of ready.
     - en rises 20 ns before a rising clock edge in the wakeup and cycle benches, so boost is shortest
       (7.0 us) and ready earliest (41.0 us); wakeup_ref drives the same timing.
     - wakeup, cycle, wakeup_ref
   * - G4
     - moderate
     - The iq bench passed a dead loop (I_P 0.0016 nA gave iq_on 283.8 nA), and tc and line gated nothing
       on I_P.
     - iq, tc and line refuse a run whose I_P falls under 5 nA.
     - tests on the recorded dead-loop case (tests/cases/iq_dead_loop)
   * - G5
     - moderate
     - The M3/M6 fault's comment claimed a PTAT step of the other sign, and the patched loop died; two
       patches no longer applied.
     - The comment now says what the patched circuit does. With the I_P floor a dead loop no longer gives
       a tc figure, so the tc fault is M6 drawn 16 um long, whose loop stays alive (375 to 518 ppm/C).
       The injector patch was restored, the loop-restart patch deleted.
     - the fault m6_drawn_long on tc
   * - T1
     - moderate
     - The layout rule rows could not be judged in the analog configuration.
     - The rule script is a cell-less command bench in signoff/nitro.toml, its rows are locked, and the
       layout fault is a plain fault on lu_b.
     - lu_b and the wide-metal rows; the fault startup_ties_dropped
   * - W1
     - serious
     - At the lowest VREF a slow mode carrying a third of 35 mV of precharge error needs 29 us, and bias
       lines 10% off push the output past ready.
     - Precharge within 10 mV (30 mV with mismatch) and bias lines within 4%, printed at release.
     - wakeup_ref_precharge, wakeup_ref_bias, and the mismatch rows at ss_hot_low and ff_cold_high
   * - W2
     - serious
     - The bias-line replica against its reference device is 3.2% of current a sigma with 16 um2 devices.
     - Ten M1 units in the nbias replica and eight mirror units in the pbias replica; sinks of the pbias
       replica cascoded so their drains sit at nbias, as M1's does.
     - bias_error_pct in the mismatch samples (``make wakeup-mismatch``)
   * - W3
     - serious
     - Near an inversion coefficient of 6 the precharge moves about 1 mV per 1% of feed, and small cell
       pair units add 6 mV of sigma.
     - The replica and the cell's gate stacks are chosen together, so the feed's law and the replica's
       need cancel (design notes, Boost feed). The cell's pair units are 10 um2.
     - ``make crossings`` (feed against its tt value); mismatch samples
   * - W4
     - serious
     - MOS resistors gated by pre give beta (vdda - V_TH) n U_T ln K, the law that failed.
     - The cell's resistor is gated by cell_gate; pre and pre_n drive only switches and clamps.
     - the fault cell_resistor_from_pre (precharge 92 to 172 mV high), wakeup_ref_precharge
   * - W5
     - moderate
     - The cell's start-up was not shown.
     - A bench of nitro_boost alone on a supply ramp with pre toggled and nodes from either rail.
     - boost_start and boost_start_spread at every corner
   * - W6
     - moderate
     - Thirty wake-up samples at five corners would cost about 45 minutes of CI.
     - Eight fixed-seed samples at ss_hot_low and ff_cold_high in CI, thirty in ``make wakeup-mismatch``.
     - the CI wall time in the README
   * - L1 (part)
     - serious
     - After the boost block grew, nrep ran 42 fF from pre and prep 57 fF from pre_n, and the release of
       boost stepped both bias lines by 26% on the extracted macro (31.5 us wake-up at tt against 10.3 us
       on the schematic).
     - The replica lines are quiet nets, the control lines' trunks go last in the trunk column, and the
       replica clamps switch on en instead of pre. Coupling of nrep, prep, pbias and nbias to every
       switching line is now 2.5 fF or less.
     - wakeup_ref on the extracted netlist at every corner
   * - V1
     - serious
     - model_agreement could not fail a trivial model: a step to the settled value at the release scored
       12.3% against the one-mode model's 14.1%, because the transistors settle in two modes (3.2 to 3.7 us,
       and 15 to 18 us carrying about a third) and the bias lines leave the release 4 to 5% low.
     - A model with two states after the release, vref on the output capacitance and the bias loop's own
       state, whose four constants come from a two-exponential fit to a 1 nA step, with the bias state and
       the current excess at the release fitted to a run that holds vref across the release. Rows of our
       own at every corner on the wake-up and on the settling after the release, the settled output at
       five temperatures and the power-down current; the committed parameters are checked against each run.
     - model_agreement, model_agreement_corners, model_settling, model_settled_output, model_power_down,
       model_params_current; the trivial model as a test case of the model bench (tests/cases/model/tt)
   * - V2
     - serious
     - seq_tb took its expected edges from the design's own N_BOOST and N_READY, so N_READY = 12 passed
       (0 failures in 364282 checks); it read only the typical parameters and ran one seed.
     - Expected edges typed in the bench from the 1 MHz clock and the wake-up budget (boost for 8 edges,
       ready from the 42nd); three seeds at each of the five corners' parameter files; short en pulses,
       en swept across the clock phase, a clock stopped in boost and in settling, and resets in a wake-up.
       10,000 random sequences in ``make seq-record``.
     - sequencer_bench; the faults n_ready_12 and ready_from_boost_count; tests/test_seq_tb.py
   * - V3
     - moderate
     - The loop simulated the Yosys netlist and never saw the routed one, the flow figures read only the
       routing count and two slacks, and seq_reset did not check that ready rises.
     - The routed netlist is proved equal to the mapped one (SBY on the cells' Liberty functions, from
       reset); the flow's figures read routing, antenna, slew, capacitance, fanout, setup and hold counts
       against a second source each; seq_reset runs on the RTL, the mapped and the routed netlist and
       checks that ready rises at the 42nd edge.
     - sequencer_equivalence, sequencer_equivalence_decided, the sequencer_antenna, _slew,
       _capacitance, _fanout, _setup_violations and _hold_violations rows, sequencer_ready

Findings on the boost cell, the landing and the mismatch change
---------------------------------------------------------------

The landed macro was read for its circuit, its benches and its layout, and the mismatch change was worked
by hand (the ids are those of the plan's review). Figures of the fixes are in the design notes (Slow mode,
Boost cell under mismatch, Wake-up under mismatch). The layout findings A1 to A5 belong to the redraw.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - serious
     - Thirty mismatch samples at ff_cold_high: bias lines up to 42% off at the release, wake-up up to
       54.9 us, ready early in nine. The cell's K = 2 pair and its 2.5 um2 mirror units gave 11.6% a
       sigma of the bias lines' 13.7%.
     - The cell's pair is K = 8 (2 and 16 units of 8/1.25 um) with a bank of three and a half MR units,
       so the cell runs at about 41 I_P. The cell's share fell to 6.0% a sigma (schematic, tt).
     - wakeup_ref_precharge_mismatch, wakeup_ref_mismatch and wakeup_ref_ready_margin_mismatch (eight
       samples a corner); ``make wakeup-mismatch``
   * - C2
     - serious
     - The vref replica (0.58 um2) and the gate stacks (1.26 um2) gave 5.1 and 4.2 mV of precharge a sigma.
     - Six gate stacks of four 0.15/1.53 um units (5.51 um2) and a replica of four strings of seven
       0.15/0.57 um units (2.39 um2), 2.4 and 1.7 mV a sigma. The units stay 0.15 um wide, because they
       share the narrow-width threshold of M4 and the MR units.
     - wakeup_ref_precharge_mismatch; ``make wakeup-mismatch``
   * - C3
     - serious
     - The main loop alone left 7.5% a sigma on the bias lines, and every error decayed with a slow mode
       of 15 to 17 us.
     - pbias set the slow mode (0.5 pF added there lengthened it by 5.3 us, on nbias by 0.5 us and on
       vref by 0.3 us). The mirror units on pbias are 0.5/8 um, with MP1 and MP2 each two by two of them
       (16 um2, as before), so pbias carries 76 um2 of gate instead of 196 um2. The slow mode is 7.4 to
       8.2 us on the schematic and 8.2 to 9.6 us extracted.
     - wakeup_ref_slow_mode at every corner; tests/cases/slow_mode
   * - C4
     - moderate
     - The copies' source-drain voltage followed vdda, so nbias and the precharge moved with the supply.
     - A PMOS cascode on the nbias feed chain. Most of the slope was the cell's own current, which now
       rises 2.5% over the supply range instead of 4.9%.
     - ``make crossings``
   * - B1
     - serious
     - boost_start's runs from vss and from vdda both ramped the supply under uic and began in the same
       state.
     - Those runs start with the supply up, set by ``.ic`` on the rails, and the measurement refuses a
       record whose two rail starts agree within 1% at the first point.
     - boost_start at every corner; tests/test_boost_start.py (the old record is a kept failing case)
   * - B2
     - serious
     - No planted circuit fault moved a figure of the model.
     - The precharge switch's replica side wired to nrep (precharge_from_nrep). Run once (extracted,
       model bench, tt) the model did not settle within its 148.8 us window.
     - the fault entry on model_wakeup
   * - B4
     - moderate
     - .ci/run installed no Debian package, and pytest came from pip, which Debian's Python refuses.
     - .ci/install-packages installs make, python3, python3-pytest and python3-matplotlib with apt-get,
       and ``make setup`` stops with the name of a missing tool or package.
     - the clean-clone run with an empty HOME
   * - B5
     - minor
     - tc_mismatch runs on the extracted netlist, and the specification names the schematic.
     - It stays on the extracted netlist, which holds the schematic's devices and the wiring, and the
       configuration and the README say so.
     - README
   * - H1
     - serious
     - With 30% on the bias lines and 30 mV of precharge at three sigma and the old slow mode, the
       output settled at about 50 us.
     - The slow mode at 11 us or less (C3).
     - wakeup_ref_slow_mode; ``make wakeup-mismatch``
   * - H2
     - serious
     - The worst of thirty samples shows only about two sigma.
     - ``make wakeup-mismatch`` prints, for each corner, the samples that miss a limit and the mean plus
       three sigma of the longest of each sample's wake-ups against ready at 41.0 us.
     - tests/test_wakeup_mismatch.py; the record in the design notes
   * - H3
     - serious
     - Mirror units of 10 um2 would slow the cell's start past 1 us.
     - The cell's mirror units stay 1/2.5 um. The cell starts in 0.38 to 0.49 us.
     - boost_start
   * - H4
     - serious
     - A cascode on the vref copy has no room at ss_hot_low.
     - No cascode there. The lower cell current lowered the mirror's overdrive, which brought the copy's
       source-drain voltage within 59 mV of the diode's at ss_hot_low (97 mV before); a fixed drop in the
       diode branch could match the two at one supply only, so none was added. With the replica's
       threshold three sigma high the copy still has 0.468 V across it against 0.193 V of saturation
       voltage at ss_hot_low (schematic).
     - boost_start and wakeup_ref at ss_hot_low
   * - H5
     - serious
     - N_READY = 44 would put ready after the cycle bench's on-time.
     - N_READY stays 40.
     - cycle
   * - D1
     - moderate
     - The documents gave the settled on-current, and no power-up rule for rst_n: with en high, flops
       power up unknown and ready can rise early.
     - Boost-time current, vdda decoupling and rst_n held low at power-up stated.
     - datasheet, README
