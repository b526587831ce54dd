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
                  │ precharge  │◄──────►└──────┬──────┘     │
                  └──┬───┬─────┘               │ pbias,nbias│
                 pre │   │ vref precharge      │            │
                  ┌──┴───┴──────┐       ┌──────┴──────┐     │
                  │nitro_startup├──────►│ nitro_core  ├─────┴──► vref (2 pF)
                  │ injectors   │ pbias │ M4, MR2,    │
                  └─────────────┘       │ M3/M6,M5/M7 │◄── vref to MR1, MR2 gates
                                        └─────────────┘
   clk, rst_n, en ──► nitro_seq (SystemVerilog, sg13g2_stdcell) ──► boost, ready
```

A self-biased loop (M1, M2 and the triode string MR1) sets the bias current I_P, about 13 nA. The core
stacks the diode-connected M4 on MR2 and adds the two subthreshold pairs M3/M6 and M5/M7, whose PTAT steps
cancel the falling V_GS of M4. When en rises, the sequencer raises boost, a replica diode precharges vref,
replicas at the current density of I_P precharge the bias lines, and a fast injector kicks the loop, which
the power-down clamps hold at zero current while en is low. After six clock periods boost falls, and after
forty ready rises. A slow injector, held off during boost, starts the loop on a supply ramp with en high.

nitro_ref is drawn by `layout/nitro_ref.tcl`, a Magic script that places the kit's generated devices in
fourteen rows over their tie strips and wires them with straight tracks (picture below, from
`make picture`). The pairs are common-centroid, the 24 MR and M4 units interleave over two rows, and the
mirror and tail rows have dummies at their ends.

![nitro_ref layout](doc/nitro_ref_layout.png)

## Results

RESULTS_TABLE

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

CI runs `.ci/run`, which calls `make test`. That runs the project's own tests, `make rules` (our own
measurement of LU.b and the wide-metal spacing rules on the built GDS, which stops on a violation), and then
`signoff run` on both configurations: `signoff/nitro_ref.toml` (kind analog: DRC, LVS, extraction, tc on the
extracted netlist and the layout fault) and `signoff/nitro.toml` (every row of the specification, with
nitro_ref simulated from its extracted netlist).

Two longer runs stay outside CI and are recorded in `doc/design_notes.md`, failures too. `make crossings`
runs the tc, line, iq, startup and wakeup benches once at the crossings of the supply, temperature and
passive ranges that the specification's corners leave out (`tb/crossings.toml`). `make wakeup-mismatch`
runs eight fixed-seed mismatch samples of the wake-up at ss_cold and judges each against the macro's own
settled output (`scripts/wakeup_mismatch.py`). Each keeps to a few simulations at a time.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | hand-written subcircuits, one block a file |
| `layout/nitro_ref.tcl` | Magic script that draws nitro_ref from the kit's device generators |
| `rtl/nitro_seq.sv` | wake-up sequencer |
| `scripts/` | synthesis of the sequencer, the writer of its transistor netlist, the bench clock's writer, our own layout rule measurement, the layout picture and the wake-up mismatch summary |
| `tb/` | ngspice benches and `measure.py`, which turns their data into figures |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `tests/` | tests of our own scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design review, design notes and the layout picture |
