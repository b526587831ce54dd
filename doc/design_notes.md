# NITRO design notes

These notes keep what we learned while building the first cut: each failure with its cause and fix, and the
operating points and leakage figures that the design review asked for. Figures come from the schematic.
Where a figure comes from a scratch deck rather than a bench in `tb/`, the note says so.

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
| ngspice stopped with "timestep too small" at clock edges of the sequencer, and the operating point at ss_cold failed with NaN node voltages | the PSP gate-current model of the kit's lv devices does not converge in ngspice 45 at the switching edges of the mapped cells | the sequencer's cells run on build-time copies of the lv devices with the gate current off (`scripts/logic_models.py`); the analog blocks keep the kit's own devices |
| With the default charge tolerance the transistor-level counter miscounted (ready 20 to 50 us late) | the inner nodes of the kit's flops carry only device charge, so the truncation-error control let internal transitions through too coarsely | `chgtol=1e-16` in every run, which gives the right count at a quarter of the cost of a 2 ns step limit |
| A clock with 5 ns edges exceeded the cells' 2.5 ns transition limit | bench stimulus | 1 ns edges through 1 kohm on clk, en and rst_n |
| The settled reference instance drifted 0.24% over 50 us | it was started from rough `.ic` values and then crawled through the bias loop's slow mode | `.nodeset` at typical values, so the instance starts at its own exact operating point |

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

## Injector disabled (R5)

`tests/faults/injector_disabled.patch` disconnects both injectors from pbias. Applied to a copy of the
project and run with `signoff sim signoff/nitro.toml wakeup --corner tt` (schematic), the bias current is
0.02 nA at the end of the run against 15.5 nA in the settled instance. The precharge leaves vref at 0.536 V
at 20 us, and it then sags to 0.443 V by 155 us, so the output never enters its band: wakeup_us reads the
whole 150 us window with settled = 0, and ready rises with a 5.6% error. The wakeup row fails, as it must.

## Open points

- The replica precharge tracks only half of vref's spread over corners (settled 0.630, 0.546 and 0.458 V
  against precharge 0.565, 0.544 and 0.506 V), so the precharge error is -66 mV at ss_cold and +48 mV at
  ff_hot. That is inside the 70 mV budget but uses it all, and it sets a wake-up of about 44 us at those
  corners.
- Without boost, an en edge at ss_cold takes about 600 us to settle, because the cascodes gated by vref slow
  the climb. The start-up row (10 us supply ramp) still settles in 70 us.
