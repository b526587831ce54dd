# NITRO datasheet

NITRO is a resistorless voltage reference macro in IHP SG13G2 for duty-cycled use. It is enabled for each
ADC conversion, settles within 50 us with 2 pF on its output, and draws about 210 nA while on and under
1 nA while off at typical. The output sits near the NMOS threshold voltage extrapolated to 0 K, so it
follows the process corner. It is not trimmed, and every figure below is untrimmed.

The macro has two parts. nitro_ref is the analog reference, drawn in Magic (193.9 um by 288.4 um). nitro_seq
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
| rst_n | nitro_seq | input | asynchronous reset, active low |
| ready | nitro_seq | output | high once vref has settled, low as soon as en falls |

## Settled output

The output tracks the NMOS threshold, so its settled value also serves as a process monitor.

| Corner | VREF | Source |
|---|---|---|
| tt, 1.2 V, 27 C | 511.0 mV | extracted, wakeup bench |
| ss_cold, 1.08 V, 0 C | 593.7 mV | extracted, wakeup bench |
| ff_hot, 1.32 V, 70 C | 423.5 mV | extracted, wakeup bench |
| ss_hot_low, 1.08 V, 70 C | 594.2 mV | extracted, wakeup bench |
| ff_cold_high, 1.32 V, 0 C | 424.1 mV | extracted, wakeup bench |
| sf, 1.2 V, 27 C | 553.2 mV | monitor, model bench's step run |
| fs, 1.2 V, 27 C | 468.1 mV | monitor, model bench's step run |
| tt under mismatch, 30 fixed-seed samples | sigma 5.0 mV, 500.6 to 519.9 mV | extracted, tc bench |

![Settled output against temperature](vref_temperature.png)

The plot shows the tc bench's settled points at each corner (extracted).

## Rows of the specification

The README's results table gives every row at the five corners with its source; the main ones are repeated
here.

| Row | Limit | Worst of the five corners | Source |
|---|---|---|---|
| Wake-up, en to within 0.5% for good, 2 pF | at most 50 us | 33.7 us (ff_hot) | extracted, wakeup bench |
| Ready after settling | at least 0 us | 7.3 us (ff_hot) | extracted, wakeup bench |
| En to ready | at most 50 us | 41.0 us | extracted, wakeup bench |
| Output error at ready | at most 0.5% | 0.315% (ff_hot) | extracted, wakeup bench |
| Output error at ready over four enable cycles, tt | at most 0.5% | 0.202% | extracted, cycle bench |
| Temperature coefficient, box method, 0 to 70 C | at most 200 ppm/C | 59.8 ppm/C (ff) | extracted, tc bench |
| Temperature coefficient, worst of 30 mismatch samples at tt | at most 400 ppm/C | 75.2 ppm/C | extracted, tc bench |
| Line, 1.08 to 1.32 V at 27 C | at most 8 mV | 1.29 mV (ss) | extracted, line bench |
| Supply rejection at 100 Hz, tt (stretch) | at least 34 dB | 46.4 dB | extracted, psrr bench |
| Analog supply current, on, tt | at most 400 nA | 210.3 nA | extracted, iq bench |
| Analog supply current, power-down | at most 20 nA | 6.66 nA (ff_hot) | extracted, iq bench |
| Output error after a 10 us supply ramp, en high | at most 0.5% | 6.7e-4% (ss_cold) | extracted, startup bench |
| Model wake-up, tt | at most 50 us | 27.1 us | model, model bench |
| Model wake-up against the transistors, tt | at most 20% | 10.5% | model and extracted, model bench |

## Model

`model/nitro_ref_model.sv` is a real-number model of nitro_ref with the same ports. Its settled output is a
quadratic in temperature, and after the release of boost it has two states, vref on the output capacitance
and the bias loop's own state, so it shows both of the loop's modes. Every parameter comes from short
extracted runs of nitro_ref at the same corner, never from a wake-up time. The figures below come from
`make model-params` (five corners) and `make monitor` (sf and fs), both on the extracted netlist on
2026-12-25; the transistor figures are nitro_ref alone in the model bench's own wake run (en at 1 us, boost
released at 8.5 us, 2 pF), so they differ a little from the wakeup bench above, which has the sequencer in
the loop.

| Corner | Wake-up, model | Wake-up, extracted | Difference | Settled output, model | Settled output, extracted | Power-down, model | Power-down, extracted |
|---|---|---|---|---|---|---|---|
| tt | 27.1 us | 24.5 us | 10.5% | 511.1 mV | 511.0 mV | 0.73 nA | 0.67 nA |
| ss_cold | 6.3 us | 6.3 us | 0.9% | 593.6 mV | 593.6 mV | 0.13 nA | 0.12 nA |
| ff_hot | 34.5 us | 34.0 us | 1.5% | 423.5 mV | 423.5 mV | 6.66 nA | 6.71 nA |
| ss_hot_low | 8.6 us | 8.5 us | 1.3% | 594.2 mV | 594.2 mV | 0.46 nA | 0.43 nA |
| ff_cold_high | 31.8 us | 30.6 us | 4.1% | 424.1 mV | 424.1 mV | 1.83 nA | 1.69 nA |
| sf (monitor) | 4.0 us | 3.4 us | 17.0% | 553.2 mV | 553.2 mV | 0.84 nA | 0.81 nA |
| fs (monitor) | 32.8 us | 28.3 us | 16.0% | 468.1 mV | 468.0 mV | 0.80 nA | 0.63 nA |

The specification holds the wake-up agreement at tt within 20%; rows of our own hold it at the five corners,
with the settling after the release within 20%, the settled output within 0.1% at 0, 17.5, 35, 52.5 and
70 C and the power-down current within 20%. At fs, outside CI, the settling after the release misses by
21.5% and the power-down current by 26% (design notes, Real-number model). The sequencer's self-checking
bench runs around this model with the parameters of all five corners.

## Wake-up

![Wake-up from en](wakeup.png)

When en rises the sequencer raises boost at once. A small self-biased cell starts within 1 us and feeds a
replica that precharges vref and replicas that drive the bias lines, and an injector kicks the bias loop.
Boost falls 7.0 us after en at the earliest phase, and the loop then settles vref through its fast mode
(3.2 to 3.7 us) and its slow mode (15 to 18 us, about a third of the error), both from a small step on the
extracted macro in the model bench. The plot shows vref at each corner and boost and ready at tt
(extracted, wakeup bench).

| Figure | tt | ss_cold | ff_hot | ss_hot_low | ff_cold_high | Source |
|---|---|---|---|---|---|---|
| Precharge error when boost falls | 5.2 mV | 1.7 mV | 4.2 mV | 3.8 mV | 3.7 mV | extracted, wakeup bench |
| Boost cell current (one mirror unit) | 748 nA | 701 nA | 822 nA | 801 nA | 701 nA | extracted, wakeup_ref |
| Bias lines at the release, worse of the two | 0.9% | 3.8% | 1.9% | 1.8% | 1.6% | extracted, wakeup_ref |
| Energy from vdda, en to ready | 64.5 pJ | 48.9 pJ | 99.2 pJ | 55.3 pJ | 86.2 pJ | extracted, model bench (`make model-params`) |
| The same, model | 60.7 pJ | 46.7 pJ | 88.0 pJ | 53.1 pJ | 75.7 pJ | model (`make model-params`) |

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
| Area from LVS | 55936 um2 | signoff/nitro_ref.toml |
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
- The output is unbuffered. A load above 2 pF slows the wake-up, and any DC load shifts vref.

## Plots

`scripts/datasheet_plots.py` (`make plots RUN=FOLDER`) draws `vref_temperature.png` and `wakeup.png` from the
tc and wakeup benches' data in a sign-off run folder (`build/signoff/nitro` after `make test`). The plots
here come from the clean-clone run named above. `scripts/layout_png.py` (`make picture`) draws
`nitro_ref_layout.png` from the built GDS.
