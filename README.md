# NITRO

NITRO is a duty-cycled, resistorless voltage reference macro in IHP SG13G2 for a battery-powered sensor chip.
The chip turns it on for each ADC conversion and off again, so it wakes within 50 us and draws under 400 nA
while on and almost nothing while off. Its output sits near the NMOS threshold voltage extrapolated to 0 K,
following "CMOS Voltage Reference Based on Threshold Voltage of a MOSFET" (Ueno, Hirose, Asai, Amemiya),
sections 3.1 to 3.3. Subthreshold MOSFETs make the voltages, and NMOS devices deep in triode replace every
resistor. Every device is sg13_lv, on a 1.08 to 1.32 V supply over 0 to 70 C, with 2 pF on the output.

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
          nitro_seq + nitro_ref_model ──► seq_tb (Icarus, random enable sequences)
```

A self-biased loop (M1, M2 and the triode string MR1) sets the bias current I_P, about 13 nA. The core
stacks the diode-connected M4 on MR2 and adds the two subthreshold pairs M3/M6 and M5/M7, whose PTAT steps
cancel the falling V_GS of M4. When en rises, the sequencer raises boost, a replica precharges vref, replicas
at the current density of I_P precharge the bias lines, and a fast injector kicks the loop, which the
power-down clamps hold at zero current while en is low. The replicas are fed by a small copy of the bias loop
in `spice/nitro_boost.spice`, whose MOS resistor is gated by its own diode stacks at the VREF level, so the
feed follows I_P and the precharge follows VREF over process, supply and temperature. Boost falls 7.0 to
8.0 us after en and ready rises 41.0 to 42.0 us after en, depending on where en falls against the clock. A
slow injector, held off during boost, starts the loop on a supply ramp with en high. While en is low every
node of the macro is held at a rail.

nitro_ref is drawn by `layout/nitro_ref.tcl`, a Magic script that places the kit's generated devices in
seventeen rows over their tie strips and wires them with straight tracks (picture below, from
`make picture`). The boost block has rows of its own at the top, away from the pairs. The pairs are common-centroid, the 24 MR and M4 units interleave over two rows, and the
mirror and tail rows have dummies at their ends.

![nitro_ref layout](doc/nitro_ref_layout.png)

`model/nitro_ref_model.sv` is a real-number model of nitro_ref with the same ports. It takes its parameters
from short runs of the extracted macro at each corner and gives the settled output against temperature, the
wake-up, the supply currents and, with nitro_seq, the ready flag. `doc/datasheet.md` holds the macro's
figures, pins and plots.

## Results

Every figure below comes from one clean-clone run of `.ci/run` with an empty HOME on 2026-12-25 (8 cores),
both configurations side by side, which ended with exit code 0. `signoff/nitro.toml` gave SIGNOFF PASS, and
`signoff/nitro_ref.toml` SIGNOFF OPEN with only the layout rule rows of `signoff/pending` open. "Extracted"
means nitro_ref simulated from the netlist that signoff extracted from the built layout, with the
transistor-level sequencer in the loop where the bench has one. signoff marks the wakeup and cycle rows
"met on the schematic", because the sequencer in them has no layout. "Model" means the real-number model on
parameters from the same run, and "logic" the sequencer's own benches and flow. The corners are tt
(1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, worst-case passives) and ff_hot (ff, 1.32 V, 70 C, best-case
passives). A later clean-clone run, after the sequencer's flow figures moved into a script of their own, gave
the same table in 1404 s.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| wakeup: en to within 0.5% for good | at most 50 us | 8.6 us | 25.7 us | 28.8 us | extracted, wakeup bench |
| ready_margin: ready after settling | at least 0 us | 32.9 us | 15.8 us | 12.7 us | extracted, wakeup bench |
| ready_time | at most 50 us | 41.5 us | 41.5 us | 41.5 us | extracted, wakeup bench |
| function: error at ready | at most 0.5% | 0.117% | 0.164% | 0.213% | extracted, wakeup bench |
| function_typical: error at ready over four enable cycles | at most 0.5% | 0.121% | | | extracted, cycle bench |
| tc, box method 0 to 70 C | at most 200 ppm/C | 47.1 ppm/C | 32.2 ppm/C | 48.8 ppm/C | extracted, tc bench |
| tc_typical | at most 100 ppm/C | 47.1 ppm/C | | | extracted, tc bench |
| tc_mismatch: worst of 30 fixed-seed samples | at most 400 ppm/C | 82.9 ppm/C | | | extracted, tc bench |
| output under mismatch, 30 samples at tt | (no row) | sigma 6.0 mV, 498.0 to 521.6 mV | | | extracted, tc bench |
| line, 1.08 to 1.32 V at 27 C | at most 8 mV | 1.13 mV | 1.18 mV | 1.07 mV | extracted, line bench |
| psrr | at least 34 dB | 46.3 dB | | | extracted, psrr bench |
| iq_on, analog supply, settled | at most 400 nA | 209.6 nA | | | extracted, iq bench |
| iq_off, power-down | at most 20 nA | 0.80 nA | 0.16 nA | 7.11 nA | extracted, iq bench |
| startup: error after a 10 us supply ramp with en high | at most 0.5% | 7.0e-4% | 1.1e-5% | 3.9e-7% | extracted, startup bench |
| iq_on_split: logic supply at 1.08 V (own row) | at most 400 nA | | | 269.7 nA | extracted, iq bench |
| tc_settled, line_settled: largest drift over the last 50 us of any point (own rows) | at most 0.05% | 0.0014%, 0.0006% | 0.0035%, 0.0008% | 0.0017%, 0.0009% | extracted, tc and line benches |
| tc_settled_mismatch (own row) | at most 0.05% | 0.0024% worst of 30 | | | extracted, tc bench |
| VREF settled | (no row) | 511.0 mV | 593.7 mV | 424.8 mV | extracted, wakeup bench |
| precharge error at the end of boost | (no row) | 3.1 mV | 39.1 mV | 18.3 mV | extracted, wakeup bench |
| model_wakeup: the model's wake-up | at most 50 us | 9.79 us | 21.5 us | 22.9 us | model, model bench |
| model_agreement: model against transistors | at most 20% at tt | 14.1% | 3.0% | 20.7% (stretch row, printed) | model and extracted, model bench |
| sequencer_bench, sequencer_checks | 0 failures, at least 1 check | 0 of 392552 | | | logic, seq_tb |
| sequencer_reset: unknown outputs, RTL and netlist | 0 | 0 | | | logic, seq_reset |
| sequencer_route, sequencer_setup, sequencer_hold | 0, at least 0 ns, at least 0 ns | 0, 598.75 ns, 0.128 ns | | | logic, seq_flow (slow and fast corners) |

The layout, from `signoff run signoff/nitro_ref.toml` in the same run: DRC without a violation, LVS with 214
devices and 5 ports matched, 2839 fF of extracted wiring, an area of 44518 um2 from LVS,
tc on the extracted macro alone as above, and the planted layout fault caught. `make rules` in the same run
measured LU.b at 16.8 um worst (149 N+ regions, 9 substrate ties, no violation) and found no metal line wide
enough for the wide-metal spacing rules.

The planted faults, each a patch applied to a copy, were caught in the same run: M3 and M6 swapped (tc),
the replica feed left open (model_wakeup), ready's compare taken from the boost count (sequencer_bench), and
in `signoff/nitro_ref.toml` the substrate ties of one NMOS group dropped (LU.b, through `make rules`).

Open: at two crossings of the specification's ranges that the corners leave out
(ff at 1.08 V and 70 C, ss at 1.32 V and 0 C) the precharge follows the supply, and at the first the macro
settles 52.8 us after en, after ready (`doc/design_notes.md`, Crossings). The mismatch run of the wake-up
at ss_cold (eight samples, outside CI) gave 37.4 us at worst. `signoff/pending` lists every open row.

Wall times of that run: 1392 s (23.2 min) in all. Set-up, the sequencer and layout builds, the unit tests
and `make rules` took under a minute; `signoff/nitro_ref.toml` took 97 s beside the other run;
`signoff/nitro.toml` took 1376 s, of which the benches took 1291 s and the three faults 85 s after them. By
bench (one simulation a core, longest single run and the sum of all runs, from the run folders' file times):

| Bench | Runs | Longest run | Sum of runs |
|---|---|---|---|
| cycle | 1 | 1288 s | 1288 s |
| wakeup | 3 | 837 s | 2331 s |
| tc | 33 (3 corners, 30 samples) | 62 s | 1314 s |
| model | 3 | 111 s | 317 s |
| startup | 3 | 60 s | 174 s |
| line | 3 | 33 s | 87 s |
| iq | 4 | 17 s | 56 s |
| psrr | 1 | 5 s | 5 s |
| seq_flow | 1 | 96 s | 96 s |
| seq_tb | 1 | 11 s | 11 s |
| seq_reset | 1 | under 1 s | under 1 s |

The cycle bench alone sets the time: its transistor-level counter costs about 150 time points a clock
period over 192 clock periods (`doc/design_notes.md`, Bench repairs). In two earlier clean-clone runs the same
bench took 2042 and 2112 s.

## Set-up and use

NITRO needs ngspice 45, Yosys with read_slang, Magic, Python 3 with pytest, a Python with the klayout module
(`$PYTHON_EXE`, by default /opt/eda/bin/python3) and the IHP SG13G2 PDK under `$PDK_ROOT`, and it needs `signoff`,
the project's sign-off command, which runs the benches at every corner and holds each figure
to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. Until then
`signoff/pending` lists, row by row, what is not met or not built yet.

On a fresh machine, the first command builds the sequencer netlist and the layout and runs the main job, one
wake-up at the typical corner, and prints its figures. The second builds everything, runs the project's own tests and the
whole sign-off, and prints the open list.

```
make wakeup
make test
```

CI runs `.ci/run`, which calls `make test`. That runs the project's own tests and then `make signoff`, which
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

`make model-params` runs the model bench at the three corners and copies the parameters that it writes into
`model/params/`, which the sequencer's bench reads. `make monitor` runs the same bench at sf and fs for the
datasheet's settled outputs (`tb/monitor.toml`), and `make plots RUN=FOLDER` redraws the datasheet's plots
from a sign-off run folder.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | hand-written subcircuits, one block a file |
| `layout/nitro_ref.tcl` | Magic script that draws nitro_ref from the kit's device generators |
| `rtl/nitro_seq.sv` | wake-up sequencer |
| `model/` | real-number model of nitro_ref and its parameters at each corner (generated by `make model-params`) |
| `flow/nitro_seq/` | the sequencer's configuration and constraints for the stock ORFS flow |
| `scripts/` | synthesis of the sequencer, the writer of its transistor netlist, the bench clock's writer, our own layout rule measurement, the layout picture, the wake-up mismatch summary, the sequencer's flow with its figure reader, and the datasheet's plots |
| `tb/` | ngspice benches and `measure.py`, which turns their data into figures, the model bench and its decks, and the sequencer's testbenches |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `tests/` | tests of our own scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and the plots |
