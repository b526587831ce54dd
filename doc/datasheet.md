# NITRO datasheet

NITRO is a resistorless voltage reference macro in IHP SG13G2 for duty-cycled use. It is enabled for each ADC
conversion, settles within 50 us with 2 pF on its output, and draws about 210 nA once boost has fallen and
under 1 nA while off at typical. The output sits near the NMOS threshold voltage extrapolated to 0 K, so it
follows the process corner. It is not trimmed, and every figure below is untrimmed.

The macro has two parts. nitro_ref is the analog reference, drawn in Magic (216.7 um by 351.3 um). nitro_seq
is the wake-up sequencer in sg13g2_stdcell. It raises boost with en and counts six clock periods after its
two-flop synchroniser before releasing it, and raises ready after forty, so at 1 MHz boost falls 7.0 to
8.0 us and ready rises 41.0 to 42.0 us after en, depending on where en falls against the clock. The benches
put en just before a rising edge, where both come earliest.

## Where the figures come from

Every figure names its source:

- **extracted**: nitro_ref simulated from the netlist that `signoff` extracts from the built layout, with
  the transistor-level sequencer in the loop where the bench has one. These come from the clean-clone run of
  `.ci/run` (`make test`) on 2026-12-25 that the README's results table records. signoff itself marks the
  wakeup and cycle rows "met on the schematic", because the sequencer in those benches has no layout.
- **model**: `model/nitro_ref_model.sv` in Icarus, on parameters that the model bench takes from extracted
  nitro_ref runs at the same corner (`make model-params`, which writes the committed files that the
  sequencer's bench reads; the bench in CI checks them against its own run).
- **logic**: the sequencer's own benches and flow, in the same run.
- **monitor**: `make monitor`, the model bench's extracted runs at sf and fs (1.2 V, 27 C), outside CI, on
  2026-12-25.

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C), ff_hot (ff, 1.32 V, 70 C), ss_hot_low (ss,
1.08 V, 70 C) and ff_cold_high (ff, 1.32 V, 0 C), with worst-case passives at the ss corners and best-case
at the ff ones. The extracted figures come from the clean-clone run of 2026-12-25 that the README records.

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
| rst_n | nitro_seq | input | asynchronous reset, active low. Every flop is cleared while en or rst_n is low. Whenever en can be high while vddd comes up, hold rst_n low until vddd and clk are running: otherwise the flops power up in an unknown state, and ready can be high before vref has settled. |
| ready | nitro_seq | output | high once vref has settled, low as soon as en falls |

## Settled output

The output tracks the NMOS threshold, so its settled value also serves as a process monitor.

| Corner | VREF | Source |
|---|---|---|
| tt, 1.2 V, 27 C | 511.1 mV | extracted, wakeup bench |
| ss_cold, 1.08 V, 0 C | 593.9 mV | extracted, wakeup bench |
| ff_hot, 1.32 V, 70 C | 423.4 mV | extracted, wakeup bench |
| ss_hot_low, 1.08 V, 70 C | 593.3 mV | extracted, wakeup bench |
| ff_cold_high, 1.32 V, 0 C | 424.9 mV | extracted, wakeup bench |
| sf, 1.2 V, 27 C | 553.3 mV | monitor, model bench's step run |
| fs, 1.2 V, 27 C | 468.1 mV | monitor, model bench's step run |
| tt under mismatch, 30 fixed-seed samples | sigma 6.6 mV, 491.9 to 522.1 mV | extracted, tc bench |

![Settled output against temperature](vref_temperature.png)

The plot shows the tc bench's settled points at each corner (extracted).

## Rows of the specification

The README's results table gives every row at the five corners with its source; the main ones are repeated
here.

| Row | Limit | Worst of the five corners | Source |
|---|---|---|---|
| Wake-up, en to within 0.5% for good, 2 pF | at most 50 us | 25.8 us (ff_cold_high) | extracted, wakeup bench |
| Ready after settling | at least 0 us | 15.2 us (ff_cold_high) | extracted, wakeup bench |
| En to ready | at most 50 us | 41.0 us | extracted, wakeup bench |
| Output error at ready | at most 0.5% | 0.108% (ff_cold_high) | extracted, wakeup bench |
| Output error at ready over four enable cycles, tt | at most 0.5% | 0.097% | extracted, cycle bench |
| Temperature coefficient, box method, 0 to 70 C | at most 200 ppm/C | 76.5 ppm/C (ff) | extracted, tc bench |
| Temperature coefficient, worst of 30 mismatch samples at tt | at most 400 ppm/C | 92.1 ppm/C | extracted, tc bench |
| Line, 1.08 to 1.32 V at 27 C | at most 8 mV | 1.55 mV (ss) | extracted, line bench |
| Supply rejection at 100 Hz, tt (stretch) | at least 34 dB | 44.8 dB | extracted, psrr bench |
| Analog supply current, on, settled, after boost, tt | at most 400 nA | 210.7 nA | extracted, iq bench |
| Analog supply current, power-down | at most 20 nA | 7.00 nA (ff_hot) | extracted, iq bench |
| Output error after a 10 us supply ramp, en high | at most 0.5% | 4.0e-5% (tt) | extracted, startup bench |
| Model wake-up, tt | at most 50 us | 24.2 us | model, model bench |
| Model wake-up against the transistors, tt | at most 20% | 2.3% | model and extracted, model bench |

## Model

`model/nitro_ref_model.sv` is a real-number model of nitro_ref with the same ports. Its settled output is a
quadratic in temperature, and after the release of boost it has two states, vref on the output capacitance
and the bias loop's own state, so it shows both of the loop's modes. Every parameter comes from short
extracted runs of nitro_ref at the same corner, never from a wake-up time. The figures below come from
the model bench of the clean-clone run (five corners, the same as `make model-params`) and `make monitor`
(sf and fs, run on the same circuit), both on the extracted netlist on 2026-12-25; the transistor figures are nitro_ref alone in the model bench's own wake run (en at 1 us, boost
released at 8.5 us, 2 pF), so they differ a little from the wakeup bench above, which has the sequencer in
the loop.

| Corner | Wake-up, model | Wake-up, extracted | Difference | Settled output, model | Settled output, extracted | Power-down, model | Power-down, extracted |
|---|---|---|---|---|---|---|---|
| tt | 24.2 us | 24.8 us | 2.3% | 511.2 mV | 511.1 mV | 0.78 nA | 0.70 nA |
| ss_cold | 7.5 us | 7.6 us | 0.5% | 593.7 mV | 593.7 mV | 0.14 nA | 0.12 nA |
| ff_hot | 22.2 us | 22.2 us | 0.3% | 423.4 mV | 423.4 mV | 7.00 nA | 7.07 nA |
| ss_hot_low | 21.8 us | 21.4 us | 1.7% | 593.3 mV | 593.3 mV | 0.50 nA | 0.44 nA |
| ff_cold_high | 24.9 us | 26.1 us | 4.8% | 424.9 mV | 424.9 mV | 1.96 nA | 1.81 nA |
| sf (monitor) | 23.1 us | 24.1 us | 3.9% | 553.4 mV | 553.3 mV | 0.87 nA | 0.82 nA |
| fs (monitor) | 25.1 us | 25.2 us | 0.5% | 468.3 mV | 468.0 mV | 0.86 nA | 0.69 nA |

The specification holds the wake-up agreement at tt within 20%; rows of our own hold it at the five corners,
with the settling after the release within 20%, the settled output within 0.1% at 0, 17.5, 35, 52.5 and
70 C and the power-down current within 20%. The settling row misses at ss_cold, where the transistors come
inside the band 0.067 us after the release and the model at once (open in `signoff/pending`). At fs,
outside CI, the power-down current misses by 25.3%; the other rows are met at sf and fs. The sequencer's self-checking
bench runs around this model with the parameters of all five corners.

## Wake-up

![Wake-up from en](wakeup.png)

When en rises the sequencer raises boost at once. A small self-biased cell starts within 1 us and feeds a
replica that precharges vref and replicas that drive the bias lines, and an injector kicks the bias loop.
Boost falls 7.0 us after en at the earliest phase, and the loop then settles vref through its fast mode
(3.5 to 4.2 us) and its slow mode (8.6 to 10.5 us, a quarter to two fifths of the error), both from a small
step on the extracted macro in the model bench. The plot shows vref at each corner and boost and ready at tt
(extracted, wakeup bench).

| Figure | tt | ss_cold | ff_hot | ss_hot_low | ff_cold_high | Source |
|---|---|---|---|---|---|---|
| Precharge error when boost falls | 0.7 mV | 3.0 mV | 5.5 mV | 2.3 mV | 2.8 mV | extracted, wakeup bench |
| Boost cell current (one mirror unit) | 561 nA | 533 nA | 627 nA | 572 nA | 547 nA | extracted, wakeup_ref |
| Bias lines at the release, worse of the two | 0.45% | 2.3% | 0.65% | 2.5% | 2.6% | extracted, wakeup_ref |
| Slow-mode time constant | 9.2 us | 9.0 us | 8.2 us | 9.6 us | 9.2 us | extracted, wakeup_ref |
| Analog supply current while boost is high, mean from 0.5 us after en | 6.2 uA | 5.3 uA | 8.5 uA | 5.7 uA | 7.5 uA | extracted, model bench |
| Energy from vdda, en to ready | 70.0 pJ | 53.8 pJ | 106.9 pJ | 58.6 pJ | 94.0 pJ | extracted, model bench |
| The same, model | 64.7 pJ | 50.1 pJ | 96.5 pJ | 54.4 pJ | 83.1 pJ | model |

Under mismatch the wake-up of nitro_ref alone was recorded over thirty fixed-seed samples at each of the
two corners where it is worst (`make wakeup-mismatch`, extracted, each sample against its own settled
output, ready at 41.0 us):

| Figure | ss_hot_low | ff_cold_high |
|---|---|---|
| Samples within 50 us, with ready after settling and the precharge within 30 mV | 30 of 30 | 30 of 30 |
| Longest wake-up | 31.4 us | 32.7 us |
| Least margin to ready | 9.6 us | 8.3 us |
| Largest precharge error | 20.4 mV | 25.7 mV |
| Wake-up, mean plus three sigma | 39.7 us | 43.4 us (after ready; open in `signoff/pending`) |

Every sample meets its limits, but at ff_cold_high the mean plus three sigma of the wake-up lies 2.4 us
after ready. Taken as a normal spread (mean 21.5 us, sigma 7.3 us), about four parts in a thousand there
would see ready before the output has settled to 0.5%, too few for thirty samples to show.

On a 10 us supply ramp with en held high and no boost, the slow injector starts the loop (extracted, startup
bench, error under 7e-4% after 500 us at every corner).

## Layout

![nitro_ref layout](nitro_ref_layout.png)

| Figure | Value | Source |
|---|---|---|
| Area from LVS | 76132 um2 | signoff/nitro_ref.toml |
| DRC | no violation | signoff/nitro_ref.toml |
| LVS | matched | signoff/nitro_ref.toml |
| LU.b, worst distance from a substrate tie | 16.78 um (limit 20 um) | rules bench, signoff/nitro.toml |

## Limits of use

- The supply range is 1.08 to 1.32 V and the temperature range 0 to 70 C. Over the 20 crossings of process,
  supply ends and temperature ends (extracted, `make crossings`, design notes) every wake-up ends within
  27.4 us of en, before ready; the bias lines are within 3.4% at the release and the precharge within
  8.3 mV.
- Under mismatch the wake-up's mean plus three sigma passes ready at ff_cold_high (above), which stands in
  `signoff/pending`.
- vdda must supply the boost's current (above), with short peaks far above its average when boost rises,
  so it needs local decoupling.
- The output is unbuffered. A load above 2 pF slows the wake-up, and any DC load shifts vref.

## Plots

`scripts/datasheet_plots.py` (`make plots RUN=FOLDER`) draws `vref_temperature.png` and `wakeup.png` from the
tc and wakeup benches' data in a sign-off run folder (`build/signoff/nitro` after `make test`). The plots
here come from the clean-clone run named above. `scripts/layout_png.py` (`make picture`) draws
`nitro_ref_layout.png` from the built GDS.
