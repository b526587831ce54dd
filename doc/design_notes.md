# NITRO design notes

These notes keep what we learned while building NITRO: each failure with its cause and fix, and the operating
points and leakage figures that the design review asked for. Figures in the first table and in the operating
point and leakage sections come from the first cut's schematic. Later sections say whether a figure comes from
the schematic or the extracted layout, and which run made it. Where a figure comes from a scratch deck rather
than a bench in `tb/`, the note says so.

## Design failures

| What failed | Cause | Fix |
|---|---|---|
| First loop trial: VREF 0.77 V and I_P 51 nA | MR string of two 0.15/10 um units was too short, and a single M4 unit ran in strong inversion | four 0.15/8 um units per MR string, M4 as eight such units in parallel |
| Tail sinks carried 17 to 50% more than M1 with 4/4 um units | the output conductance of a weak-inversion sg13_lv NMOS is 30 to 60% per volt and improves little with length | 2/8 um units for M1 and the tails; +2% and +11% remain on the two tails at tt |
| Line 16.6 mV at tt | the drains of M2, M3 and M5 followed vdda, and these devices shift their threshold by 14 to 20 mV per volt of drain voltage even at L = 8 um | NMOS cascodes gated by vref on M2, M3 and M5; line 1.1 mV |
| 30 nA drawn from `on` at ff_hot | gate tunnelling of 1/0.5 um power-down switches | switches of 0.15/0.5 um per I_P of branch current |
| Power-down current 6.7 nA at ff_hot | the wide M3 and M5 cascodes leaked through the stack with their gates at 0 V | PMOS switches on on_n above the cascodes; 1.0 nA for bias and core |
| ff_hot TC 173 ppm/C with 1/16 um units for M1 and the tails | worse tail matching to M1 at 70 C | back to 2/8 um |
| Single minimum-length NMOS clamps leaked 0.19 to 0.29 nA at ff_hot | subthreshold leakage at VGS = 0 | stacks whose middle node is pulled to vdda while on, so the device on the loop node sees a negative VGS |
| Two replica diodes in series over-tracked the corners by 160 mV | the replica's V_GS spread doubled | one diode of three M4 units; it now under-tracks (open, see below) |
| Wake-up of 44 us at tt with a strong injector and a slow 1/16 um sense leg | the injector released late, the loop overshot and then settled through its slow mode of about 12 us | a fast 2/2 um sense leg beside the slow one, and a 0.15/10 um injector; 5 to 8 us at tt |
| The loop stayed dead on the 10 us supply ramp at tt and ss_cold | a sense that compares currents by ratio can't tell injector current from loop current, and gate coupling charged the sense node | a second, current-limited injector that releases only on M2's own current, and a capacitor on the sense node |
| Injecting into nbias held a false operating point (vref 1.03 V) | the tails fought the M7 leg | inject on pbias only |
| An NMOS gate capacitor on the sense node tunnelled 6 nA at ff_hot | thin-oxide gate current | an accumulation capacitor with source and drain at vdda |
| Precharge took 5.5 us at ss_cold | two 0.3/0.13 um NMOS in the precharge switch see only 0.58 V of drive | 1 um wide switch; 3.4 us |
| Wake-up of 45 us at ss_cold, with ready 3.6 us early and a 0.64% error at ready | the single replica diode tracked only half of vref's corner spread (47 mV low at ss_cold), and nbias charged from I_P alone into about 1 pF of tail gates, so I_P fell to 0.55 of its settled value after boost and recovered through the loop's slow mode | a second boost reference built on an M4 unit and a triode string, which feeds most of the vref replica, and replicas of nbias and pbias at the current density of I_P that drive the bias lines while boost is high |
| A constant replica feed alone (a scratch check with an ideal source) still left 33 to 40 us | the bias current, not vref, was the slow part | the bias-line precharge above |
| After boost, I_P overshot to 1.8 to 2 times its settled value | the slow injector stayed on through boost and let go only above the settled I_P | slow injector and its kick mirror cut to a quarter (40 um and 52 um long) |
| Bias replicas fed from the first reference missed I_P by up to a factor of 2 at the corners | that reference moves by -27% and +16% over the corners | the replicas take their feed from the second reference |
| The pbias replica held pbias 30 mV low | drain-induced threshold shift in its M1-type sinks at the drain voltage of pbias | a cascode gated by the replica node, and seven sinks on eight PMOS units |
| vref stayed 16 mV short of the replica at ss_cold | the 1 um precharge switch has only 0.45 V of gate drive there | 4 um switch |
| Power-down current rose to 10 nA at ff_hot with the bias precharge | a hold-up device leaked through the sinks, and a 1/0.13 um PMOS switch leaked from the clamped pbias | hold-up removed, the sink foot switch stacked, a 0.3/0.5 um switch whose middle node floats in power-down |
| tc failed at ss_cold with 11450 ppm/C in CI: the point at 10 C read vref 0.17 V and I_P 0.08 nA | that point's operating point, found from a typical `.nodeset` through ngspice's transient fallback, sat near the zero-current state, and from there the loop needs about 1.1 ms to climb out without boost (scratch rerun of the point for 3 ms), longer than the 300 us of each point | tc is now a DC sweep that starts from a settled started transient at 0 C and steps on from each point, with a second started transient at 70 C that must match the sweep's last point (631.5 mV against 631.5 mV at ss_cold); I_P of every point is still printed |
| ngspice stopped with "timestep too small" at clock edges of the sequencer, and the operating point at ss_cold failed with NaN node voltages | the PSP gate-current model of the kit's lv devices does not converge in ngspice 45 at the switching edges of the mapped cells | the sequencer's cells run on build-time copies of the lv devices with the gate current off (`scripts/logic_models.py`); the analog blocks keep the kit's own devices |
| With the default charge tolerance the transistor-level counter miscounted (ready 20 to 50 us late) | the inner nodes of the kit's flops carry only device charge, so the truncation-error control let internal transitions through too coarsely | `chgtol=1e-16` in every run, which gives the right count at a quarter of the cost of a 2 ns step limit (now 1e-15, see the bench repairs) |
| A clock with 5 ns edges exceeded the cells' 2.5 ns transition limit | bench stimulus | 1 ns edges through 1 kohm on clk, en and rst_n |
| The settled reference instance drifted 0.24% over 50 us | it was started from rough `.ic` values and then crawled through the bias loop's slow mode | `.nodeset` at typical values, so the instance starts at its own exact operating point (since replaced, see the bench repairs below) |
| The wakeup bench stopped with "timestep too small" at a rising clock edge: ss with best-case passives at 61.5 us, and mismatch samples 4 and 7 at ss_cold at 36.5 and 72.5 us | ngspice's PULSE source lost the breakpoint at the end of that rise, so one 10 ns step carried the whole edge, Newton ran away to NaN in the PSP devices, and every retry restarted from the NaN (see below) | the clock is a PWL source that lists every corner (`tb/bench_clock.spice`), in the wakeup and cycle benches |

## Bench repairs

| What failed | Cause | Fix |
|---|---|---|
| At sf, 1.08 V, 0 C the settled instance sat at 0.12 V and 0.4 nA and reached only 0.27 V by 150 us, so wakeup read 150 us and the error at ready 164% (first cut's schematic) | `.nodeset` through the operating point of the whole deck, sequencer included, left it near its zero-current state | the instance wakes from power-down on its own en and boost (en at 1 us, boost for 8 us). The measurement fails when its vref spans more than 0.05% over the 50 us before its value is taken, when its I_P is more than 10% off the macro's, or when it is under 5 nA. The run is kept in `tests/cases/sf_cold_stuck` |
| With its own boost the reference still drifted 0.065% over 55 to 105 us at ss_cold (scratch deck, first cut) | the bias loop's slow mode, about 14 us | the wakeup bench takes the settled value at 125 us |
| At fs, 1.08 V, 0 C a wakeup file was refused ("time does not increase") | ngspice wrote two points with one stamp at a breakpoint | the reader keeps the later row, the solution the run continued from, and still refuses a decreasing stamp |
| The cycle bench took 27 to 40 min at tt and was the critical path of the sign-off | 60 us on-times and a 100 us gap | 45 us on-times and a 5 us long gap, 192 us in all: 61 to 43 min with the machine loaded, 85k to 62k time points. vref and the bias lines reach their power-down levels within about 1.5 us, which the bench prints at the re-enable |
| The cycle bench on the extracted netlist took 54 min at tt with the machine loaded, and wakeup 31 to 34 min a corner | 62k time points, most of them while the transistor-level counter runs | chgtol 1e-15 in place of 1e-16: the cycle bench gave 0.121% against 0.119%, every ready at 41.5 us, with 37k time points, and the boosted wake-up of nitro_ref alone (scratch deck, extracted) settled in 8.6 and 29.1 us at tt and ff_hot against 8.6 and 29.5 us |
| The CI run of the previous version took 2513 s (42 min), with the two sign-off runs one after the other | the counter's clock edges: about 150 time points a clock period (reltol 1e-4, 5 to 10 ps steps while the flops switch), 61 ms a time point with two extracted macros and the transistor-level sequencer in one matrix | the two sign-off runs go side by side, since the macro's own run takes about 3 min: 2170 s and 2233 s in two clean-clone runs since. The cycle bench, 2042 and 2112 s of them, stays the critical path (README) |
| With ngspice's KLU solver (`klu` in the options of `signoff/nitro.toml`) tc mismatch samples 19 and 24 at tt stopped with "timestep too small" at 8.501 us, the end of the boost edge, on `vprobe#branch`, in a clean-clone run that was otherwise met; the cycle bench took 1948 s against 2042 s | not run down; with the default Sparse solver the same two samples ran in the clean-clone run before. Beforehand the first 30 us of the cycle deck had taken 333 s with KLU against 367 s, and tc, line, iq and startup at tt had agreed within 0.001 mV and 0.001 nA | back to the default solver: 5% off the critical path does not pay for two stopped samples |
| The wakeup bench at ss_hot_low gave no figures: its reference drifted 0.153% over 75 to 125 us (first boost references) | the slow mode after an 87 mV low precharge | the settled value is taken at 150 us and the run ends at 200 us |
| The wakeup_ref runs from vss and from vdda came out identical | `uic` also started the supply nodes at 0 V, so the supply stepped up across every device capacitance in both runs | `.ic` on the supply nodes, and `alterparam` with `reset` before the run from vdda |
| A wakeup_ref mismatch sample stopped at its first time point in the run from vdda ("timestep too small", node en) | the driver nodes started at 0 V against their sources, with a 10 ns first step | `.ic` on the driver and probe nodes and a 1 ns first step |
| wakeup_ref read the bias lines 40 to 60% off at the release | it sampled them on the boost edge, which kicks the probes for a few ns through the switches' gates | they are read 20 ns before the edge |
| boost_start read ff_cold_high 4 ns early, and its settled value low | a 20 ns maximum step, and the value taken on pre's falling edge, where the current dips | 5 ns steps, and the value 10 ns before the edge |
| boost_start's runs from vss and from vdda started in the same state: equal first rows and a spread of 3.3e-6% (`tests/cases/boost_start/clamp_low_ss_cold`) | both rails ramped from 0 V under `uic`, so every node rode up with the supply in both runs | the runs from the rails hold the supply from t = 0, with `.ic` on the rails and the drive nodes, and pre_n starts high. The measurement refuses a record whose vss and vdda probe currents agree within 1% at the first row, where they now read 20 to 47 uA and -0.4 to -1.0 uA |
| The startup bench gives no verdict on a dead macro (injector patch, tt: the run is refused, the row unmeasured) | the measurement refuses a reference whose I_P differs by more than 10% from the macro's | open; the injector fault belongs to the model and logic step |
| `make crossings` printed a shell error for a missing status file | the redirect's error escaped `2>/dev/null` | the redirect is in a brace group |

Floating inner nodes (the M5/M6 gate node, the cascode supply nodes, prep) hold their charge for hundreds of
microseconds after en falls, so neither a 100 us nor a 5 us gap re-enables from a cold state. Only the first
enable of the cycle bench, and the wakeup bench, start cold. Since the power-down clamps of Power-down levels,
those nodes go to a rail within the first microsecond of every off gap.

## Drawing nitro_ref

`layout/nitro_ref.tcl` reads the four block netlists, makes one cell for each device size with the kit's
generator (`magic::gencell`, one finger, gate contact on top), and places the devices in fourteen rows. Each
NMOS row sits on a substrate tie strip and each PMOS row on an n-well tie strip in one well, and supply pins
strap straight down to their strip. Every other pin steps 0.45 um out of its device on Metal1, rises on Metal2
to a Metal3 track in the channel above its row, and a net that leaves its row goes on to a Metal4 trunk at the
left edge. Tracks of nets that stay in one row share a track where they don't overlap. The matched rows are
written out by name: the two PMOS mirror rows with dummies, the tail sinks with M2, M1, M2 in the middle, the
24 MR and M4 units interleaved over two rows, and the pairs row, centred, with M6 between the two M3 fingers
and M7 between the two M5 fingers. The rest of each block fills rows of about equal length.

The drawn macro is 185.6 um by 194.8 um (36115 um2 from LVS), against the plan's 0.02 mm2. Most of the height
is channel, because every net that leaves its row takes its own track out to the trunks.

| What failed | Cause | Fix |
|---|---|---|
| Splitting M3 (20 um) and M5 (32 um) into drawn fingers moved VREF from 545 mV to 438 mV and the TC to 168 ppm/C at tt (schematic, tc bench) | the kit's lv NMOS carries more current per um in a wider finger: at L = 4 um and V_GS = 0.2 V a 4 um finger carries 1.4 times, a 16 um finger 2.8 times and a 32 um finger 4.0 times the current per um of a 1 um finger (scratch deck, tt) | the schematic now holds the fingers as drawn, and the pairs were sized again on them: M3 as two 12 um fingers around M6, M5 as two 16 um fingers around M7. tc gives 47, 32 and 49 ppm/C at tt, ss_cold and ff_hot on the extracted netlist, with VREF at 511, 594 and 425 mV |
| After that, the precharge landed 45 mV above the settled vref at tt and 31 mV at ff_hot, and the extracted wake-up at tt took 31.4 us | VREF fell by about 35 mV at every corner while the replica stayed sized for the old value | four M4 units in the replica (the precharge now lands 2 mV, 32 mV and 17 mV low at tt, ss_cold and ff_hot) |
| The extracted wake-up at ff_hot took 44.2 us, 2.7 us after ready, with 0.59% error at ready (wakeup bench); nitro_ref alone with boost from a source settled in 42.9 us extracted against 23.1 us on the schematic | the first drawing ran pbias, nbias and vref on tracks 0.3 um from the boost control lines (pre, pre_n, on, on_n), which swing the full supply at boost release and kicked the loop. Extraction gave pbias 264 fF, nbias 236 fF and vref 289 fF of wiring, most of it coupling | an empty track on each side of vref, the bias lines and the core's loop nodes, in every channel and among the trunks. The same deck then settled in 18.6 us at ff_hot. The macro grew from 36115 to 44518 um2 |
| On the 10 us supply ramp at ss_cold the extracted macro had not started after 500 us (vref 0.40 V, I_P 1.7 nA and creeping, startup bench); the schematic started | the slow injector let go once the loop's own current reached a few percent of its own, before vref could hold the loop up, and the loop then sank towards zero current | a kick mirror twice as strong (two 0.15/26 um devices), so the injector holds until the loop's current is about equal to its own. Because that held the injector on through boost and overshot vref by 33 to 44 mV, the slow kick is now off while pre is high, and the bias-line feed was tuned again (next row). Start-up error 2e-5 to 6e-4% at the three corners, extracted |
| Bias-line feed after those changes, tuned first with a scratch deck at the default charge tolerance and 1 us steps: 1.6 um looked best, but the wakeup bench then overshot by 13 mV at tt, settled after ready, and its own reference drifted 0.083% over the 50 us before its settled point | with the default charge tolerance of 10 fC, which is several times the charge the nA loop moves in a microsecond, the truncation-error control let the overshoot through unseen | the scratch deck rerun at the benches' settings (chgtol 1e-16, 0.1 us): 1.0 um gave 27.5, 37.1 and 41.4 us at tt, ss_cold and ff_hot, 1.2 um gave 8.6, 21.5 and 29.5 us with at most 1.2 mV of overshoot, 1.6 um overshot 12.7 mV at tt. The feed is 1.2 um, and every deck now runs at the sign-off's tolerance |
| KLayout DRC, M1.b: 354 notches of 0.17 um | a 0.2 um Metal1 band from a contact to a 0.3 um via pad left a notch beside the pad | band and pad are one 0.21 um strip |
| KLayout DRC, M2.d and M3.d: 16 minimum-area errors | lone 0.3 um pads in the via stacks from the tie strips to the supply trunks | those pads are 0.3 by 0.5 um |
| tc at ss, 1.08 V, 0 C (crossing run) stopped with "timestep too small" at 11 us of its 10 C point | the tc, line and iq decks ran at the default charge tolerance, to save time, and one 1 us step carried a fast switching event in the start-up circuit, after which Newton ran away (as with the lost clock breakpoint below) | those decks run at the sign-off's charge tolerance like every other; the same tc run then gave 32.2 ppm/C |
| The iq bench ran nitro_top for 165 us, tens of minutes a corner | the transistor-level sequencer forces small steps at every clock edge | iq runs nitro_ref alone for 120 us, with en and boost driven from vddd as the sequencer drives them (boost for eight clock periods), in about 20 s a corner |
| tc at ss_cold on the extracted netlist read 12556 ppm/C: the 0 C point sat at vref 0.17 V and I_P 4.5 nA | ngspice solves the first point of a DC sweep from scratch, not from the started transient before it, and there its gmin and source stepping failed | every tc and line point is now a boosted wake-up from power-down, 200 us long, and the drift of each point over its last 50 us is a figure with a row of its own (0.05% at most) |

The own rule script measures LU.b at 16.8 um worst, from the top of the 16 um M5 fingers to their strip, and
finds no Metal1 to Metal5 line wider than the wide-metal limits (`make rules`).

## M6 and M7 at 4 um2

M6 and M7 are 1 um by 4 um, under the plan's 16 um2 for matched devices. We tried them at 4 um by 4 um with
M3 and M5 four times wider (first cut's schematic, tc bench at tt, 30 samples): the output's mismatch sigma fell
from 4.1 mV to 3.4 mV, but VREF rose by 25 mV, the ff_hot TC rose from 52 to 119 ppm/C and the worst sample
from 59 to 65 ppm/C. A 4.1 mV sigma is a third of the 35 mV three-sigma share of the precharge budget, and the
TC spread is far inside its 400 ppm/C limit, so we kept them small. The devices that set current ratios (tail
sinks, M1, M2 and the PMOS legs) are all 16 um2 or more.

On the drawn macro the output's sigma is larger: 6.0 mV over the 30 samples of tc_mismatch at tt (498.0 to
521.6 mV, extracted, clean-clone CI run in the README), with the worst sample at 82.9 ppm/C. The pairs were
sized again on fingers while drawing (Drawing nitro_ref), and larger M6 and M7 were not tried again on the
drawn macro. Three sigma, 18 mV, is still about half the 35 mV share of the precharge budget.

## MR operating points (R1)

Each MR string is four 0.15/8 um units in series, so a unit sees a quarter of V_R1. Figures from the block
bench of bias and core with on tied high (scratch deck, each point a settled transient).

| Corner | V_R1 | V_R2 | V_DS per unit | V_GS - V_TH per unit | V_DSsat per unit |
|---|---|---|---|---|---|
| ss_cold (1.08 V, 0 C) | 22.5 mV | 22.6 mV | 5 to 6 mV | 0.36 to 0.38 V | 0.30 to 0.31 V |
| tt (1.2 V, 27 C) | 25.5 mV | 25.6 mV | 6 to 7 mV | 0.36 to 0.38 V | 0.31 to 0.32 V |
| ff_hot (1.32 V, 70 C) | 32.5 mV | 32.6 mV | 8 mV | 0.37 to 0.40 V | 0.32 to 0.34 V |

Every unit sits deep in triode, with V_DS under 2.5% of its overdrive, and V_R2 follows V_R1 within 0.2 mV.

## Leakage onto loop nodes at ff_hot (R8)

Channel current of each device that is off while the macro runs, at 1.32 V and 70 C (scratch deck of the
whole macro, settled).

| Device | Node | Leakage |
|---|---|---|
| vref clamp (stack, middle node pulled up) | vref | 0.4 fA |
| precharge switch (stack, middle node pulled up) | vref | 3 fA |
| pbias clamp (0.3/10 um PMOS) | pbias | 7.5 pA |
| nbias clamp (stack, middle node pulled up) | nbias | 32 pA |
| slow injector | pbias | under 1 fA |
| fast injector | pbias | under 1 fA |

Every device is under the 0.1 nA allowance. Removing nitro_power and nitro_startup from a started macro moves
vref by 0.49 mV at ff_hot, under the 1 mV allowance. Gate tunnelling into the sixteen MR gates on vref is
larger (25 pA a unit at tt, 67 pA at ff_hot) and is part of every simulated figure.

## Loop restart disabled (R5)

The bias loop now has two ways to restart. While boost is high the bias-line precharge drives pbias and
nbias to their replicas, and at any time the injectors kick pbias while the sensed bias current is low. Two
planted patches, each applied by hand to a copy of the project and run with `signoff sim` on the schematic,
show that the benches see a dead loop.

| Patch | Bench at tt | Result |
|---|---|---|
| `tests/faults/injector_disabled.patch` (both injectors open) | startup | vref 60 mV and I_P 0.004 nA at 500 us after the ramp, error 89%, the row fails |
| `tests/faults/loop_restart_disabled.patch` (injectors and bias-line precharge open) | wakeup | I_P 0.017 nA at the end of the run, vref never enters its band (wakeup_us reads the whole 150 us window, settled = 0), ready rises with a 3.0% error, the row fails |

With the injectors open but the bias-line precharge in place, the boosted wake-up still settles (16.9 us at
tt in a scratch deck), because the precharge restarts the loop. That run passing is expected.

## Receivers on a split supply (R11)

With en and boost driven from a 1.08 V logic supply while vdda is 1.32 V at ff and 70 C, the receivers'
PMOS sit at a source-gate voltage of 0.24 V with their inputs high. Each receiver pull-up is two 0.15/10 um
PMOS in series, so the macro's running supply current rises by only 1.8 nA, from 295.6 nA with the logic
supply at vdda to 297.4 nA on the first cut's schematic. On the drawn macro, with iq on nitro_ref alone,
it rises from 267.0 nA to 268.9 nA (`signoff sim signoff/nitro.toml iq --corner ff_hot --at vddd=1.08`,
extracted). The row iq_on_split holds this current to the specification's 400 nA at ff_hot with vddd at
1.08 V.

## Crossings

This section records the first boost references; the boost block that replaced them is covered under
Boost feed and Crossings after the boost feed.

The specification's corners pair slow with low supply and cold, and fast with high supply and hot.
`make crossings` runs each block's shortest bench once at the other pairings that its ranges allow, from
the corners in `tb/crossings.toml`, with the logic supply equal to the analog supply. The line bench sweeps
the supply itself and runs at its crossing's temperature. Each run has its own folder and log under
`build/crossings/`, and the target ends non-zero when a run gives no figures. The figures below are from one
run on the extracted netlist of the drawn macro, as committed, with four simulations at a time; the two tc
runs at ss and 1.08 V were repeated after the fix in the table of the drawing section, and the iq runs still
had the default charge tolerance.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_typ | ss | 1.08 V | 0 C | typical |
| ff_hot_low | ff | 1.08 V | 70 C | best case |
| ss_cold_high | ss | 1.32 V | 0 C | worst case |
| ss_cold_bcs | ss | 1.08 V | 0 C | best case |
| ff_hot_wcs | ff | 1.32 V | 70 C | worst case |

| Corner | Wake-up | Ready after settling | Error at ready | Precharge error | iq on / off | TC | Line | Start-up error |
|---|---|---|---|---|---|---|---|---|
| ss_cold_typ | 25.7 us | 15.8 us | 0.16% | 39.1 mV | 196.8 / 0.16 nA | 32.2 ppm/C | 1.35 mV | 2e-5% |
| ff_hot_low | no figures (52.8 us) | (-11.3 us) | (1.04%) | (-56.6 mV) | 257.9 / 5.68 nA | 44.0 ppm/C | 1.22 mV | 1.5e-4% |
| ss_cold_high | no figures (39.0 us) | (2.5 us) | (0.42%) | (+28.2 mV) | 202.6 / 0.43 nA | 30.0 ppm/C | 1.35 mV | 4e-5% |
| ss_cold_bcs | 25.7 us | 15.8 us | 0.16% | 39.1 mV | 196.8 / 0.16 nA | 32.2 ppm/C | 1.35 mV | 2e-5% |
| ff_hot_wcs | 29.3 us | 12.2 us | 0.22% | 18.3 mV | 267.8 / 7.11 nA | 48.8 ppm/C | 1.22 mV | 9e-8% |

The passive corners change nothing, because nitro_ref has no kit resistor or capacitor and its extracted
wiring capacitance does not follow the cap corner.

Two wakeup runs gave no figures, because the bench's reference instance had not settled: its vref moved
0.125% at ff_hot_low and 0.057% at ss_cold_high over the 50 us before 125 us. The figures in brackets are
the macro's own, against its vref at 125 us, read from the same run. At ff, 1.08 V, 70 C the macro settles
52.8 us after en, 11 us after ready, and is 1.04% off when ready rises. At ss, 1.32 V, 0 C it settles in
39.0 us, 2.5 us before ready. Both come from the precharge, which follows the supply: the vref replica and
the bias-line replicas are fed from triode strings gated by pre, which sits at vdda while boost is high, so
their currents follow vdda - V_TH. Against the settled output the precharge moves by about 160 mV per volt at
ff, 70 C (-56.6 mV at 1.08 V, -16.9 mV at 1.32 V, scratch deck of nitro_ref alone) and 270 mV per volt at ss,
0 C. The wake-up then has to close the gap through the loop's slow mode. Both cases are listed in
`signoff/pending`. A feed whose strings are gated by a level that does not follow the supply would mend
them, and that needs a supply-independent node that exists while the loop is still off.

### Attempts on the precharge's supply slope

Each attempt ran a scratch deck of nitro_ref alone on the extracted netlist of the drawn macro as committed
(`signoff sim ... tc` gave the netlist; the changes were edited into a copy of it), at the two crossings
and the three cases beside them: ff, 70 C at 1.08 and 1.32 V, ss, 0 C at 1.08 and 1.32 V, and tt, 27 C,
1.2 V, with typical passives. en and boost rise at 1 us and boost falls at 8.5 us, as the sequencer drives
them; the precharge error is vref at 8.4 us against vref at 150 us, and the wake-up is the last time vref
is more than 0.5% from its value at 150 us, counted from en. On the unchanged macro this deck gives 50.9,
29.0, 21.4, 37.0 and 8.5 us, within 2 to 4 us of the wakeup bench (52.8, 29.3, 25.7, 39.0, 8.6 us). None of
the attempts went into the macro.

| Attempt | ff 1.08 V | ff 1.32 V | ss 1.08 V | ss 1.32 V | tt 1.2 V |
|---|---|---|---|---|---|
| unchanged: the strings of both boost references gated by pre (vdda) | -55.5 mV, 50.9 us | -16.9 mV, 29.0 us | -35.3 mV, 21.4 us | +29.7 mV, 37.0 us | -1.8 mV, 8.5 us |
| 1: the strings gated by an ideal 0.9 V while pre is high | -95.2 mV, 62.1 us | -95.3 mV, 60.1 us | -93.6 mV, 62.8 us | -97.4 mV, 64.3 us | -79.9 mV, 62.4 us |
| 2: as 1 at 1.0 V | -71.6 mV, 56.0 us | -71.4 mV, 54.4 us | -60.4 mV, 42.7 us | -62.1 mV, 57.6 us | -51.1 mV, 49.7 us |
| 3: as 2, string devices 6 um long instead of 10 um | +42.4 mV, 45.7 us | +42.8 mV, 44.5 us | +15.5 mV, 39.4 us | +19.6 mV, 33.8 us | +42.6 mV, 44.5 us |
| 4: as 2, string devices 8 um long | -24.4 mV, 34.8 us | -24.2 mV, 33.8 us | -27.3 mV, 14.8 us | -27.2 mV, 27.6 us | -12.3 mV, 17.8 us |
| 5: replica of eight M4 units over one 0.15/10 um triode device gated by pre | +89.8 mV, 29.9 us | +145.6 mV, 35.8 us | +36.8 mV, 22.6 us | +236.1 mV, 46.6 us | +208.0 mV, 46.2 us |
| 6: replica of sixteen M4 units over one 0.15/2 um triode device gated by pre | -164.2 mV, 63.5 us | -135.4 mV, 50.9 us | -126.8 mV, 44.1 us | -74.3 mV, 14.4 us | -107.2 mV, 37.0 us |

With a fixed gate level the supply slope goes away (under 4 mV between 1.08 and 1.32 V in attempts 1 to
4), and ff and ss come out 3 to 27 mV apart at one supply, against 20 to 47 mV now. Attempt 4 puts every
case under 35 us, with pbias and nbias within 5.3 mV of their settled levels. The ideal level is not a
circuit, though: it needs a level held within some tens of mV over the corners and the supply, below
1.08 V, while the reference itself is still off. A stack of diode-connected devices follows the threshold,
which moves with the corner, so it was not tried. Attempts 5 and 6 put a triode device gated by pre under
the replica, whose drop I R stays about constant when the supply moves both I and R. In attempt 5 the
device left triode and the slope grew; attempt 6 cut the replica's slope by about a fifth (29 against 39 mV
at ff, 52 against 65 mV at ss, from 1.08 to 1.32 V), and neither touches the bias-line replicas. The best
circuit remains the committed one, and both crossings stay in `signoff/pending` with its figures.

## Boost feed

The first boost references were triode strings gated by pre, so their current followed
mu (vdda - V_TH) V_GS and the precharge moved by about 220 mV/V with the supply and -0.8 mV/K with
temperature (Crossings). `spice/nitro_boost.spice` now feeds the vref replica and the bias-line
replicas from a small copy of the bias loop. Its pair (K = 2, weak inversion at M1's current density)
sets V_R = n U_T ln 2 across a bank of MR units, and the MR units are gated by cell_gate, a diode stack
that sits where VREF sits. The cell's current then follows I_P, and the replica, a stack of the same
kind at nearly the same current density, follows VREF.

This section records that first cell. Its pair, gate stacks and replicas were later rebuilt for mismatch
(Boost cell under mismatch).

The stack's geometry came from a search before any cell was drawn. In a scratch deck we took VREF and
I_P of the settled macro (schematic) at the 20 crossings of the five processes with 1.08 and 1.32 V
and 0 and 70 C, then asked, for each candidate diode, what current it needs at V_GS = VREF, against
I_P. The MR unit itself (0.15/8 um) needs 20.5 to 27.2 I_P, a spread of 28%, because at VREF it sits in
strong inversion near its zero-temperature-coefficient point while I_P rises by 10 to 17% from 0 to
70 C. Short narrow devices track much better: four 0.15/0.6 um devices in series spread 8.7%, a single
0.15/0.5 um device 8.5%. At equilibrium an error e in that current moves the cell's gate by about
e / (1/s - 1/V_ov), where s (about 0.13 V) is the stack's voltage per e-fold of current and V_ov
(about 0.37 V) the MR overdrive, so 8.7% of spread becomes about 17 mV of precharge spread. The 0.8 um
unit tracks ss over temperature but drifts at ff, the 0.5 um unit the other way round, so the gate stack
uses 0.7 um units and the replica 0.48 um units (the length that centres the precharge at tt).

Figures below are from a scratch deck of nitro_ref alone (en at 2 us, boost for 7.0 us, 2 pF): the
precharge error is vref 10 ns before the release against vref at 200 us, and the bias-line errors are the
currents of a mirror-unit copy on pbias and of an M1-unit copy on nbias at the same two times.

| What failed | Cause | Fix |
|---|---|---|
| First cell, twelve MR units, both stacks 0.15/0.6 um: precharge +0.2 to +22.7 mV over the 20 crossings, +19.5 mV from 0 to 70 C at ff (schematic) | the 0.6 um stack needs less current at ff and 70 C, and the cell's own loop gain doubles the error | gate stack 0.7 um, replica 0.48 um: -7.0 to +6.6 mV over the 20 crossings |
| With four MR units and a weaker kick the cell sat at 0.21 to 0.45 uA over the corners and the precharge spread 45 mV | the start-up kick stayed partly on, because its detector's pull-up (a 0.15/40 um PMOS, about 80 nA) was close to the pull-down copy of the pair, and the cell ran at the kick's current | kick removed; the cell now starts from power-down levels that put it above its operating point |
| The cell took 1 to 3.5 us to start with the kick, and the bias lines were 12 to 19% low at the end of boost at 70 C | the kick node charged through 27 nA into its detector's drains | feed_gate held low in power-down, so every mirror unit starts fully on |
| Started from feed_gate low alone, the cell current fell to 30 to 70% of its value within 0.1 us and took 1.5 us to recover | the gate stack node lagged while the pair had charged, so the cell passed through a low-current state and climbed out slowly | cell_gate also held high in power-down, behind a foot switch on the stack (0.7 to 1.0 us); reversed later, because held high it tunnelled 0.16 uA at ff_hot, and replaced by three gate stacks with cell_gate held low (Power-down levels and below) |
| pbias 19 to 40% high at ff and 70 C while nbias was 8 to 10% high | the pbias replica's sinks, cascoded from the vref replica, sat at 0.3 V while M1 sits at nbias, only 76 mV (2.6 U_T) at ff and 70 C, where a weak-inversion NMOS is not yet saturated: at 0.3 V it carries 23% more (scratch DC deck) | a cascode level made by a diode on nrep, so the sinks see nbias; three cascodes on five level diodes offset the cascode's own drain-voltage shift. pbias is still 10 to 14% high at ff and 70 C |
| A first cascode level of 2/1 um devices left the sinks 23 mV above nrep at ff and 70 C | that diode ran at 73 mV, itself not saturated, against 0.9 V on the cascodes | 1/4 um devices, which run at about 0.12 to 0.3 V |
| Half of one MR unit moved the precharge by 11 mV and nbias by 10% at tt | the cell's loop gain of about 0.6 | the bank is eleven units and a three-unit string |
| 2/5 um mirror units: the cell settled with a time constant of 0.7 to 0.8 us | 0.7 pF of mirror gates on feed_gate | 1/2.5 um units, still at about 0.2 V of overdrive |
| With 20 um2 pair units (10/2 um) nbias was 5.5 to 5.7% and pbias 10 to 14% high at ff_hot, the corner with the cell's steepest temperature slope | at the lower current density the cell's V_R rose faster with temperature than V_R1 | 5/2 um pair units (10 um2) at twice the density: nbias -2.0 to +2.2% and pbias -0.6 to +3.8% at the five corners (schematic) |
| With one gate stack the cell took 1.05 to 1.1 us to come within 5% of its current (boost_start) | cell_gate, loaded by 24 um2 of MR and cascode gate, charged through one mirror unit | three stacks on three mirror units and a 5/1 um cascode: 0.05 to 0.99 us |
| Two sink cascodes against five level diodes moved pbias at ss_hot_low from +5.5% to +4.0% | the cascodes' drains sat 4 mV above nrep at 70 C | kept |
| With the runs from the rails repaired, boost_start missed at ss_hot_low: 1.0005 us (at most 1 us), the first pulse of the start from vss, against 0.989 us from the operating point and 0.992 us from vdda. With 2 ns and 1 ns steps that pulse read 1.0007 and 1.0009 us (scratch copy of the deck) | not run down. At 14.9 us, just before the first pulse, the unclamped middles of the nbias replica feed (pe_2 to pe_4) sat at 0.03 to 0.13 V against 0.24 V in the run from the operating point, and prep at 0.81 V against 0.77 V (same scratch copy) | open. tt, ss_cold, ff_hot and ff_cold_high read 0.62, 0.98, 0.05 and 0.47 us, and the spread stayed under 2e-5% at all five corners (schematic) |

## Power-down levels

The wakeup_ref bench wakes nitro_ref alone three times: from the operating point with en low, and with
every node started at vss and at vdda (`tran ... uic`, the macro on shifted supplies). On the first cut
of the boost block the start from vss woke 14 to 18 us later than the others at tt. Its power-down
state showed why: with every node at 0 V, pbias starts low, the PMOS legs charge the core's inner nodes
(the M4 and M6 gates, vr2, both pair nodes, the cascode drains and supplies) to nearly vdda, and nothing
discharges them while en is low. The operating point puts them near 0 V.

| What failed | Cause | Fix |
|---|---|---|
| Wake-up from vss 14.3 us (schematic) and 17.7 us (extracted) later than from the operating point at tt | the core's inner nodes floated at their start level in power-down | minimum NMOS clamps on en for the M4 and M6 gates, vr2, the pair nodes and the cascode drains; the injector stack middles pulled to vdda while en is low. Spread 0.02 us at tt |
| iq_off 5.7 uA at ff_hot after the boost block went in | cell_gate held at vdda in power-down fed the clamped nodes back through the mirror, and then tunnelled 0.16 uA through 24 um2 of gate | cell_gate held low; three gate stacks on three mirror units so it still charges within 1 us |
| iq_off 28 nA at ff_hot with clamps pulling the cascode supplies and the precharge switch middles to vdda | the wide cascodes and the 4 um precharge switches then had the whole supply across them while off | those nodes held low or left to the switches' leakage; 6.9 nA |
| Extracted wake-up at tt 31.5 us against 10.3 us on the schematic: both bias lines fell 9 to 26% within 0.1 us of the release | nrep ran 42 fF from pre and prep 57 fF from pre_n on their trunks, and the replica clamps, switched by pre, pulled the lines through switches that were still opening | replica lines made quiet nets, the control lines' trunks moved to the end of the trunk column (coupling now 2.5 fF or less), replica clamps switched by en. 26.7 us at tt; about 3% of step is left at the release, which a scratch deck did not pin down |
| The slow-mode fit found no decaying tail at ff_hot | 60 us after the step the tail is below the 70 C leakage drift | fit over 25 to 55 us after the step |

At 0 C a few stack middles left to leakage still keep their start level through the 20 us of power-down,
and the spread reaches 0.66 to 0.86 us at four cold crossings (below), against 0.40 us at most at the five
corners.

## Crossings after the boost feed

`make crossings` now runs wakeup_ref at every process at both supply ends and both temperature ends, 20
cases with typical passives, against tt at 1.2 V and 27 C for the feed current. Figures from one run on
the extracted netlist of the committed macro, seven simulations at a time (no run stopped). The feed is the
current of a copy of the cell's mirror unit during boost, the precharge the signed error of vref at the
release, pbias and nbias the bias-line currents at the release against their settled values, and the slow
mode the time constant of the tail of a 1 nA step.

| Case | Feed vs tt | Precharge | pbias | nbias | Wake-up | Ready margin | Slow mode | Missed rows |
|---|---|---|---|---|---|---|---|---|
| tt | +0.0% | -4.2 mV | +1.09% | +0.14% | 26.7 us | +14.0 us | 16.87 us | none |
| tt_low_cold | -7.4% | -4.3 mV | +3.05% | +3.56% | 27.5 us | +13.2 us | 16.56 us | none |
| tt_low_hot | +6.2% | -7.7 mV | +0.89% | +0.03% | 30.3 us | +10.3 us | 16.91 us | none |
| tt_high_cold | -3.8% | +0.8 mV | +1.33% | +0.13% | 27.8 us | +12.8 us | 16.40 us | none |
| tt_high_hot | +9.4% | -2.3 mV | +3.12% | +3.11% | 27.6 us | +13.0 us | 16.81 us | none |
| ss_low_cold | -6.3% | -1.2 mV | +3.78% | +3.47% | 22.0 us | +18.5 us | 16.21 us | wakeup_ref_spread |
| ss_low_hot | +7.1% | -2.9 mV | +1.64% | +1.68% | 8.5 us | +32.5 us | 17.35 us | none |
| ss_high_cold | -2.5% | +6.9 mV | +1.37% | +0.48% | 8.3 us | +32.0 us | 16.05 us | wakeup_ref_spread |
| ss_high_hot | +10.5% | +3.5 mV | +6.10% | +5.14% | 7.0 us | +34.0 us | 17.14 us | wakeup_ref_bias |
| ff_low_cold | -9.7% | -6.9 mV | +1.92% | +3.00% | 33.2 us | +7.5 us | 17.20 us | none |
| ff_low_hot | +7.0% | -7.5 mV | +5.64% | +3.13% | 38.2 us | +2.6 us | 15.20 us | wakeup_ref_bias |
| ff_high_cold | -6.3% | -2.4 mV | +1.65% | +0.24% | 31.8 us | +8.8 us | 17.00 us | none |
| ff_high_hot | +9.9% | -3.1 mV | +1.98% | +1.02% | 34.3 us | +6.5 us | 6.12 us | none |
| sf_low_cold | -5.5% | +0.5 mV | +1.28% | +1.80% | 23.6 us | +16.5 us | 16.51 us | wakeup_ref_spread |
| sf_low_hot | +7.7% | -3.0 mV | +2.94% | +2.84% | 21.1 us | +19.6 us | 17.31 us | none |
| sf_high_cold | -1.7% | +5.9 mV | +3.13% | +1.85% | 23.4 us | +16.8 us | 16.29 us | wakeup_ref_spread |
| sf_high_hot | +11.3% | +2.6 mV | +6.86% | +6.09% | 2.2 us | +38.6 us | 17.13 us | wakeup_ref_bias |
| fs_low_cold | -9.7% | -7.5 mV | +4.42% | +5.05% | 30.1 us | +10.5 us | 16.73 us | wakeup_ref_bias |
| fs_low_hot | +4.9% | -10.0 mV | +4.89% | +2.84% | 36.9 us | +3.7 us | 10.27 us | wakeup_ref_precharge, wakeup_ref_bias |
| fs_high_cold | -6.4% | -2.6 mV | +0.29% | +1.59% | 31.0 us | +9.7 us | 16.54 us | none |
| fs_high_hot | +7.7% | -4.8 mV | +0.85% | +0.03% | 34.9 us | +5.7 us | 15.85 us | none |

Every wake-up is within 38.2 us of en and before ready at its earliest phase (41.0 us). The misses are in
`signoff/pending`.

## Where the built circuit departs from the plan

The plan's section Tracking under mismatch sets the budgets of this step. The built circuit departs from it
in five places:

- The plan kept the main loop (M1, M2, MP1, MP2, MR1) as it was. The slow mode was shortened by the
  capacitance on pbias instead (Slow mode), so every mirror unit there became 0.5/8 um, and MP1 and MP2
  became composites of four such units to keep their 16 um2. The nbias replica's units are 7.75 um long
  to take back the 1.4% that the composite mirror moved I_P against the feed.
- The cell's mirror diode still gives 4.8% of bias-line error a sigma against the plan's 2.3%, because its
  offset moves the gate-stack copies and the pair's ratio as well as the copies. The mirror units stay
  2.5 um2 as the plan asks, and the cell starts in 0.38 to 0.49 us.
- No drop was added in the diode branch for the vref copy. The lower cell current (41 I_P instead of 55)
  brought its source-drain voltage within 59 mV of the diode's at ss_hot_low, and a fixed drop can match
  the two at one supply only.
- The cascode on the nbias chain removed little of the supply slope, which was mostly the cell's own
  current (Boost cell under mismatch, Supply); the flatter K = 8 cell removed the rest.
- The mean plus three sigma of the wake-up over thirty samples at ff_cold_high is 43.4 us, after ready at
  41.0 us, although every sample is inside its limits (Wake-up under mismatch). N_READY stays 40.

## Crossings with the rebuilt cell

`make crossings CROSSING_JOBS=4` on the K = 8 cell with the composite mirror (extracted, wakeup_ref, the
twenty crossings of every process with both supply ends and both temperature ends, and tt as the feed's
reference), 21 runs, none without figures:

| Case | Feed against tt | Precharge | pbias | nbias | Wake-up | Ready margin | Slow mode | Missed rows |
|---|---|---|---|---|---|---|---|---|
| tt | +0.0% | +0.6 mV | +0.21% | +0.45% | 24.2 us | +16.7 us | 9.18 us | none |
| tt_low_cold | -3.8% | +2.6 mV | +0.41% | +0.73% | 19.9 us | +21.0 us | 9.00 us | none |
| tt_low_hot | +4.5% | -2.0 mV | +2.35% | +1.69% | 25.7 us | +15.2 us | 9.42 us | none |
| tt_high_cold | -2.7% | +5.2 mV | +1.00% | +0.62% | 24.4 us | +16.5 us | 8.92 us | none |
| tt_high_hot | +5.1% | +0.7 mV | +0.71% | +0.55% | 27.1 us | +13.8 us | 9.37 us | none |
| ss_low_cold | -5.1% | +3.9 mV | +1.04% | +2.27% | 7.0 us | +34.0 us | 9.05 us | none |
| ss_low_hot | +1.9% | -1.2 mV | +2.00% | +2.54% | 20.8 us | +20.1 us | 9.63 us | none |
| ss_high_cold | -4.2% | +8.2 mV | +0.50% | +1.18% | 20.6 us | +19.6 us | 8.88 us | wakeup_ref_spread |
| ss_high_hot | +2.5% | +2.0 mV | +0.62% | +1.25% | 25.0 us | +15.9 us | 9.59 us | none |
| ff_low_cold | -3.8% | +2.1 mV | +1.18% | +1.39% | 24.3 us | +16.5 us | 9.29 us | none |
| ff_low_hot | +11.1% | +4.7 mV | +2.61% | +1.17% | 25.9 us | +15.1 us | 8.36 us | none |
| ff_high_cold | -2.6% | +4.3 mV | +2.46% | +2.57% | 25.5 us | +15.4 us | 9.15 us | none |
| ff_high_hot | +11.8% | +7.0 mV | +0.65% | +0.36% | 21.7 us | +19.2 us | 8.21 us | none |
| sf_low_cold | -4.0% | +5.1 mV | +0.06% | +0.79% | 19.5 us | +21.3 us | 9.06 us | none |
| sf_low_hot | +3.2% | -0.9 mV | +1.24% | +1.32% | 24.9 us | +16.1 us | 9.54 us | none |
| sf_high_cold | -2.7% | +7.9 mV | +1.72% | +0.65% | 23.7 us | +17.3 us | 8.97 us | none |
| sf_high_hot | +4.2% | +1.9 mV | +0.29% | +0.12% | 26.1 us | +14.9 us | 9.41 us | none |
| fs_low_cold | -4.2% | +1.3 mV | +0.47% | +0.46% | 19.5 us | +21.3 us | 9.07 us | none |
| fs_low_hot | +6.5% | -0.2 mV | +3.33% | +1.91% | 25.6 us | +15.3 us | 9.06 us | none |
| fs_high_cold | -3.4% | +3.7 mV | +0.81% | +0.83% | 25.0 us | +15.9 us | 8.97 us | none |
| fs_high_hot | +6.8% | +2.3 mV | +1.53% | +0.86% | 27.4 us | +13.5 us | 8.89 us | none |

The bias lines are now within 3.4% at every crossing (4.4 to 6.9% at five crossings before) and the
precharge within 8.3 mV (10.02 mV at fs, 1.08 V, 70 C before), so the cascoded feed and the flatter cell
closed both crossing rows. The slow mode is 8.2 to 9.6 us everywhere. The spread between the wake-ups from
the rails and from the operating point misses at one crossing, ss at 1.32 V and 0 C (0.78 us, from vdda),
where four cold crossings missed by 0.66 to 0.86 us before; it stays in `signoff/pending`.

## Wake-up under mismatch

`make wakeup-mismatch` runs thirty fixed-seed mismatch samples of wakeup_ref (nitro_ref alone, extracted) at
ss_hot_low and at ff_cold_high, each judged against its own settled run, and `scripts/wakeup_mismatch.py`
reads the record two ways: every sample must wake within 50 us with ready after the output settled and the
precharge within 30 mV, and the mean plus three sigma of the longest of each sample's three wake-ups must
come before ready at 41.0 us.

### Record with the rebuilt cell and the composite mirror

One run of `make wakeup-mismatch MISMATCH_JOBS=3` on the committed circuit (K = 8 cell, 0.5/8 um mirror
units with MP1 and MP2 as composites), extracted, about 9 minutes a corner, no sample stopped. Wake-up is
the longest of the three wake-ups (operating point, vss, vdda), margin is ready at 41.0 us less it, and
precharge is the offset from the sample's own settled output at the release.

| Reading | ss_hot_low | ff_cold_high |
|---|---|---|
| Samples within 50 us, ready after settling, precharge within 30 mV | 30 of 30 | 30 of 30 |
| Longest wake-up | 31.4 us (sample 22) | 32.7 us (sample 22) |
| Least ready margin | 9.6 us | 8.3 us |
| Largest precharge error | 20.4 mV | 25.7 mV |
| Largest bias-line error | 22.2% | 22.6% |
| Wake-up, mean and sigma | 16.5 and 7.7 us | 21.5 and 7.3 us |
| Wake-up, mean plus three sigma | 39.7 us, before ready | 43.4 us, after ready (missed) |
| Precharge error, mean plus three sigma | 25.1 mV | 36.2 mV |
| Bias-line error, mean plus three sigma | 21.8% | 32.4% |

| Sample | ss_hot_low: wake-up | margin | precharge | bias | ff_cold_high: wake-up | margin | precharge | bias |
|---|---|---|---|---|---|---|---|---|
| 1 | 25.4 us | 15.6 us | -4.9 mV | 11.5% | 29.1 us | 11.9 us | +1.3 mV | 9.9% |
| 2 | 24.6 us | 16.4 us | -10.1 mV | 6.0% | 27.5 us | 13.5 us | -3.6 mV | 2.7% |
| 3 | 8.4 us | 32.6 us | +7.6 mV | 2.7% | 23.3 us | 17.7 us | +12.1 mV | 1.8% |
| 4 | 23.1 us | 17.9 us | -9.1 mV | 5.3% | 26.4 us | 14.6 us | -3.0 mV | 1.6% |
| 5 | 9.4 us | 31.6 us | +7.8 mV | 4.5% | 21.7 us | 19.3 us | +12.1 mV | 8.2% |
| 6 | 25.5 us | 15.5 us | -5.7 mV | 8.5% | 28.1 us | 12.9 us | +0.6 mV | 5.2% |
| 7 | 7.0 us | 34.0 us | +3.7 mV | 2.6% | 19.2 us | 21.8 us | +10.8 mV | 11.6% |
| 8 | 10.9 us | 30.1 us | +14.7 mV | 4.7% | 21.9 us | 19.1 us | +21.1 mV | 11.7% |
| 9 | 11.5 us | 29.5 us | +12.2 mV | 5.9% | 10.5 us | 30.5 us | +17.2 mV | 14.2% |
| 10 | 26.1 us | 14.9 us | -11.0 mV | 7.6% | 30.1 us | 10.9 us | -5.5 mV | 3.8% |
| 11 | 3.8 us | 37.2 us | +1.8 mV | 4.2% | 25.1 us | 15.9 us | +4.8 mV | 3.8% |
| 12 | 10.9 us | 30.1 us | +10.8 mV | 7.4% | 10.7 us | 30.3 us | +18.3 mV | 17.5% |
| 13 | 15.1 us | 25.9 us | +19.3 mV | 13.0% | 12.9 us | 28.1 us | +24.0 mV | 19.5% |
| 14 | 15.9 us | 25.1 us | +20.2 mV | 12.7% | 15.9 us | 25.1 us | +25.7 mV | 22.6% |
| 15 | 22.0 us | 19.0 us | -6.7 mV | 5.4% | 25.7 us | 15.3 us | -0.5 mV | 1.9% |
| 16 | 24.2 us | 16.8 us | -5.4 mV | 4.3% | 29.1 us | 11.9 us | -0.5 mV | 9.1% |
| 17 | 15.2 us | 25.8 us | +12.0 mV | 14.0% | 12.5 us | 28.5 us | +15.9 mV | 22.4% |
| 18 | 28.1 us | 12.9 us | -8.1 mV | 14.6% | 32.1 us | 8.9 us | -5.0 mV | 14.4% |
| 19 | 7.9 us | 33.1 us | +6.4 mV | 7.2% | 18.9 us | 22.1 us | +14.0 mV | 17.7% |
| 20 | 12.2 us | 28.8 us | +17.0 mV | 4.3% | 19.8 us | 21.2 us | +20.3 mV | 11.2% |
| 21 | 28.0 us | 13.0 us | -14.9 mV | 15.1% | 30.5 us | 10.5 us | -9.9 mV | 14.3% |
| 22 | 31.4 us | 9.6 us | -20.4 mV | 22.2% | 32.7 us | 8.3 us | -12.6 mV | 22.5% |
| 23 | 11.7 us | 29.3 us | +13.3 mV | 6.7% | 11.5 us | 29.5 us | +21.3 mV | 16.2% |
| 24 | 10.7 us | 30.3 us | +9.6 mV | 4.9% | 20.8 us | 20.2 us | +16.5 mV | 12.2% |
| 25 | 23.6 us | 17.4 us | -10.0 mV | 4.7% | 27.1 us | 13.9 us | -4.3 mV | 1.5% |
| 26 | 11.0 us | 30.0 us | +13.5 mV | 2.5% | 11.6 us | 29.4 us | +23.6 mV | 12.0% |
| 27 | 13.3 us | 27.7 us | +15.4 mV | 11.7% | 12.5 us | 28.5 us | +23.0 mV | 21.9% |
| 28 | 10.9 us | 30.1 us | +9.9 mV | 8.3% | 9.5 us | 31.5 us | +15.7 mV | 16.1% |
| 29 | 18.3 us | 22.7 us | +7.1 mV | 2.6% | 24.3 us | 16.7 us | +14.6 mV | 2.4% |
| 30 | 8.8 us | 32.2 us | +6.7 mV | 4.4% | 23.2 us | 17.8 us | +14.0 mV | 3.4% |

Every sample meets its limits, so the eight CI samples of each corner (the first eight seeds) do too. The
mean plus three sigma at ff_cold_high comes 2.4 us after ready. The spread is not the decay of a few large
errors: on the extracted macro every wake-up carries the step that the release of boost couples into the
bias lines and vref (Open points), so the nominal wake-up is 20.8 us at ss_hot_low and 25.5 us at
ff_cold_high against 4 to 7 us on the schematic, and a sample whose errors add to that step takes 23 to
33 us. The attempts so far:

| Attempt | Samples | ff_cold_high: longest, mean plus three sigma | ss_hot_low: longest, mean plus three sigma |
|---|---|---|---|
| first cell (K = 2), 1/16 um mirror | 30 | 54.9 us, not computed | 48.5 us, not computed |
| 0.5/8 um mirror units (slow mode 7 us) | 8 | 31.0 us, 46.3 us | not run |
| K = 8 cell, single 0.5/8 um MP1 and MP2 | 8 | 31.4 us, 33.7 us | 29.4 us, 34.2 us (two samples past 30 mV of precharge) |
| K = 8 cell, composite MP1 and MP2 (committed) | 30 | 32.7 us, 43.4 us | 31.4 us, 39.7 us |

The eight-sample figures rest on a sigma from eight values and different seeds' devices (the composite adds
devices, so the same seed draws other values), so they are not comparable with the thirty. The levers left
are the shielding of the quiet nets in the redraw, which removes the release step itself, and N_READY = 44,
which the plan holds in reserve. The miss stands in `signoff/pending`.

### Record with the first cell

One run on the extracted netlist of the first boost cell (K = 2) with the 1/16 um mirror units, three
simulations at a time, no sample stopped. The script then printed only the worst of each figure:

| Figure | ss_hot_low, 30 samples | ff_cold_high, 30 samples |
|---|---|---|
| Wake-up, en to within 0.5% | 5.2 to 48.5 us | 7.0 to 54.9 us (3 over 50 us) |
| Ready at 41.0 us before the output settled | 3 samples, by up to 7.6 us | 9 samples, by up to 14.1 us |
| Precharge error against the sample's own settled output | 0.6 to 32.2 mV (1 over 30 mV) | 1.5 to 33.9 mV (2 over 30 mV) |
| Bias lines at the release, worse of the two | 0.3 to 31.7% | 1.1 to 42.3% |
| Settled output | 584.9 to 604.1 mV | 413.7 to 434.6 mV |

The precharge spread is as the plan's budget has it (6 mV of VREF sigma and 2% of feed, 30 mV at three
sigma), but the bias lines are not: the cell's current against the main loop's I_P carries the mismatch
of both loops' pairs (each V_R is a weak-inversion difference of about 25 mV, with 20 um2 and 48 um2 of pair
gate), so the bias lines miss by up to 42%, far past the plan's 4%, and every slow wake-up in the table
pairs a large precharge error with a large bias-line error. Sizing the main pair for the bias lines, a trim,
or N_READY = 44 are the levers; none was tried here. The CI's eight samples at each corner are the first
eight of these.

### Earlier record (first boost references)


Under mismatch the bench's independent reference instance draws its own devices, so its settled output
differs from the macro's by about 1% at one sigma and can't judge a 0.5% band. `make wakeup-mismatch` runs
eight fixed-seed samples of the wakeup bench at ss_cold (`-j 3`) and `scripts/wakeup_mismatch.py` takes
each sample's own vref at 155 us as its settled value. It refuses a sample whose output still moves more
than 0.05% over its last 50 us or whose I_P is under 5 nA, and counts a run that stopped or left no data
as a failed sample.

The run below is on the extracted netlist of the drawn macro, with the listed-corner bench clock and the
sign-off's charge tolerance (the committed state of `signoff/nitro.toml`). Samples 1 to 5 ran under the
make target; the target was cut off by a restart of the machine while samples 6 to 8 were running, and
those three were rerun from the same generated decks (same seeds, same `.spiceinit`) with ngspice by hand,
then judged with the others by `scripts/wakeup_mismatch.py`. About 33 minutes a sample, three at a time.

| Sample | Precharge error | Wake-up | Settled output | Drift over last 50 us | I_P |
|---|---|---|---|---|---|
| 1 | -39.6 mV (-6.63%) | 27.4 us | 597.2 mV | 0.0014% | 12.25 nA |
| 2 | -38.0 mV (-6.34%) | 24.6 us | 600.1 mV | 0.0010% | 13.06 nA |
| 3 | -49.2 mV (-8.27%) | 37.4 us | 595.6 mV | 0.0027% | 13.32 nA |
| 4 | -44.7 mV (-7.51%) | 30.0 us | 594.6 mV | 0.0017% | 13.20 nA |
| 5 | -39.3 mV (-6.53%) | 25.0 us | 601.7 mV | 0.0011% | 12.88 nA |
| 6 | -35.8 mV (-6.06%) | 24.4 us | 591.1 mV | 0.0011% | 12.61 nA |
| 7 | -39.3 mV (-6.56%) | 24.7 us | 599.6 mV | 0.0011% | 12.64 nA |
| 8 | -36.9 mV (-6.20%) | 28.2 us | 594.7 mV | 0.0016% | 13.04 nA |

No sample stopped. The longest wake-up is 37.4 us (sample 3), 4.1 us before ready at 41.5 us, and the
largest precharge error -49.2 mV, inside the plan's 70 mV budget. The nominal ss_cold run of the same
target gave 25.7 us and a precharge 39.1 mV low. Over the samples the precharge error runs from -35.8 to
-49.2 mV and the wake-up from 24.4 to 37.4 us; which devices set that spread was not run. Mismatch and
the supply slope of the precharge (Crossings) draw on the same margin before ready.

The first cut's run of this target, on the schematic with the PULSE clock, lost samples 4 and 7 to
"timestep too small" at a clock edge; the next section has the cause. With the listed clock no sample
stopped.

## Boost cell under mismatch

The boost cell of Boost feed set its current with a K = 2 pair, so its V_R was only 21 to 30 mV and a
millivolt of offset in the pair, the mirror or the gate stacks moved the feed by several percent. We
rebuilt it around a K = 8 pair and grew the devices that the one-sigma shifts below pointed at. The cell
now runs at about 41 I_P (561 nA in a mirror unit at tt) instead of 55 I_P, and the replicas that it feeds
were resized for the lower current.

| Part | Before (48b98cb) | Now | Reason |
|---|---|---|---|
| pair | 2 + 4 units of 5/2 um, K = 2 | 2 + 16 units of 8/1.25 um, K = 8 | V_R of 55 to 76 mV, and the shorter unit keeps the feed flat at ff from 0 to 70 C |
| MR bank | 11 5/6 MR units | 3 1/2 MR units | re-centred for the larger V_R |
| gate stacks | 3 strings of 4 units of 0.15/0.7 um on 3 mirror units, 1.26 um2 | 6 strings of 4 units of 0.15/1.53 um on 5 mirror units, 5.51 um2 | matching, with the length that flattens the feed over temperature |
| vref replica | 2 strings of 4 units of 0.15/0.48 um on 2 mirror units, 0.58 um2 | 4 strings of 7 units of 0.15/0.57 um on 3 mirror units, 2.39 um2 | matching, with the length that centres the precharge at tt |
| nbias feed | 5 mirror units in series into 10 M1 units | 4 mirror units in series and a PMOS cascode into 9 M1 units | the chain's drain voltage no longer follows vdda, and the counts follow the lower cell current |
| pbias sinks | 8 units of 2/8 um under 2 cascodes of 1/4 um | 8 units of 2/8.3 um under 2 cascodes of 1.25/4 um | pbias centred between ss and ff and between 0 and 70 C at ff |

The mirror units stay at 1/2.5 um. The cell starts in 0.36 to 0.49 us at the five corners against 0.05 to
0.99 us before (boost_start, schematic), because cell_gate now carries a third of the MR gate area and charges from five mirror units. While boost
is high nitro_boost draws about 4.9 to 6.1 uA at ss_cold, tt and ff_hot, 0.4 to 0.6 uA more than before
(scratch deck of nitro_boost alone, schematic).

### Tracking

The sizes were found with a scratch deck of nitro_ref alone that repeats wakeup_ref's wake-up from the
operating point (en at 1 us, boost for 7 us) and takes the settled values from the same run at 150 us. On
the schematic at tt it gives the bench's op-run figures within 0.001 mV and 0.001%, and two crossings run
by the bench itself (tt at 1.08 and 1.32 V, 0 C) agree with it as well. Over the 25 cases (the five
corners, and every process at both supply ends and both temperature ends) the feed in a mirror unit is
now 40.3 to 42.3 times I_P, against 52.8 to 58.0 before, the precharge lands -3.5 to +8.4 mV from the
settled output (-10.4 to +6.6 mV before), pbias -3.3 to +2.6% (-6.8 to +5.5%) and nbias -2.8 to +2.4%
(-5.9 to +4.5%). The largest precharge error is at ss, 1.32 V, 0 C, which is not a sign-off corner.

The gate stacks and the replica must stay 0.15 um wide. They share the narrow-width threshold of the MR
units and of M4, and wider units lose it. With 0.3 um stack units the feed at 1.08 V and 0 C was 17 I_P
at ss and 27 I_P at ff, and a 0.3 um replica spread the precharge over 45 mV against 11 to 13 mV at
0.15 um (scratch DC deck of candidate stacks at each case's feed and settled VREF). Their area therefore
grows by strings of narrow units, and each string's middle nodes get a clamp on pre_n like the old ones.

wakeup_ref at the five corners, with `--samples 0`:

| Corner | Wake-up | Ready margin | Spread | Precharge error | pbias | nbias | Feed | Slow mode |
|---|---|---|---|---|---|---|---|---|
| tt, schematic | 2.99 us | 38.01 us | 0.016 us | 0.08 mV | 0.22% | 0.59% | 561.0 nA | 6.58 us |
| ss_cold, schematic | 7.49 us | 33.48 us | 0.026 us | 4.68 mV | 1.30% | 2.41% | 532.5 nA | 6.31 us |
| ff_hot, schematic | 7.01 us | 33.99 us | 0.000 us | 5.23 mV | 0.85% | 0.32% | 627.1 nA | 6.46 us |
| ss_hot_low, schematic | 9.87 us | 31.13 us | 0.003 us | 2.36 mV | 2.38% | 2.75% | 571.8 nA | 7.01 us |
| ff_cold_high, schematic | 7.01 us | 33.99 us | 0.000 us | 3.88 mV | 2.65% | 2.40% | 546.5 nA | 6.51 us |
| tt, extracted | 23.51 us | 17.39 us | 0.100 us | 0.10 mV | 0.17% | 0.49% | 561.0 nA | 7.56 us |
| ss_cold, extracted | 7.00 us | 34.00 us | 0.000 us | 4.17 mV | 1.30% | 2.61% | 532.5 nA | 7.46 us |
| ff_hot, extracted | 21.21 us | 19.71 us | 0.079 us | 5.31 mV | 0.73% | 0.15% | 627.1 nA | 6.88 us |
| ss_hot_low, extracted | 21.05 us | 19.87 us | 0.079 us | 2.46 mV | 2.29% | 2.68% | 571.8 nA | 8.07 us |
| ff_cold_high, extracted | 24.49 us | 16.35 us | 0.160 us | 3.91 mV | 2.76% | 2.56% | 546.5 nA | 7.46 us |

Every row of wakeup_ref is met at the five corners on both netlists. On the extracted macro the precharge
lands 0.10 mV from the settled output at tt, against 4.2 to 5.2 mV before. The long extracted wake-ups are
the coupling step at the release (Open points), which this change does not touch.

### Supply

At tt from 1.08 to 1.32 V (scratch deck, schematic) nbias now moves from -0.8 to +0.3% at 0 C and from
-1.7 to -0.7% at 70 C, against -4.8 to -1.5% and -1.0 to +1.9% before. The precharge moves from +2.3 to
+4.9 mV and from -3.5 to -0.8 mV, against -4.6 to +0.1 mV and -8.4 to -3.2 mV. Most of the old slope was
the cell's own current, not its copies. Measured in the mirror diode of nitro_boost alone, that current
rose 4.9% over the supply range with K = 2 and rises 2.5% now. Against the diode, the vref copy gains 0.8%
and the nbias chain 0.1% with its cascode (0.2% before, when its 12.5 um of length alone held it).

The cascode holds the chain's drain 0.25 to 0.37 V below cell_top at the five corners. Its gate, pe_bias,
sits a 0.15/5 um diode's drop below cell_top, fed by a 5/1 um sink on cell_n. Holding the chain at the
diode's own V_SD (0.45 to 0.55 V) would leave the cascode about 0.07 V at ss_cold, where cell_top is
1.07 V and sink_gate 0.45 V, too little to keep it saturated.

The vref copy has no cascode. At ss_hot_low its V_SD is 0.475 V against the diode's 0.534 V and a V_DSsat
of 0.193 V (PSP's vdss, nitro_boost alone, schematic). With the replica stack's threshold raised by three
sigma (7.6 mV) the replica sits at 0.600 V and the copy's V_SD at 0.468 V, still 0.27 V above V_DSsat. The
lower cell current closed the gap to the diode at ss_hot_low from 97 mV (0.476 against 0.573 V) to 59 mV.
We added no drop in the diode branch. A fixed drop can match the two only at one supply, and at 1.32 V
the copy sits up to 0.43 V above the diode whatever the drop, so the copy's 0.8% over the supply range
stays either way.

### One sigma of each group

A copy of the scratch deck above put a DC source in series with the gates of one group at a time, equal
to one sigma of the threshold of that group's combined gate area (A_VT of 3.9 mV um for the lv NMOS and
2.2 mV um for the lv PMOS), in the direction that raises the threshold's magnitude. The table gives the
shift of the bias lines and of the precharge, each against its own settled value, on the schematic at tt.
The width spread of the 0.15 um units is not in it.

| Group | Area before / now | Sigma before / now | pbias, nbias before | pbias, nbias now | Precharge before / now |
|---|---|---|---|---|---|
| cell mirror diode | 2.5 / 2.5 um2 | 1.39 / 1.39 mV | +6.7, +6.6% | +4.8, +4.8% | +7.8 / +6.1 mV |
| its copy on the M1 side | 2.5 / 2.5 um2 | 1.39 / 1.39 mV | -3.6, -3.6% | -1.3, -1.3% | -4.4 / -1.7 mV |
| cell pair, M1 side | 20 / 20 um2 | 0.87 / 0.87 mV | +6.6, +6.5% | +2.3, +2.3% | +7.8 / +2.9 mV |
| cell pair, M2 side | 40 / 160 um2 | 0.62 / 0.31 mV | -4.7, -4.6% | -0.8, -0.8% | -5.7 / -1.1 mV |
| cell gate stacks | 1.26 / 5.51 um2 | 3.47 / 1.66 mV | +3.2, +3.2% | +1.4, +1.4% | +3.8 / +1.7 mV |
| gate-stack copies | 7.5 / 12.5 um2 | 0.80 / 0.62 mV | -1.0, -1.0% | -0.9, -0.9% | -1.2 / -1.2 mV |
| cell MR bank | 19.2 / 6.0 um2 | 0.89 / 1.59 mV | -0.7, -0.6% | -1.2, -1.2% | -0.8 / -1.5 mV |
| cell cascode | 5 / 5 um2 | 1.74 / 1.74 mV | -0.4, -0.4% | -0.2, -0.1% | -0.4 / -0.2 mV |
| vref copy | 5 / 7.5 um2 | 0.98 / 0.80 mV | 0.0, 0.0% | 0.0, 0.0% | -1.1 / -1.1 mV |
| nbias feed chain | 12.5 / 10 um2 | 0.62 / 0.70 mV | -0.6, -0.6% | -0.7, -0.7% | 0.0 / 0.0 mV |
| vref replica | 0.58 / 2.39 um2 | 5.14 / 2.52 mV | +0.1, 0.0% | +0.1, 0.0% | +4.8 / +2.4 mV |
| main loop M1 | 16 um2 | 0.98 mV | -2.1, -4.7% | -2.1, -4.7% | +1.9 / +1.9 mV |
| main loop M2 | 32 um2 | 0.69 mV | +3.1, +3.1% | +3.1, +3.1% | +2.3 / +2.3 mV |
| main loop MP1 | 4 um2 | 1.10 mV | +1.7, +3.9% | +1.7, +3.9% | -1.6 / -1.6 mV |
| main loop MP2 | 4 um2 | 1.10 mV | -5.9, -5.9% | -5.9, -6.0% | -4.6 / -4.6 mV |
| main loop MR1 | 4.8 um2 | 1.78 mV | +0.8, +0.8% | +0.8, +0.8% | +0.6 / +0.6 mV |
| root sum, cell and its copies | | | 11.6, 11.5% | 6.0, 6.0% | 13.8 / 7.5 mV |
| root sum, main loop | | | 7.2, 9.1% | 7.2, 9.1% | 5.7 / 5.7 mV |
| root sum, all groups | | | 13.7, 14.6% | 9.4, 10.9% | 15.7 / 9.7 mV |

The cell's share fell from 11.6% to 6.0% a sigma, and the main loop's 7.2 to 9.1% is now the larger one,
as the plan expected. The mirror diode is the largest term left in the cell, 4.8% against the plan's
estimate of 2.3%. Its offset moves every copy against it, and through the gate-stack copies and the pair
ratio it moves the cell's current as well. A larger diode unit would cut it, at the cost of the start
time. The root sum leaves out VREF's own mismatch (the core's pairs), which the precharge error also
carries.

### Mismatch samples

Eight fixed-seed mismatch samples of wakeup_ref at ff_cold_high on the extracted macro
(`signoff sim signoff/nitro.toml wakeup_ref --corner ff_cold_high --samples 8 -j 2`):

| Sample | Wake-up | Ready margin | Precharge error | pbias | nbias | Feed | I_P |
|---|---|---|---|---|---|---|---|
| 1 | 25.23 us | 15.67 us | 4.71 mV | 9.91% | 10.65% | 551.7 nA | 15.53 nA |
| 2 | 24.59 us | 16.27 us | 4.39 mV | 0.07% | 2.82% | 534.1 nA | 13.39 nA |
| 3 | 23.97 us | 16.86 us | 5.22 mV | 2.51% | 6.13% | 583.7 nA | 12.96 nA |
| 4 | 25.54 us | 15.38 us | 1.94 mV | 12.57% | 9.12% | 567.8 nA | 16.04 nA |
| 5 | 28.60 us | 12.36 us | 27.46 mV | 23.23% | 18.48% | 483.3 nA | 15.42 nA |
| 6 | 31.36 us | 9.63 us | 23.89 mV | 16.24% | 14.69% | 453.9 nA | 13.57 nA |
| 7 | 24.45 us | 16.39 us | 4.96 mV | 5.95% | 13.28% | 535.3 nA | 12.14 nA |
| 8 | 24.84 us | 16.03 us | 11.90 mV | 3.46% | 11.00% | 544.9 nA | 14.31 nA |

Every sample meets the three mismatch rows there, with the bias lines at most 23.2% off and the
precharge at most 27.5 mV. On the previous cell the eight samples of the README's clean-clone run
at this corner reached 52.5 us and 30.8 mV (`signoff/pending`). The thirty-sample record of `make wakeup-mismatch` was not run again.

The same eight seeds at ss_hot_low, extracted
(`signoff sim signoff/nitro.toml wakeup_ref --corner ss_hot_low --samples 8 -j 2`):

| Sample | Wake-up | Ready margin | Precharge error | pbias | nbias | Feed | I_P |
|---|---|---|---|---|---|---|---|
| 1 | 22.81 us | 18.14 us | 0.04 mV | 10.53% | 11.41% | 579.4 nA | 16.00 nA |
| 2 | 21.96 us | 18.67 us | 9.74 mV | 3.44% | 1.26% | 572.6 nA | 14.50 nA |
| 3 | 19.65 us | 21.25 us | 0.81 mV | 1.41% | 0.09% | 598.2 nA | 13.86 nA |
| 4 | 24.90 us | 16.05 us | 9.85 mV | 14.58% | 12.14% | 586.5 nA | 16.70 nA |
| 5 | 28.33 us | 12.64 us | 31.93 mV | 22.98% | 19.71% | 509.3 nA | 16.07 nA |
| 6 | 29.41 us | 11.56 us | 31.73 mV | 18.25% | 16.87% | 481.8 nA | 14.54 nA |
| 7 | 21.15 us | 19.77 us | 7.69 mV | 0.92% | 5.89% | 565.8 nA | 13.35 nA |
| 8 | 21.93 us | 18.99 us | 7.01 mV | 5.40% | 11.25% | 582.1 nA | 15.23 nA |

Every sample wakes within 29.4 us with ready at least 11.6 us later, but samples 5 and 6 precharge 31.9
and 31.7 mV low, past the 30 mV of wakeup_ref_precharge_mismatch (0.6 to 26.3 mV on the previous cell).
Both draw a feed 11 to 16% below the nominal 572 nA and are also the two worst samples at ff_cold_high.
The one-sigma root sum above gives 9.7 mV at tt before VREF's own mismatch, so about 30 mV at three sigma.
The mirror diode's 6.1 mV a sigma and MP2's 4.6 mV are the largest terms, and a diode of more area is the
next lever for the cell.

### Failures

| What failed | Cause | Fix |
|---|---|---|
| K = 8 on the old 5/2 um pair units and 0.7 um stacks: the feed was 45.6 to 57.7 I_P over the 25 cases and fell 11 to 17% from 0 to 70 C (scratch deck, schematic) | a DC deck of the pairs alone, with ideal currents that follow I_P, showed V_R rising 27% from 0 to 70 C at K = 8 against 31 to 43% for the main loop's V_R1 at K = 2, and the gate-stack feedback nearly doubles the difference | 8/1.25 um pair units, 1.53 um stack units and a bank of three and a half MR units |
| Gate stacks ending on cell_r instead of vss, to lift cell_gate by V_R: the feed still fell 8% from 0 to 70 C | the stacks' current then runs through the bank and changes the cell's loop gain with it | dropped |
| A bank of two and a half MR units settled the cell at 20 I_P, not the 31 I_P that scaling the bank would give | cell_gate's feedback steepens as the bank's overdrive falls | three and a half units, and the bank should not shrink much below three |
| pbias 6.4% apart between ff at 0 C and 70 C with two 1/4 um sink cascodes, and three of them lifted ff at 70 C by 6% | the pbias replica's sinks sit near the edge of saturation at ff and 70 C, so their drain voltage sets pbias there | two 1.25/4 um cascodes, and sinks of 2/8.3 um to centre pbias |
| A cascode on the M1-side copy, biased from pe_bias, left the supply slope as it was and widened the feed's spread by 2% | the slope is in the cell's M2 side and gate stacks, not in that copy | dropped |

## Lost clock breakpoints and "timestep too small"

The wakeup bench stopped three times with "timestep too small" on the schematic, each time at the start of
a rising clock edge: at ss, 1.08 V, 0 C with best-case resistors and capacitors (61.5 us, named node
`xdut.xseq.count_2`), and in fixed-seed mismatch samples 4 and 7 at ss_cold (36.5 us, node `en`, and
72.5 us, node `count_2`). The same decks without mismatch run at tt, ss_cold and ff_hot. We reran the three
generated decks by hand with ngspice and found one chain of events behind all of them.

1. ngspice 45 finds a PULSE source's next breakpoint by folding the accepted time into its period,
   floor((t - td) / per). When the time point that lands on a rise start rounds to just under a whole
   period, the source thinks it is at the end of the previous period and asks for a breakpoint about
   1e-21 s ahead instead of the end of the rise 1 ns ahead. In plain double arithmetic 18 of the 155 rise
   starts from 0.5 us to 154.5 us fold this way, 61.5 us among them. The exact landing time depends on the
   whole step history, so any change to the analog part (a mismatch draw, a passive corner) moves which
   edge is hit.
2. The first step after the breakpoint is then a tenth of the 0.1 us step before it, 10 ns, and carries the
   whole 1 ns edge. In each stopped run this was the only rise without a time point at its end (36.51 us,
   61.51 us and 72.51 us were the first attempts). All ten flops switch inside one backward-Euler step.
3. The PSP model is compiled through OSDI and has no Newton voltage limiting. In that step the iteration
   ran away (flop inner nodes at -4.9 V, then node voltages of 25 to 350 V spreading into the macro) and
   ended in NaN currents. We saw this with a logging shim around the PSP library in a scratch build.
4. ngspice retries a failed step at an eighth of its size, but starts Newton from the last iterate, and
   OSDI devices have no predictor of their own. Every retry from 1.25 ns down to the minimum step of 1e-18 s
   (1e-11 of the 0.1 us maximum step) started from NaN and failed. The node that ngspice names is the last
   one that failed a finite convergence test, so `en` and `count_2` are incidental.

Raising the Newton limit to 100 iterations (`itl4=100`) gave the same stop at the same time point, as
expected from a NaN start. Mismatch does not act on the sequencer here, since its cells run on device copies
made from the kit's library without mismatch (`scripts/logic_models.py`). Only the analog devices vary,
and they change the step history.

A PWL source lands on each listed corner exactly (the difference of two nearby times is exact) and finds
the next corner by comparison, so no period is folded. `scripts/bench_clock.py` writes the clock this way
(`tb/bench_clock.spice`, the same waveform as the PULSE source: rise at 0.5 us, 1 ns edges, 1 us period, to
400 us). With only the clock line changed, the three stopped decks ran to 155 us with a time point at every
corner of every edge (scratch reruns of the first cut's schematic, about 18 minutes each). The ss run with
best-case passives then gave:

| Figure | ss, 1.08 V, 0 C, best-case passives, first cut |
|---|---|
| Wake-up to within 0.5% | 26.0 us |
| Ready after settling | 15.5 us |
| Output error at ready | 0.16% |
| Precharge error at boost release | 23.0 mV |
| Settled output | 630.3 mV |
| Bias current I_P | 15.0 nA |

The wakeup and cycle benches now use the listed clock. The iq bench has no clock any more, since it runs
nitro_ref alone.

## Real-number model

`model/nitro_ref_model.sv` keeps nitro_ref's ports with a real vref and idda, and reads 28 parameters per
corner from a text file (`+nitro_params=`). The settled output is a quadratic in temperature. While boost is
high vref rises in two parts: a fast rise on the boost path and the replica's slow tail, which at ss_cold
still creeps 9 mV in the last 4 us of boost. After the release the model has two states, as the transistors
do. With x the distance of vref from its settled value and b the distance of the loop's target from it:

    C dx/dt = g (b - x) + e        tau_b db/dt = kappa x - b        e = e_0 exp(-t / tau_e)

The current into vref is limited by the drive that the loop gives at that level while vref is below its
settled value, so a far precharge slews. At the release vref takes a charge step q / C, b starts where the
bias-line replicas left the loop (b_release) and the loop adds a current excess e_0 that decays. The fast and
slow modes of the transistors (3.2 to 3.7 us and 15 to 18 us) are the two eigenmodes of this pair of
equations, and b carries the bias lines' error at the release, which decays only with the slow mode.

`tb/model_bench.py` takes every parameter from short runs of nitro_ref alone at the bench's corner, on the
netlist that signoff hands it (the extracted one), and never from a wake-up time. The runs are in `tb/model/`.

| Run | Parameters |
|---|---|
| settle: boosted wake-up at 0, 17.5, 35, 52.5 and 70 C, 300 us each | quadratic through 0, 35 and 70 C; the other two points check it |
| step: 1 nA into the settled vref at 250 us for 100 us, en low at 350 us | C, g, kappa and tau_b from a two-exponential fit (slopes, amplitudes and final value), on- and off-current |
| precharge: vref while boost is high | fast time constant, and the tail's level, amplitude and time constant through the last three points 1 us apart |
| release: vref held at its precharge level across the release | charge step, and b_release, e_0 and tau_e by least squares with g, kappa and tau_b from the step run |
| drive: vref held at 0.1, 0.3, 0.6 and 0.9 of its settled value | drive current at each level |
| wake: boosted wake-up with 2 pF, en at 1 us, boost released at 8.5 us | the transistors' wake-up and settling after release, which the model is compared with |

The bench then runs the model with the RTL of nitro_seq in Icarus (`tb/model_tb.sv`, en at 1 us, en low again
at 150 us) and prints the model's and the transistors' wake-up, their settling from the release to within
0.5%, the settled output at each temperature point, and the power-down current. A run that ends early, a
reference that has not settled (0.05% over its last 50 us, or I_P under 5 nA) and a parameter file with a
missing or garbled line all fail. The bench also compares its parameters with the committed
`model/params/CORNER.txt` that the sequencer's bench reads: a parameter more than 2% away (of the larger
value, or of a floor for parameters that sit near zero) fails model_params_current, and a file of other
parameters counts as 100%. `make model-params` writes the five files.

### Figures

`make model-params` on the extracted netlist (five corners) and `make monitor` (sf and fs at 1.2 V and 27 C),
both on 2026-12-25. Wake-up is en to within 0.5% for good; settling is from the release of boost.

| Corner | Wake-up, model | Wake-up, transistors | Difference | Settling, model | Settling, transistors | Difference |
|---|---|---|---|---|---|---|
| tt | 27.1 us | 24.5 us | 10.5% | 19.6 us | 17.0 us | 14.8% |
| ss_cold | 6.3 us | 6.3 us | 0.9% | 0 | 0 | 0 |
| ff_hot | 34.5 us | 34.0 us | 1.5% | 26.9 us | 26.5 us | 1.8% |
| ss_hot_low | 8.6 us | 8.5 us | 1.3% | 1.06 us | 1.00 us | 6.4% |
| ff_cold_high | 31.8 us | 30.6 us | 4.1% | 24.3 us | 23.1 us | 5.2% |
| sf (monitor) | 4.0 us | 3.4 us | 17.0% | 0 | 0 | 0 |
| fs (monitor) | 32.8 us | 28.3 us | 16.0% | 25.3 us | 20.8 us | 21.5% |

At ss_cold and sf the precharge lands inside the band before the release, so both settle in zero time and
the wake-up is the precharge's own.

| Corner | Fast mode | Slow mode (share) | C | g | kappa | tau_b | Step at release | b_release | e_0, tau_e |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.52 us | 17.2 us (32%) | 2.41 pF | 637 nS | 0.199 | 12.8 us | -3.7 mV | -7.6 mV | 7.9 nA, 3.1 us |
| ss_cold | 3.45 us | 16.7 us (30%) | 2.41 pF | 654 nS | 0.187 | 12.7 us | -2.7 mV | -6.7 mV | 6.3 nA, 3.7 us |
| ff_hot | 3.18 us | 15.3 us (39%) | 2.40 pF | 685 nS | 0.237 | 10.6 us | -5.4 mV | -11.4 mV | 6.2 nA, 3.7 us |
| ss_hot_low | 3.75 us | 17.8 us (33%) | 2.41 pF | 595 nS | 0.201 | 13.2 us | -2.8 mV | -5.0 mV | 6.7 nA, 3.1 us |
| ff_cold_high | 3.47 us | 17.3 us (32%) | 2.42 pF | 649 nS | 0.202 | 12.8 us | -5.1 mV | -7.9 mV | 7.5 nA, 3.1 us |

b_release of -5 to -11 mV is the bias lines' step at the release on the extracted macro (open points), seen
by the output as a target 5 to 11 mV low that relaxes with tau_b. The two-exponential fit leaves 0.6 to
0.7 uV rms on the 1.9 mV step.

| Corner | Settled output, worst of 0 to 70 C and the corner's temperature | Power-down current, model | Power-down current, transistors 80 to 100 us after en fell | Difference |
|---|---|---|---|---|
| tt | 0.040% | 0.733 nA | 0.675 nA | 8.7% |
| ss_cold | 0.019% | 0.133 nA | 0.119 nA | 12.0% |
| ff_hot | 0.013% | 6.66 nA | 6.71 nA | 0.7% |
| ss_hot_low | 0.019% | 0.463 nA | 0.429 nA | 8.0% |
| ff_cold_high | 0.013% | 1.83 nA | 1.69 nA | 8.0% |
| sf (monitor) | 0.019% | 0.838 nA | 0.805 nA | 4.1% |
| fs (monitor) | 0.030% | 0.800 nA | 0.635 nA | 26.0% |

The model's power-down current is the step run's 20 to 40 us after en fell, and at fs the transistors' still
falls by a fifth after that, so the model's single figure misses the later window there. At fs the settling
after release also misses 20% (21.5%). Both are outside CI and recorded here.

A trivial model, a step from the precharge to the settled value at the release, gives a wake-up of 7.5 us at
tt against the transistors' 24.5 us (69%) and no settling against 17.0 us (100%), so it fails both rows; the
recorded tt runs are kept as a test case (`tests/cases/model/tt`, `tests/test_model_bench.py`), where the
committed model passes (10.3% and 14.2% on the resampled traces). The committed parameters of the one-mode
model (23 parameters of other names) gave model_params_current 100% at every corner before the files were
written again.

| What failed | Cause | Fix |
|---|---|---|
| The one-mode model missed the transistors' wake-up by 50.7% at tt (25.2% at ss_cold, 36.1% at ff_hot) | after the release the bias lines sit 4 to 5% low on the extracted macro and recover only through the loop's slow mode, which that model left out, while its excess term decayed in 1 to 3 us | the two-state model above, with b_release from the held release run |
| Three earlier two-state models, tried in a scratch Python copy of the equations, broke ss_cold (+36 to +345%) | the precharge then landed 35 mV (6%) low at ss_cold, where the loop is far from linear and the fit pushed the shortfall into an excess that never decayed | with the boost cell the precharge lands within 5 mV everywhere, so the linear pair of states holds; b_release and e_0 are fitted with g, kappa and tau_b fixed by the step |
| The first two-state model woke 25% early at ss_cold | a first-order precharge through the half-way and end points; the transistors' precharge rises fast to 585 mV and then creeps 9 mV in the last 4 us of boost, and the output enters its band during that creep | the precharge's tail from the last three points 1 us apart, added to the fast rise (0.9% at ss_cold) |
| The model bench stopped at every corner with the committed parameter files | the files held the one-mode model's parameters, which the new check could not read | a file of other parameters counts as wholly changed, so only model_params_current misses |
| The model's wake-up read the whole window in a test trace | en falls at 150 us in the model bench now, and the model clamps vref there, so the band was left at the end of the window | the window ends 0.2 us before en falls |
| The step fit refused a case with a negative loop gain | it asked both modes to rise, which a two-state system need not give | only the sum must rise |
| Icarus refused the model testbench | unpacked array parameters are not supported | the temperature points are written as a loop |

### A fault that moves the model

The specification asks for a planted circuit fault that moves a figure of the model. The natural target is
model_wakeup at tt, and the natural lever is the precharge. A vref that starts far below its settled value
has to climb on the drive table, and below about 300 mV the loop drives very little. The unchanged macro
gives the reference figures (extracted, model bench, tt, run once beside the candidates):

| Figure | Value |
|---|---|
| wake-up, model and transistors | 23.9 us and 22.9 us (4.2%) |
| settling after the release, model and transistors | 16.3 us and 15.4 us |
| precharge at the release | 507.1 mV, settled output 511.9 mV |
| fast and slow mode | 4.06 us and 8.56 us (25% slow share), tau_b 7.43 us, kappa 0.065 |
| drive at 51, 154, 307 and 461 mV | 0.41, 1.61, 12.2 and 18.1 nA |

In the same run model_params_current missed at 98% (drive_i0), because `model/params/` still holds the
parameters from before the pbias mirror units went to 4 um2 (20.3 nA of drive at 51 mV against 0.41 nA
now). The files were not rewritten here.

With those drive currents, a vref that starts at 154 mV needs 2.4 pF x 154 mV x ln(12.2 / 1.6) / 10.6 nA,
about 70 us, to reach 307 mV, so any slip that leaves the precharge under about 250 mV passes 50 us by
hand. The transistors must still come back, though. The bench needs them settled within 250 us at 0 C in
its settle run and back at their bias current by 150 us in the wake run, or it gives no figures at all. We
ran two slips in the precharge path, each built into the layout (`make layout`) and run once with
`signoff sim signoff/nitro.toml model --corner tt` on the extracted netlist.

| Slip | By hand | Run |
|---|---|---|
| precharge switch's outer device on nrep instead of replica, as in the nbias switch below it (`tests/faults/precharge_from_nrep.patch`) | vref lands near nbias, 138 mV at tt, and the model wakes near 130 us | precharge 147.0 mV at the release (level 147.9 mV); model not settled in its 148.8 us window (still 72 mV at 150 us); transistors 125.0 us; model_wakeup missed, model_agreement met at 19.1%, model_settling missed at 20.2% |
| nitro_power's replica port on a net of its own in nitro_ref.spice, so the switch closes onto nothing and only the core's leg charges vref while boost is high | 3 I_P, about 40 nA, on 2.4 pF for 7.5 us leaves vref near 120 mV, and the model wakes past 130 us | No figures. In the settle run at 0 C vref was still at 314 mV after 250 us and reached 504 mV at 300 us (37.8% over the last 50 us), so the bench stopped there |

The first slip is kept as the fault, with fails = "spec:model_wakeup". Its figure is the model's own, not a
bench failure. The model is far outside its linear range there, though. The release run, with vref held
at 147 mV, gave b_release = 1.23 V and an excess of -714 nA at the 20 us end of its range (72.7 nA rms left
over), so the model's vref first falls to 47 mV after the release and then creeps up on the drive table.
The transistors instead climb about 30 mV in the first 10 us after the release, while their bias current
falls from 8.8 to 1.3 nA, then creep at under 2 mV/us and speed up only above 300 mV.

Two other slips were worked by hand and not run, because their estimates did not clearly pass 50 us. The
precharge switch on prep lands vref about 190 mV high, and the linear pair of states gives a wake-up of
about 33 us from there. The nbias switch's middle-node pull-up gated by pre_n instead of pre pushes about
1 uA into nrep while boost is high, roughly eight times the bias current at the release. Brought back
through the 8.6 us slow mode, that gives about 50 us, too close to the limit.

The first run of the kept slip printed a model wake-up of 1740 us. The model bench's window ends 0.2 us
before en falls, a rounding error after a sample, so `settle_time` in `tb/measure.py` took the exit from
the band from the slope to the next sample, past the window. An exit past the window now counts as not
settled, and the same simulation gives the 148.8 us window (`tests/test_measure.py` holds the case).

## Sequencer benches and flow

`tb/seq_tb.sv` runs nitro_seq with the model at the 1 MHz bench clock. The boost and ready edges that it
expects are typed in the bench from the clock and the wake-up budget, never taken from the design, and
`tb/seq_tb.sh` runs it at three seeds with each of the five corners' model parameters and adds up the
figures. The next section describes it and its results.

`tb/seq_reset.sv` checks after reset that no output is unknown, and that ready rises once, at the 42nd
rising clock edge after en and rst_n are both high and 41.0 to 42.0 us after the later of the two. It runs on
the RTL, on the mapped netlist and on the routed netlist, both with the kit's cell models (`sg13g2_stdcell.v`
with its `sg13g2_udp.v`). Every view gave 0 unknown outputs and 0 ready failures.

`make flow` runs the stock ORFS flow on nitro_seq (`flow/nitro_seq/`, `scripts/seq_flow.sh`) on one core
into an emptied `build/flow/`, then times the routed design again with its SPEF, one corner at a time, with a
5% derate, and copies the routed netlist to `build/flow/nitro_seq.v`. The seq_flow bench only reads that
build (`scripts/seq_flow_figures.py`). It gave no routing, antenna, slew, capacitance, fanout, setup or hold
violation, 598.75 ns of setup slack at the slow
corner and 0.128 ns of hold slack at the fast corner. The flow placed four delay cells on the en and rst_n
paths to meet removal at the fast corner with its 0.1 ns hold margin.

| What failed | Cause | Fix |
|---|---|---|
| `report_worst_slack -corner` stopped with STA-0562 | OpenSTA 3.1 rejects the option there | `sta::worst_slack -corner` in the timing script |
| ABC read the wrong clock period | ABC takes the first -period value that it finds in the SDC text | the SDC writes -period 1000 literally |
| Icarus refused the bench's first cut | a hierarchical reference in a localparam, and `case` on a string | plain parameters, and if/else on the string |
| The first reset test could not see a missing reset | en started low, and the flops are cleared by en as well as by rst_n | the test starts with en high |
| The netlist would not compile | the kit's cell models need the primitives in `sg13g2_udp.v` | both files are read |
| A failed simulation left no log | `set -e` stopped the script before the log was printed | the script prints the log before it exits |
| Times printed in ps | `%0t` follows the time precision | times printed in ns by hand |
| Icarus printed "sorry" lines for the cells' ifnone specify paths | Icarus does not support them | those lines are dropped from the compile log that the test shows, and every other line is still shown |
| The figure reader's tests failed in a clean clone, while they passed in the working tree | their timing case was named `sta.log`, which `.gitignore` leaves out | the case is `tests/cases/seq_flow/sta.txt` |

## Routed sequencer

The transistor benches simulate the Yosys-mapped netlist (`build/seq/nitro_seq.v`), while the chip gets the
netlist that ORFS routed, which has its own synthesis, delay cells, clock buffers and resized gates. Rather
than simulate the routed netlist at transistor level, we prove the two equal and run the logic benches on
all three views. `make flow` is a build step that `make test` depends on, so seq_flow, seq_reset and
seq_equiv read `build/flow/` the way the rules bench reads `build/layout/nitro_ref.gds`, and no bench
reads another's run folder.

### Equivalence

`scripts/seq_equiv.py` builds a miter of the two netlists on the cells' functions from the kit's typical
Liberty, assumes rst_n low in the first step only, and asks SBY (abc pdr) to prove boost and then ready
equal at every later step for any sequence of en and rst_n. The flops' asynchronous clears become
same-step clears (async2sync) in both netlists alike. Any cell left after flattening, a missing port, a
tool error or a verdict other than PASS or FAIL gives `decided = 0` and a non-zero exit. SBY copies its
input files into one folder by name, and both netlists are called `nitro_seq.v`, so they are copied under
the names `mapped.v` and `routed.v`.

| Netlist pair | nonequivalent_outputs | decided |
|---|---|---|
| mapped against routed (make flow) | 0 | 1 |
| mapped against routed with the nand2 `_28_` made a nor2 (an edit of `tests/cases/seq_equiv/routed.v` in the test) | 2 | 1 |
| mapped against routed with boost and ready swapped | 2 | 1 |
| routed with a clock gate (no Liberty function) in place of `_28_` | not printed | 0 |

Each proof took about 0.2 s.

### Flow figures

`scripts/seq_flow_figures.py` takes each count from the flow's metrics and checks it against a second
source, failing when either is missing, unreadable or different.

| Figure | Metric | Second source |
|---|---|---|
| drc_violations | `detailedroute__route__drc_errors` in 5_2_route.json | entries in 5_route_drc.rpt |
| antenna_net_violations, antenna_pin_violations | `detailedroute__antenna__violating__nets`, `__pins` in 5_2_route.json | the last ANT-0002 and ANT-0001 lines of 5_2_route.log |
| slew_violations, capacitance_violations, fanout_violations | `finish__timing__drv__max_slew`, `__max_cap`, `__max_fanout` in 6_report.json | the `*_violation_count` sections of 6_finish.rpt |
| setup_violations, hold_violations | `finish__timing__drv__setup_violation_count`, `__hold_violation_count` in 6_report.json | the same sections of 6_finish.rpt, and the sign of our worst slack |
| setup and hold slack at slow and fast | our own timing session (`build/flow/seq_sta.txt`) | `finish__timing__setup__ws`, `__hold__ws` within 2 ps |

### What was run

`make flow` took 82 s. The three benches were run with `signoff sim signoff/nitro.toml BENCH --corner tt`,
and `python3 -m pytest -q tests` passed 214 tests.

| Bench | Figures |
|---|---|
| seq_flow | drc 0, antenna nets 0, antenna pins 0, slew 0, capacitance 0, fanout 0, setup 0, hold 0; setup slack 598.75 ns (slow), 599.36 ns (fast); hold slack 0.3796 ns (slow), 0.1277 ns (fast) |
| seq_reset | unknown_outputs 0, ready_failures 0; ready rose 6 times in 6 windows of 42 edges or more in each view |
| seq_equiv | nonequivalent_outputs 0, decided 1 |

With the wrong routed netlist in `build/flow/nitro_seq.v` for one run, seq_equiv printed 2 nonequivalent
outputs and seq_reset 7 ready failures (0 unknown outputs), and both rows were missed. With N_READY = 12 in a
copy of the RTL, the reset bench printed 8 ready failures, ready rising at edge 14, 13.0 to 14.0 us after
en. N_READY = 39 and 41 fail as well (edges 41 and 43). These are kept in `tests/test_seq_reset.py` and
`tests/test_seq_equiv.py`.

| What failed | Cause | Fix |
|---|---|---|
| SBY stopped in its preparation, "setundef can't operate ... on modules with processes" | the miter was read but never elaborated | `prep -top miter` before `flatten` |
| The N_READY = 12 test expected 11 failures and saw 8 | windows counted by hand, with windows shorter than 14 edges among them | counted again from the stimulus: 8 windows reach 14 edges |
| pytest was missing from the worktree's python3 | `make setup` installs it, and it had not been run there | installed with pip, as `make setup` did then. It now stops and names the Debian package python3-pytest, which `.ci/install-packages` installs |

## Sequencer bench with typed counts

`tb/seq_tb.sv` holds nitro_seq to the wake-up budget on the 1 MHz clock. What it expects is typed in the
bench, and it reads no parameter of the design:

| Output | Expected |
|---|---|
| boost | high with en for the first 8 rising edges after en (two synchroniser periods and six counts), so it falls 7.0 to 8.0 us after en |
| ready | high from the 42nd rising edge after en, 41.0 to 42.0 us after en, and only while vref is within 0.5% of the model's settled value |
| both | low 0.5 ns after en falls, never unknown, changing only at a rising clock edge or with en or rst_n |
| without a clock | boost stays high and ready stays low, and ready never rises |

The count starts when en and rst_n are both high, so a reset during a wake-up starts it again. The bench
counts the edges in its clock generator, just ahead of each edge, and samples the outputs 0.5 ns after
every edge, every change of en or rst_n, and once a period while the clock is stopped. The boost and ready
times are checked whenever the clock ran through the whole wake-up. Where the start lies within 3 ns of a
rising edge that edge may be counted or not, and the bench then accepts both outcomes, for the count and
for the two times (whose windows widen by 3 ns). Everywhere else exactly one outcome passes. In the
zero-delay RTL only a start at the same instant as an edge can go either way.

The ready check uses the model's own settled value at the temperature of its parameter file
(`ref_model.settled(ref_model.temp_c)`), so the bench never parses those files.

### Stimulus

A run has 200 random enable sequences by default (`+seed=` is required, `+events=` sets the count):

| Sequence | Share |
|---|---|
| en pulse shorter than one clock period | 2/16 |
| en falls during boost | 2/16 |
| en falls while vref settles | 3/16 |
| full wake-up, en held up to 15 periods past ready | 3/16 |
| reset pulse during the wake-up | 2/16 |
| clock stopped for 2 to 30 periods during boost | 1/16 |
| clock stopped for 2 to 30 periods during settling | 2/16 |
| clock stopped before en rises, restarted 2 to 20 periods later | 1/16 |

Off gaps are shorter than one period half the time and 1 to 30 periods otherwise, and one gap in ten holds
a reset pulse. The phases of en's rise and fall against the clock are swept. The clock rises 500 ns into
each period, and every fourth edge of en lands 495 to 505 ns into the period, one nanosecond further each
time. The others step across the whole period by 7 ns from a start that depends on the seed. A run at tt
had 31 starts within 3 ns of a rising edge.

`tb/seq_tb.sh` runs the bench with each of `model/params/tt.txt`, `ss_cold.txt`, `ff_hot.txt`,
`ss_hot_low.txt` and `ff_cold_high.txt` at three seeds (5113, 7919 and 2749, moved on by 1009 for each
corner so that no two runs share a stimulus), two runs at a time. It prints each run's line and the sums
`failures = N` and `checks = N`. A missing parameter file, a run that stops, and a run that prints no
figures or prints them twice make it exit non-zero without sums. `tb/seq_tb.sh sum LOG...` gives the sums
of finished runs, which the tests use.

### Results

Only tt, ss_cold and ff_hot had parameter files when these runs were made. For every run below,
`ss_hot_low.txt` and `ff_cold_high.txt` were uncommitted stand-ins: ss_cold's parameters at 70 C and
ff_hot's at 0 C. The model was `model/nitro_ref_model.sv` as it stood at the start of this branch.

| Run | Figures |
|---|---|
| committed design, `signoff sim signoff/nitro.toml seq_tb` | 0 failures in 2561301 checks, 44 s wall on 2 cores |
| `tests/faults/n_ready_12.patch`, fifteen runs | 1471107 failures in 8688379 checks, at least 7338 in every run |
| the bench before the typed counts, same patch, its one run at tt | 0 failures in 364282 checks |
| `tests/faults/ready_from_boost_count.patch`, fifteen runs | 2433322 failures in 10276130 checks |
| N_READY = 41 (ready one edge late), 40 sequences at tt | 57 failures in 35193 checks |
| N_BOOST = 5 (boost one edge early), 40 sequences at tt | 103 failures in 37399 checks |
| one-flop synchroniser, 40 sequences at tt | 154 failures in 39599 checks |
| flops cleared by rst_n alone, 40 sequences at tt | 118755 failures in 140902 checks |
| committed design, 40 sequences at tt | 0 failures in 37393 checks |

The wrong designs of the last rows are patches in `tests/cases/seq_tb/`, and `tests/test_seq_tb.py` runs
each of them and both faults. With that model tt settled in about 10 us, so the vref check alone could not
see N_READY = 12 there, and only the typed count caught it. The largest vref error at a ready rise was
0.003% at tt, 0.001% at ss_cold and 0.255% at ff_hot, where the model's slow release excess
(tau_x_ns 18.5 us) is still decaying at 41 us.

`make seq-record` runs 10,000 random enable sequences outside CI: 500 a run at four seeds (1201, 1301,
1409 and 1511, moved on by 1009 for each corner) at each of the five corners, two runs at a time. It prints
the same lines and ends non-zero on any failure. Run once on the model as it stood, with the three
committed parameter files and the two stand-ins above, it gave 0 failures in 8970293 checks in 159 s
(310 s of CPU). The sequences were 1287 short pulses, 1207 aborted boosts, 1821 aborted wake-ups, 1902
full wake-ups, 1229 with a reset, 642 with the clock stopped in boost, 1294 in settling and 618 at en, with
1541 starts within 3 ns of a rising edge.

The same runs on the two-state model, with the five parameter files of `make model-params`:

| Run | Figures |
|---|---|
| committed design, `signoff sim signoff/nitro.toml seq_tb` | 0 failures in 2561301 checks |
| `tests/faults/n_ready_12.patch`, fifteen runs | 2376486 failures in 8688379 checks; 7338 to 8429 a run at ss_cold and ss_hot_low, where only the count catches it, and 203598 to 324314 at tt, ff_hot and ff_cold_high, where the model is still settling at 14 us |
| `tests/faults/ready_from_boost_count.patch`, fifteen runs | 3421016 failures in 10276130 checks |
| `make seq-record`, 10,000 sequences | 0 failures in 8970293 checks |

The largest vref error at a ready rise was 0.230% at tt, 0.156% at ss_cold, 0.318% at ff_hot, 0.135% at
ss_hot_low and 0.291% at ff_cold_high, all inside the 0.5% band.

| What failed | Cause | Fix |
|---|---|---|
| The count messages printed two spaces where one count was shown | Icarus prints an empty string given to `%s` as one space | one message with one count and another with both |
| The first record ran the same stimulus at every corner, so its 10,000 sequences held only 2,000 different ones | each seed was used unchanged at all five corners | each corner's seeds are moved on by 1009, in CI and in the record |

## Slow mode

Every error that is left at the release of boost decays with the bias loop's slow mode, which was 14.1 to
15.9 us at the five corners (schematic, wakeup_ref's tau_slow_us, the tail of the settled output's response
to a 1 nA step). To find the node that sets it, we added 0.5 pF to one loop node at a time in scratch copies
of tb/wakeup_ref.spice (schematic, tt, signoff sim):

| Added 0.5 pF on | tau_slow | Change |
|---|---|---|
| none | 15.45 us | |
| pbias | 20.71 us | +5.26 us |
| nbias | 15.99 us | +0.53 us |
| vref | 15.71 us | +0.26 us |

pbias sets it, at about 10.5 us a pF, so the mode is pbias's own capacitance (about 1.4 pF, the gates of the
ten 1/16 um mirror units, the sense legs and the bench's probe) over the mirror diode's conductance,
stretched by the loop gain. A larger I_P would also shorten it, but the capacitance is the cheaper lever.

| Trial (schematic) | tau_slow | vref at tt | Result |
|---|---|---|---|
| only the eight legs (MP4, MP6, MP7) and the slow sense leg at 0.5/8 um | 8.0 us at tt, 9.1 us at ss_hot_low | 536.2 mV, 25 mV high | rejected: legs of another length than MP2 copy I_P with a ratio error, which moved vref and I_P (+10%) |
| every mirror unit on pbias at 0.5/8 um (MP1, MP2, the legs, the sense leg, the pbias replica's eight units and the benches' probes) | 6.6 / 6.3 / 7.0 / 6.6 us at tt / ss_cold / ss_hot_low / ff_cold_high | 511.9 mV | kept for the legs, the sense leg, the replica and the probes |
| as above, with MP1 and MP2 each made of four 0.5/8 um units, two in parallel in series with two | 7.7 / 7.4 / 8.2 / 7.4 us on the schematic, 9.2 / 9.0 / 9.6 / 9.2 us extracted (8.2 us at ff_hot) | 511.1 mV | kept |

The units keep W/L = 1/16, so their inversion level, saturation voltage and the mirror ratios stay as they
were, and L = 8 um keeps the legs' line rejection (line 1.3 mV at tt, schematic). Each unit's threshold
spread grows from 0.55 to 1.1 mV. On the schematic at tt the box TC is 47.4 ppm/C and the worst of thirty
mismatch samples 84.9 ppm/C (tc bench), against 75 ppm/C before, and PSRR is 45.4 dB.

With this change alone (the boost cell as before), eight mismatch samples of wakeup_ref at ff_cold_high
on the extracted macro (signoff sim, `--samples 8`) all woke within 31.0 us with ready at least 9.9 us
after settling, against 52.5 us and ready 11.6 us early for the same seeds before. The precharge error
still reached 29.3 mV and the bias lines 22.2%, and the mean plus three sigma of the wake-up over the eight
was 46.3 us, after ready, so the cell's own mismatch still had to come down.

With single 4 um2 units the mirror pair MP1 and MP2 became the largest term of the main loop's
mismatch: one sigma of MP2's threshold moved both bias lines 5.9% and the precharge 4.6 mV (Boost cell
under mismatch), and two of the eight CI samples at ss_hot_low precharged 31.7 and 31.9 mV from their
settled output. Each side is now four units in a two by two composite, 16 um2 of gate as in the first
design, which keeps the unit's W/L and its match to the legs. pbias then carries about 76 um2 of gate
instead of 196 um2, and the slow mode is 8 to 10 us extracted. The composite mirror has less channel-length
modulation than a single unit, so it lowered I_P by about 1.4% against the boost cell's feed, and both bias
lines landed 1.3 to 1.5% higher at the release at every corner. The nbias replica's nine M1 units are drawn
at 7.75 um instead of 8 um to take that back (wakeup_ref extracted, eight samples at each mismatch corner
in the next section).

The row wakeup_ref_slow_mode holds tau_slow at 11 us at every corner. The settled steps of both designs at
tt are kept as test cases (tests/cases/slow_mode): the 16 um2 mirror gives 15.45 us and fails the row.

## Open points

- On the extracted macro both bias lines step by about 10% within 0.1 us of the release of boost at tt and
  ff, which the schematic does not show, and the loop then recovers through its slow mode: the wake-up of
  nitro_ref alone takes 24 to 34 us at tt and ff against 8 to 10 us on the schematic. Removing the extracted
  coupling capacitors of pre_n (or of nitro_power's inner nets) from a scratch copy of the netlist brings
  tt back to 8.5 to 9.1 us, and no single coupling does it alone. Shielding the quiet nets (review L1) is
  the next step.
- On the rebuilt cell the two-state model meets its rows at the five corners except the settling at ss_cold
  (below), and outside CI (`make monitor`) it meets them at sf and misses the power-down current at fs
  (25.3%; the wake-up agrees within 3.9% at sf and 0.5% at fs). The tables in Real-number model are from
  the first cell. The fault precharge_from_nrep
  moves model_wakeup, but through a release fit far outside the model's linear range.
- In the thirty-sample record every sample at both mismatch corners meets its limits, but the mean plus
  three sigma of the wake-up at ff_cold_high is 43.4 us, after ready at 41.0 us (Wake-up under mismatch).
  The release step of the first point above sets most of it.
- The slow mode is 7.4 to 8.2 us on the schematic and 8.2 to 9.6 us extracted at the five corners and the
  twenty crossings, against 15 to 17 us before (Slow mode).
- At ss_cold the model's settling after the release reads 100% off, 0 us against the transistors' 0.067 us,
  because its release step is instantaneous and the precharge there lands just outside the band.
- The boost block draws about 5 to 6 uA while boost is high. The whole macro draws 7.0 nA at ff_hot in
  power-down (iq, extracted, with the rebuilt boost cell and the composite mirror).
- The macro is about 0.076 mm2, against the plan's 0.02 mm2, mostly in routing channels. The rebuilt boost
  cell and the composite mirror added 72 devices and two rows (the bounding box of the same script was
  193.4 by 279.8 um before, now 216.7 by 351.3 um). The compact redraw is a later step.
- The cycle bench, with the transistor-level counter in it, is the critical path of the sign-off (1434 s of
  the 1750 s clean-clone run in the README).
