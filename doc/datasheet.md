# NITRO datasheet

NITRO is a resistorless voltage reference macro in IHP SG13G2 for duty-cycled use. It is enabled for each
ADC conversion, settles within 50 us with 2 pF on its output, and draws about 210 nA while on and under
1 nA while off at typical. The output sits near the NMOS threshold voltage extrapolated to 0 K, so it
follows the process corner. It is not trimmed, and every figure below is untrimmed.

The macro has two parts. nitro_ref is the analog reference, drawn in Magic (194.5 um by 228.9 um). nitro_seq
is the wake-up sequencer in sg13g2_stdcell. It raises boost with en and counts six clock periods after its
two-flop synchroniser before releasing it, and raises ready after forty, so at 1 MHz boost falls 7.5 us and
ready rises 41.5 us after en.

## Where the figures come from

Every figure names its source:

- **extracted**: nitro_ref simulated from the netlist that `signoff` extracts from the built layout, with
  the transistor-level sequencer in the loop where the bench has one. These come from the clean-clone run of
  `.ci/run` (`make test`) on 2026-12-25 that the README's results table records. signoff itself marks the
  wakeup and cycle rows "met on the schematic", because the sequencer in those benches has no layout.
- **model**: `model/nitro_ref_model.sv` in Icarus, on parameters that the model bench takes from extracted
  nitro_ref runs at the same corner, in the same run.
- **logic**: the sequencer's own benches and flow, in the same run.
- **monitor**: `make monitor`, the model bench's extracted runs at sf and fs (1.2 V, 27 C), outside CI.

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, worst-case passives) and ff_hot (ff, 1.32 V,
70 C, best-case passives).

## Pins

| Pin | Block | Direction | Function |
|---|---|---|---|
| vdda | nitro_ref | supply | analog supply, 1.08 to 1.32 V |
| vss | both | ground | ground and substrate |
| en | nitro_ref, nitro_seq | input | high to run, asynchronous. Received by inverters on vdda. |
| boost | nitro_seq to nitro_ref | output, input | high while vref is precharged |
| vref | nitro_ref | output | reference, unbuffered, up to 2 pF |
| vddd | nitro_seq | supply | logic supply, 1.08 to 1.32 V, up to 0.24 V below vdda |
| clk | nitro_seq | input | 1 MHz clock |
| rst_n | nitro_seq | input | asynchronous reset, active low |
| ready | nitro_seq | output | high once vref has settled, low as soon as en falls |

## Settled output

The output tracks the NMOS threshold, so its settled value also serves as a process monitor.

| Corner | VREF | Source |
|---|---|---|
| tt, 1.2 V, 27 C | 511.0 mV | extracted, wakeup bench |
| ss_cold, 1.08 V, 0 C | 593.7 mV | extracted, wakeup bench |
| ff_hot, 1.32 V, 70 C | 424.8 mV | extracted, wakeup bench |
| sf, 1.2 V, 27 C | 553.2 mV | monitor, model bench's step run |
| fs, 1.2 V, 27 C | 468.1 mV | monitor, model bench's step run |
| tt under mismatch, 30 fixed-seed samples | sigma 6.0 mV, 498.0 to 521.6 mV | extracted, tc bench |

![Settled output against temperature](vref_temperature.png)

The plot shows the tc bench's settled points at each corner (extracted).

## Rows of the specification

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Wake-up, en to within 0.5% for good, 2 pF | at most 50 us | 8.6 us | 25.7 us | 28.8 us | extracted, wakeup bench |
| Ready after settling | at least 0 us | 32.9 us | 15.8 us | 12.7 us | extracted, wakeup bench |
| En to ready | at most 50 us | 41.5 us | 41.5 us | 41.5 us | extracted, wakeup bench |
| Output error at ready | at most 0.5% | 0.117% | 0.164% | 0.213% | extracted, wakeup bench |
| Output error at ready over four enable cycles | at most 0.5% | 0.121% | | | extracted, cycle bench |
| Temperature coefficient, box method, 0 to 70 C | at most 200 ppm/C | 47.1 ppm/C | 32.2 ppm/C | 48.8 ppm/C | extracted, tc bench |
| Temperature coefficient, worst of 30 mismatch samples | at most 400 ppm/C | 82.9 ppm/C | | | extracted, tc bench |
| Temperature coefficient at typical (stretch) | at most 100 ppm/C | 47.1 ppm/C | | | extracted, tc bench |
| Line, 1.08 to 1.32 V at 27 C | at most 8 mV | 1.13 mV | 1.18 mV | 1.07 mV | extracted, line bench |
| Supply rejection at 100 Hz (stretch) | at least 34 dB | 46.3 dB | | | extracted, psrr bench |
| Analog supply current, on | at most 400 nA | 209.6 nA | | | extracted, iq bench |
| Analog supply current, power-down | at most 20 nA | 0.80 nA | 0.16 nA | 7.11 nA | extracted, iq bench |
| Output error after a 10 us supply ramp, en high | at most 0.5% | 7.0e-4% | 1.1e-5% | 3.9e-7% | extracted, startup bench |
| Model wake-up | at most 50 us | 9.79 us | 21.5 us | 22.9 us | model |
| Model wake-up against the transistors | at most 20% at tt | 14.1% | 3.0% | 20.7% | model and extracted, model bench |
| Sequencer bench failures | 0 | 0 of 392552 checks | | | logic, seq_tb |
| Unknown outputs after reset, RTL and netlist | 0 | 0 | | | logic, seq_reset |
| Routing violations of the sequencer | 0 | 0 | | | logic, seq_flow |
| Setup slack, slow corner, 5% derate | at least 0 ns | 598.75 ns | | | logic, seq_flow |
| Hold slack, fast corner, 5% derate | at least 0 ns | 0.128 ns | | | logic, seq_flow |

The specification holds the model's agreement at typical only. At ss_cold and ff_hot it is printed beside
it, and ff_hot misses 20% by 0.7 points because the model has one loop time constant where the transistors
have a second, slower one (design notes, Real-number model).

The project adds its own rows, each met in the same run:

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Analog supply current, on, logic supply at 1.08 V | at most 400 nA | | | 269.7 nA | extracted, iq bench |
| Largest drift of a tc point over its last 50 us | at most 0.05% | 0.0014% | 0.0035% | 0.0017% | extracted, tc bench |
| The same, every mismatch sample | at most 0.05% | 0.0024% | | | extracted, tc bench |
| Largest drift of a line point over its last 50 us | at most 0.05% | 0.0006% | 0.0008% | 0.0009% | extracted, line bench |

## Wake-up

![Wake-up from en](wakeup.png)

When en rises the sequencer raises boost at once, a replica precharges vref and the bias lines, and an
injector kicks the bias loop. Boost falls 7.5 us after en, and the loop then settles vref through its own
time constants. The plot shows vref at each corner and boost and ready at tt (extracted, wakeup bench).

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Precharge error when boost falls | 3.1 mV | 39.1 mV | 18.3 mV | extracted, wakeup bench |
| Energy from vdda, en to ready | 39.6 pJ | 26.0 pJ | 62.1 pJ | extracted, model bench |
| The same, model | 36.3 pJ | 22.8 pJ | 57.6 pJ | model |
| Boost current (7.5 us) | 3.08 uA | 1.92 uA | 4.61 uA | extracted, model bench |

On a 10 us supply ramp with en held high and no boost, the slow injector starts the loop, and vref stays
within 0.5% from 100.2 us after the ramp starts at tt, 113.6 us at ss_cold and 81.0 us at ff_hot (extracted,
startup bench).

## Layout

![nitro_ref layout](nitro_ref_layout.png)

| Figure | Value | Source |
|---|---|---|
| Area from LVS | 44518 um2 | signoff/nitro_ref.toml |
| DRC | no violation | signoff/nitro_ref.toml |
| LVS | 214 devices and 5 ports matched | signoff/nitro_ref.toml |
| Extracted wiring capacitance | 2839 fF | signoff/nitro_ref.toml |
| LU.b, worst distance from a substrate tie | 16.8 um (limit 20 um) | `make rules` |

## Limits of use

- The supply range is 1.08 to 1.32 V and the temperature range 0 to 70 C. At two pairings that the corners
  leave out, ff at 1.08 V and 70 C and ss at 1.32 V and 0 C, the precharge follows the supply, and at the first
  vref settles 52.8 us after en, after ready (extracted, `make crossings`). Both stand in `signoff/pending`.
- Under mismatch the wake-up at ss_cold was 37.4 us at worst in eight fixed-seed samples (extracted,
  `make wakeup-mismatch`).
- The output is unbuffered. A load above 2 pF slows the wake-up, and any DC load shifts vref.

## Plots

`scripts/datasheet_plots.py` (`make plots RUN=FOLDER`) draws `vref_temperature.png` and `wakeup.png` from the
tc and wakeup benches' data in a sign-off run folder (`build/signoff/nitro` after `make test`). The plots
here come from the clean-clone run named above. `scripts/layout_png.py` (`make picture`) draws
`nitro_ref_layout.png` from the built GDS.
