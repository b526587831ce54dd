# NITRO

NITRO is a duty-cycled, resistorless voltage reference macro in IHP SG13G2 for a battery-powered sensor chip.
The chip turns it on for each ADC conversion and off again, so it wakes within 50 us and draws under 400 nA
once boost has fallen (the datasheet gives the current while boost is high) and almost nothing while off. Its
output sits near the NMOS threshold voltage extrapolated to 0 K, following "CMOS Voltage Reference Based on
Threshold Voltage of a MOSFET" (Ueno, Hirose, Asai, Amemiya), sections 3.1 to 3.3. Subthreshold MOSFETs make
the voltages, and NMOS devices deep in triode replace every resistor. Every device is sg13_lv, on a 1.08 to
1.32 V supply over 0 to 70 C, with 2 pF on the output.

```
          vdda ─────────┬──────────────────────┬────────────┐
                  ┌─────┴──────┐        ┌──────┴──────┐     │
   en ───────────►│nitro_power │ pbias  │ nitro_bias  │     │
   boost ────────►│ receivers, ├───────►│ M1/M2, MR1, │     │
                  │ clamps,    │ nbias  │ PMOS mirror │     │
                  │ switches   │◄──────►└──────┬──────┘     │
                  └──┬───┬─────┘               │ pbias,nbias│
             pre     │   │ replica, nrep, prep │            │
   ┌─────────────┐   │   │                     │            │
   │ nitro_boost ├───┼───┘                     │            │
   │ cell and    │◄──┤                         │            │
   │ replicas    │   │                         │            │
   └─────────────┘   │                         │            │
                  ┌──┴───┴──────┐       ┌──────┴──────┐     │
                  │nitro_startup├──────►│ nitro_core  ├─────┴──► vref (2 pF)
                  │ injectors   │ pbias │ M4, MR2,    │
                  └─────────────┘       │ M3/M6,M5/M7 │◄── vref to MR1, MR2 gates
                                        └─────────────┘
   clk, rst_n, en ──► nitro_seq (SystemVerilog, sg13g2_stdcell) ──► boost, ready

   model: nitro_ref_model (real vref, idda) ◄── parameters from extracted nitro_ref runs (tb/model_bench.py)
          nitro_seq + nitro_ref_model ──► seq_tb (Icarus, random enable sequences, five corners)
          nitro_seq mapped (Yosys) ≡ routed (ORFS) ──► seq_equiv (SBY proof)
```

A self-biased loop (M1, M2 and the triode string MR1) sets the bias current I_P, about 13 nA. The core stacks
the diode-connected M4 on MR2 and adds the two subthreshold pairs M3/M6 and M5/M7, whose PTAT steps cancel the
falling V_GS of M4. When en rises, the sequencer raises boost, a replica precharges vref, replicas at the
current density of I_P precharge the bias lines, and a fast injector kicks the loop, which the power-down
clamps hold at zero current while en is low. The replicas are fed by a small copy of the bias loop in
`spice/nitro_boost.spice`, whose MOS resistor is gated by its own diode stacks at the VREF level, so the feed
follows I_P and the precharge follows VREF over process, supply and temperature. Its pair has K = 8, so that a
millivolt of offset moves its current a third as much as in the main loop's K = 2 pair. Every error left at
the release decays with the loop's slow mode, which the gate capacitance on pbias sets, so the PMOS mirror
units there are small (0.5/8 um) and MP1 and MP2 are each four of them. Boost falls 7.0 to 8.0 us after en and
ready rises 41.0 to 42.0 us after en, depending on where en falls against the clock. The sequencer's flops are
cleared while en or rst_n is low, so whenever en can be high while vddd comes up, rst_n must be held low until
vddd and clk are running; otherwise the flops power up in an unknown state and ready can be high before vref
has settled. A slow injector, held off during boost, starts the loop on a supply ramp with en high. While en
is low every node of the macro is held at a rail.

nitro_ref is drawn by `layout/nitro_ref.tcl`, a Magic script that places the kit's generated devices in
eighteen rows over their tie strips and wires them with straight tracks (picture below, from
`make picture`). The boost block has rows of its own at the top, away from the pairs. The pairs are common-centroid, the 24 MR and M4 units interleave over two rows, and the
mirror and tail rows have dummies at their ends.

![nitro_ref layout](doc/nitro_ref_layout.png)

`model/nitro_ref_model.sv` is a real-number model of nitro_ref with the same ports. After the release of boost
it has two states, vref on the output capacitance and the bias loop's own state, so it shows the loop's fast
and slow modes. It takes its parameters from short runs of the extracted macro at each corner (a temperature
sweep, a small current step, the precharge, a release with vref held, the drive currents), never from a
wake-up time, and gives the settled output against temperature, the wake-up, the supply currents and, with
nitro_seq, the ready flag. `doc/datasheet.md` holds the macro's figures, pins and plots.

## Results

Every figure below comes from one clean-clone run of `.ci/run` with an empty HOME on 2026-12-25 (8 cores),
both configurations side by side, on the circuit and layout as committed, which ended with exit code 0 after
1717 s. `signoff/nitro_ref.toml` gave SIGNOFF PASS and `signoff/nitro.toml` SIGNOFF OPEN: every locked row
is met at the five corners, 53 of 54 row items in all, the one that missed is a row of our own open in
`signoff/pending` (model_settling at ss_cold), and all eight planted faults were caught.
"Extracted" means nitro_ref simulated from the netlist that signoff extracted from the built layout, with the
transistor-level sequencer in the loop where the bench has one (signoff marks those rows "met on the
schematic", because the sequencer has no layout). "Model" is the real-number model on parameters from the
same run, "logic" the sequencer's own benches and flow. The corners are tt (1.2 V, 27 C), ss_cold (ss,
1.08 V, 0 C), ff_hot (ff, 1.32 V, 70 C), ss_hot_low (ss, 1.08 V, 70 C) and ff_cold_high (ff, 1.32 V, 0 C),
with worst-case passives at the ss corners and best-case at the ff ones.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot_low | ff_cold_high | From |
|---|---|---|---|---|---|---|---|
| wakeup: en to within 0.5% for good | at most 50 us | 24.5 us | 7.0 us | 21.8 us | 21.1 us | 25.8 us | extracted, wakeup bench |
| ready_margin: ready after settling | at least 0 us | 16.6 us | 34.0 us | 19.2 us | 19.9 us | 15.2 us | extracted, wakeup bench |
| ready_time | at most 50 us | 41.0 us | 41.0 us | 41.0 us | 41.0 us | 41.0 us | extracted, wakeup bench |
| function: error at ready | at most 0.5% | 0.097% | 0.037% | 0.057% | 0.077% | 0.108% | extracted, wakeup bench |
| function_typical: error at ready over four enable cycles | at most 0.5% | 0.097% | | | | | extracted, cycle bench |
| tc, box method 0 to 70 C | at most 200 ppm/C | 65.0 ppm/C | 29.5 ppm/C | 76.5 ppm/C | 29.5 ppm/C | 76.5 ppm/C | extracted, tc bench |
| tc_mismatch: worst of 30 fixed-seed samples | at most 400 ppm/C | 92.1 ppm/C | | | | | extracted, tc bench |
| output under mismatch, 30 samples at tt | (no row) | sigma 6.6 mV, 491.9 to 522.1 mV | | | | | extracted, tc bench |
| line, 1.08 to 1.32 V at 27 C | at most 8 mV | 1.36 mV | 1.55 mV | 1.26 mV | 1.55 mV | 1.26 mV | extracted, line bench |
| psrr | at least 34 dB | 44.8 dB | | | | | extracted, psrr bench |
| iq_on, analog supply, settled | at most 400 nA | 210.7 nA | | | | | extracted, iq bench |
| iq_off, power-down | at most 20 nA | 0.78 nA | 0.15 nA | 7.00 nA | 0.50 nA | 1.96 nA | extracted, iq bench |
| startup: error after a 10 us supply ramp with en high | at most 0.5% | 4.0e-5% | 1.6e-5% | 2.7e-5% | 1.4e-5% | 1.3e-5% | extracted, startup bench |
| lu_b, wide-metal spacing rules | at most 20 um, no violation | 16.78 um, 0 | | | | | rules bench on the built GDS |
| VREF settled | (no row) | 511.1 mV | 593.9 mV | 423.4 mV | 593.3 mV | 424.9 mV | extracted, wakeup bench |
| precharge error at the end of boost | (no row) | 0.7 mV | 3.0 mV | 5.5 mV | 2.3 mV | 2.8 mV | extracted, wakeup bench |
| model_wakeup: the model's wake-up | at most 50 us | 24.2 us | | | | | model, model bench |
| model_agreement: model against transistors | at most 20% at tt | 2.3% | | | | | model and extracted, model bench |
| sequencer_bench, sequencer_checks: fifteen runs, five corners' model parameters | 0 failures, at least 1 check | 0 of 2561301 | | | | | logic, seq_tb |
| sequencer_reset: RTL, mapped and routed netlists | 0 | 0 | | | | | logic, seq_reset |
| sequencer_route, _setup, _hold | 0, at least 0 ns, at least 0 ns | 0, 598.75 ns, 0.128 ns | | | | | logic, seq_flow |

The specification names the schematic for tc_mismatch. Like every tc row it runs on the extracted netlist,
which holds every device of the schematic and adds the wiring, and we keep it there.

Rows of our own in the same run:

| Row | Limit | tt | ss_cold | ff_hot | ss_hot_low | ff_cold_high | From |
|---|---|---|---|---|---|---|---|
| wakeup_ref: nitro_ref alone, en to within 0.5% | at most 50 us | 24.2 us | 7.0 us | 21.7 us | 20.8 us | 25.5 us | extracted, wakeup_ref |
| wakeup_ref_ready_margin: 41.0 us less the longest of three starts | at least 0 us | 16.7 us | 34.0 us | 19.2 us | 20.1 us | 15.4 us | extracted, wakeup_ref |
| wakeup_ref_precharge | at most 10 mV | 0.65 mV | 4.3 mV | 7.0 mV | 1.2 mV | 4.3 mV | extracted, wakeup_ref |
| wakeup_ref_bias: worse bias line at the release | at most 4% | 0.45% | 2.3% | 0.65% | 2.5% | 2.6% | extracted, wakeup_ref |
| wakeup_ref_spread: starts from either rail against the operating point | at most 0.5 us | 0.11 us | 0.0002 us | 0.08 us | 0.11 us | 0.16 us | extracted, wakeup_ref |
| wakeup_ref_slow_mode: the bias loop's slow time constant | at most 11 us | 9.18 us | 9.05 us | 8.21 us | 9.63 us | 9.15 us | extracted, wakeup_ref |
| feed current of the boost cell (printed) | | 561 nA | 533 nA | 627 nA | 572 nA | 547 nA | extracted, wakeup_ref |
| boost_start: boost cell within 5% of its current after pre | at most 1 us | 0.45 us | 0.38 us | 0.48 us | 0.48 us | 0.49 us | schematic, boost_start |
| iq_on_split: logic supply at 1.08 V | at most 400 nA | | | 287.3 nA | | | extracted, iq bench |
| tc_settled, line_settled: largest drift of a point over its last 50 us | at most 0.05% | 0.0006%, 0.0002% | 0.0007%, 0.0005% | 0.0005%, 0.0002% | | | extracted, tc and line benches |
| model_agreement_corners: model wake-up against nitro_ref alone | at most 20% | 2.3% | 0.5% | 0.3% | 1.7% | 4.8% | model and extracted, model bench |
| model_settling: release of boost to within 0.5% | at most 20% | 3.7% | 100% (open) | 0.2% | 2.3% | 7.1% | model and extracted, model bench |
| model_settled_output: worst of five temperatures and the corner's own | at most 0.1% | 0.041% | 0.031% | 0.012% | 0.031% | 0.012% | model and extracted, model bench |
| model_power_down: against nitro_ref 80 to 100 us after en fell | at most 20% | 10.5% | 9.7% | 1.0% | 11.8% | 8.2% | model and extracted, model bench |
| model_params_current: committed parameters against this run's | at most 2% | 3e-7% | 2e-7% | 4e-7% | 2e-7% | 4e-7% | model bench |
| sequencer_ready: ready at the 42nd edge, three netlists | 0 failures | 0 | | | | | logic, seq_reset |
| sequencer_equivalence, _decided: routed against mapped netlist | 0, decided | 0, 1 | | | | | logic, seq_equiv |
| sequencer_antenna_nets, _pins, _slew, _capacitance, _fanout, _setup_violations, _hold_violations | 0 each | 0 each | | | | | logic, seq_flow |

At ss_cold the model's settling after the release reads 0 us against the transistors' 0.067 us, because the
precharge there lands just outside the 0.5% band and the model's release step is instantaneous; the row
stays open in `signoff/pending`.

Eight fixed-seed mismatch samples of wakeup_ref at each of ss_hot_low and ff_cold_high, each judged against
its own settled run, in the same run: every sample met wakeup_ref_precharge_mismatch,
wakeup_ref_mismatch and wakeup_ref_ready_margin_mismatch, with the precharge at most 14.8 and 21.1 mV from
it (at most 30 mV), the wake-up at most 25.4 and 29.0 us, and ready at least 15.5 and 11.9 us after
settling. Thirty samples at each corner (`make wakeup-mismatch`, outside CI, extracted, same circuit):

| Reading | ss_hot_low | ff_cold_high |
|---|---|---|
| Samples within 50 us, with ready after settling and the precharge within 30 mV | 30 of 30 | 30 of 30 |
| Longest wake-up, least margin to ready | 31.4 us, 9.6 us | 32.7 us, 8.3 us |
| Largest precharge error, largest bias-line error | 20.4 mV, 22.2% | 25.7 mV, 22.6% |
| Wake-up, mean plus three sigma against ready at 41.0 us | 39.7 us, before | 43.4 us, after (open in `signoff/pending`) |

The layout, in the same run: DRC without a violation, LVS matched, an area of 76132 um2 from LVS. Planted
faults caught: M6 drawn long (tc), one of the three replica feed units left open (wakeup_ref_precharge),
the boost cell's resistor gated from pre (wakeup_ref_precharge), the precharge switch wired to nrep
(model_wakeup, on the model's own figure: run once alone, the model did not settle within its 148.8 us
window), both start-up injectors disconnected (startup), ready's compare taken from the boost count and
N_READY = 12 (sequencer_bench), and the substrate ties of one NMOS group dropped (lu_b).

Wall times of that run: 1717 s (28.6 min) in all. `signoff/nitro_ref.toml` took 112 s beside the other run;
`signoff/nitro.toml` took 1657 s, of which the benches took 1379 s and the eight faults 277 s after them. By
bench (one simulation a core, longest single run and the sum of all runs, from the run folders' file times):

| Bench | Runs | Longest run | Sum of runs |
|---|---|---|---|
| cycle | 1 | 1377 s | 1377 s |
| wakeup | 5 | 997 s | 4384 s |
| tc | 35 (5 corners, 30 samples) | 87 s | 1655 s |
| wakeup_ref | 21 (5 corners, 16 samples) | 53 s | 968 s |
| model | 5 | 133 s | 636 s |
| boost_start | 5 | 72 s | 355 s |
| startup | 5 | 61 s | 290 s |
| line | 5 | 33 s | 148 s |
| iq | 6 | 14 s | 73 s |
| seq_tb | 1 (fifteen Icarus runs, two at a time) | 56 s | 56 s |
| psrr, seq_reset, seq_flow, seq_equiv, rules | 1 each | 3 s or less | |

The cycle bench alone sets the time: its transistor-level counter costs about 150 time points a clock
period over 192 clock periods (`doc/design_notes.md`, Bench repairs).

## Set-up and use

NITRO needs ngspice 45, Yosys with read_slang, SBY, Icarus Verilog, OpenROAD with the stock ORFS flow under
`$FLOW_HOME`, Magic, Debian's Python 3 (`$PYTHON`, by default /usr/bin/python3) with pytest, a Python with
the klayout module (`$PYTHON_EXE`, by default /opt/eda/bin/python3) and the IHP SG13G2 PDK under `$PDK_ROOT`,
and it needs `signoff`, the project's sign-off command, which runs the benches at every corner and holds
each figure to the specification. `.ci/install-packages` installs the Debian packages (make, python3,
python3-pytest and python3-matplotlib for `make plots`) with apt-get. The EDA tools, the PDK and `signoff`
come with the machine, and `make setup` stops with the name of any that is missing. Only a run whose last line reads SIGNOFF PASS is signed off. Until then
`signoff/pending` lists, row by row, what is not met or not built yet.

On a fresh machine, the first command builds the sequencer netlist and the layout and runs the main job, one
wake-up at the typical corner, and prints its figures. The second builds everything, runs the project's own tests and the
whole sign-off, and prints the open list.

```
make wakeup
make test
```

`make wakeup` takes about 15 minutes (874 s on this machine with the builds already done, 806 s on a clean
clone of the circuit before). It prints the elapsed time every minute, with the simulated time that the deck
writes every 10 us, until the figures come. `make test` takes about 29 minutes on 8 cores (1717 s in the
clean-clone run of `.ci/run` above).
`make wakeup-mismatch` prints the samples done at each corner every minute in the same way.

CI runs `.ci/run`, which installs the Debian packages and calls `make test`. That builds the sequencer's netlists (Yosys, and ORFS with `make
flow`) and the layout while it runs the project's own tests, and then `make signoff`, which
runs `signoff run` on both configurations side by side: `signoff/nitro_ref.toml` (kind analog: DRC, LVS,
extraction and tc on the extracted netlist) and `signoff/nitro.toml` (every row of the specification, with
nitro_ref simulated from its extracted netlist, the layout rule rows from our own measurement of the built
GDS, `scripts/layout_rules.py`, and the planted faults). The second prints as it runs; the first's output goes to
`build/logs/nitro_ref.log` and is printed after, and each ends with its exit code and wall time.

Two longer runs stay outside CI and are recorded in `doc/design_notes.md`, failures too. `make crossings`
runs the macro-alone wake-up bench (wakeup_ref) at every process at both supply ends and both temperature
ends, 20 cases (`tb/crossings.toml`), and prints a table of the feed current, the precharge and bias-line
errors and the wake-up (`scripts/crossing_summary.py`). `make wakeup-mismatch` runs thirty fixed-seed
mismatch samples of wakeup_ref at ss_hot_low and at ff_cold_high, each judged against the sample's own
settled output (`scripts/wakeup_mismatch.py`). Each keeps to a few simulations at a time (`CROSSING_JOBS`,
`MISMATCH_JOBS`).

`make model-params` runs the model bench at the five corners and copies the parameters that it writes into
`model/params/`, which the sequencer's bench reads; in CI the model bench fails model_params_current when a
committed file is more than 2% away from its own run. `make monitor` runs the same bench at sf and fs for
the datasheet's settled outputs and the model's agreement there (`tb/monitor.toml`). `make seq-record` runs
10,000 random enable sequences of the sequencer around the model at the five corners. `make plots RUN=FOLDER`
redraws the datasheet's plots from a sign-off run folder.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | hand-written subcircuits, one block a file |
| `layout/nitro_ref.tcl` | Magic script that draws nitro_ref from the kit's device generators |
| `rtl/nitro_seq.sv` | wake-up sequencer |
| `model/` | real-number model of nitro_ref and its parameters at each corner (generated by `make model-params`) |
| `flow/nitro_seq/` | the sequencer's configuration and constraints for the stock ORFS flow (`make flow`) |
| `scripts/` | synthesis of the sequencer, the writer of its transistor netlist, the bench clock's writer, our own layout rule measurement, the layout picture, the wake-up mismatch summary, the sequencer's flow with its figure reader, the equivalence proof of the routed sequencer, and the datasheet's plots |
| `tb/` | ngspice benches and `measure.py`, which turns their data into figures, the model bench and its decks, and the sequencer's testbenches |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `tests/` | tests of our own scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and the plots |
