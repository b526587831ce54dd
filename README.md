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
                  └─────┬──────┘               │ pbias,nbias│
                  ┌─────┴───────┐       ┌──────┴──────┐     │
                  │nitro_startup├──────►│ nitro_core  ├─────┴──► vref (2 pF)
                  │ injector    │ pbias │ M4, MR2,    │
                  └─────────────┘       │ M3/M6,M5/M7 │◄── vref to MR1, MR2 gates
                                        └─────────────┘
   clk, rst_n, en ──► nitro_seq (SystemVerilog, sg13g2_stdcell) ──► boost, ready
```

A self-biased loop (M1, M2 and the triode string MR1) sets the bias current I_P, about 15 nA. The core
stacks the diode-connected M4 on MR2 and adds the two subthreshold pairs M3/M6 and M5/M7, whose PTAT steps
cancel the falling V_GS of M4. When en rises, the sequencer raises boost, a replica diode precharges vref and
an injector kicks the bias loop, which the power-down clamps hold at zero current while en is low. After six
clock periods boost falls, and after forty ready rises.

## Results

Schematic figures at the specification's corners, from `signoff sim signoff/nitro.toml BENCH --corner C`
(plain ngspice decks in `tb/`, sequencer at transistor level, estimated wire loads on the long nets).
Nothing is drawn yet, so no figure comes from an extracted layout.

| Row (limit) | tt (1.2 V, 27 C) | ss_cold (1.08 V, 0 C) | ff_hot (1.32 V, 70 C) |
|---|---|---|---|
| Wake-up to within 0.5%, 2 pF (at most 50 us) | 19.2 us | 26.0 us | 7.8 us |
| Enable to ready (at most 50 us) | 41.5 us | 41.5 us | 41.5 us |
| Ready after settling (at least 0 us) | 22.3 us | 15.5 us | 33.7 us |
| Output error at ready (at most 0.5%) | 0.10% | 0.16% | 0.04% |
| Worst error at ready over four enable cycles (at most 0.5%) | 0.09% | | |
| Box TC, 0 to 70 C (at most 200 ppm/C) | 43.0 ppm/C | 36.4 ppm/C | 51.9 ppm/C |
| Box TC, worst of 30 mismatch samples (at most 400 ppm/C) | 58.8 ppm/C | | |
| Line, 1.08 to 1.32 V at 27 C (at most 8 mV) | 1.14 mV | 1.30 mV | 1.10 mV |
| Supply current on (at most 400 nA at tt) | 241 nA | 231 nA | 296 nA |
| Supply current on, logic supply at 1.08 V (at most 400 nA) | | | 297 nA |
| Supply current off (at most 20 nA) | 0.66 nA | 0.13 nA | 5.3 nA |
| Start-up error 500 us after a 10 us ramp (at most 0.5%) | 0.009% | 0.004% | 0.022% |
| PSRR at 100 Hz (stretch, at least 34 dB) | 46.5 dB | | |
| Settled output | 545.7 mV | 630.3 mV | 457.7 mV |
| Bias current I_P | 15.4 nA | 15.0 nA | 16.7 nA |
| Output time constant, 1 nA step | 4.7 us | 4.4 us | 4.9 us |
| Precharge error at boost release | 13.0 mV | 23.0 mV | 0.2 mV |

Every figure above is from the schematic. The TC rows come from `tb/tc.spice` as committed, run with
`signoff sim signoff/nitro.toml tc` at each corner (30 fixed seeds for mismatch). The split-supply row comes from
`signoff sim signoff/nitro.toml iq --corner ff_hot`, with the listed-corner clock in the iq bench. All other rows come from
one whole `signoff run signoff/nitro.toml` in a clean clone, where the sign-off took 28 minutes on eight cores and ended SIGNOFF OPEN.
The real-number model, the sequencer's own benches and flow, the layout and the datasheet are not built
yet, and `signoff/pending` lists them.

## Set-up and use

NITRO needs ngspice 45, Yosys with read_slang, Python 3 and the IHP SG13G2 PDK under `$PDK_ROOT`, and it
needs `signoff`, the project's sign-off command, which runs the benches at every corner and holds each figure
to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. Until then
`signoff/pending` lists, row by row, what is not met or not built yet.

On a fresh machine, the first command builds the sequencer netlist and runs the main job, one wake-up at the
typical corner, and prints its figures. The second builds everything, runs the project's own tests and the
whole sign-off, and prints the open list.

```
make wakeup
make test
```

CI runs `.ci/run`, which calls `make test`.

Two longer runs stay outside CI and are recorded in `doc/design_notes.md`, failures too. `make crossings`
runs the tc, line, iq, startup and wakeup benches once at the crossings of the supply, temperature and
passive ranges that the specification's corners leave out (`tb/crossings.toml`). `make wakeup-mismatch`
runs eight fixed-seed mismatch samples of the wake-up at ss_cold and judges each against the macro's own
settled output (`scripts/wakeup_mismatch.py`). Each keeps to three simulations at a time.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | hand-written subcircuits, one block a file |
| `rtl/nitro_seq.sv` | wake-up sequencer |
| `scripts/` | synthesis of the sequencer and the writer of its transistor netlist |
| `tb/` | ngspice benches and `measure.py`, which turns their data into figures |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `tests/` | tests of the measurement and netlist scripts, with their inputs in `tests/cases/` |
| `doc/` | design review and design notes |
