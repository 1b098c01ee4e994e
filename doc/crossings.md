# Corner crossings

The sign-off corners pair slow transistors with the lowest input and cold, and fast transistors with the highest input and hot. These runs take each block's shortest bench to the crossings that the specification's ranges also allow. They run outside CI, from a configuration of kind models with four corners of its own and the same cells and extracted pump cell as signoff/yerlo.toml:

| corner | process | temperature | input | resistors and MIM | output rail |
|---|---|---|---|---|---|
| ss_cold_065 | ss | 0 C | 0.65 V | low | 1.95 V |
| ff_hot_036 | ff | 70 C | 0.36 V | high | 1.0 V |
| ss_high_rc | ss | 0 C | 0.36 V | high | 1.0 V |
| ff_low_rc | ff | 70 C | 0.65 V | low | 1.95 V |

Each bench was run as `signoff sim CONFIG BENCH --corner ss_cold_065,ff_hot_036,ss_high_rc,ff_low_rc`, with the cells of commit 9d878e5 (the clock chain's final noc) and the pump cell drawn as in that commit. The clock bench and the whole-circuit benches were not run at the crossings.

## Results

| bench | figure | ss_cold_065 | ff_hot_036 | ss_high_rc | ff_low_rc | budget |
|---|---|---|---|---|---|---|
| detector | rising thresholds, low and high tap (V) | 0.3804, 0.4704 | 0.3799, 0.4698 | 0.3806, 0.4706 | 0.3799, 0.4698 | 0.365 to 0.395, 0.455 to 0.485 |
| detector | hysteresis, low and high tap (mV) | 7.0, 7.1 | 7.8, 8.2 | 6.8, 6.8 | 8.0, 8.5 | 5 to 10 |
| ovskip | rising trip (V) | 1.928 | 1.930 | no figure: two rising edges of skip on the slow ramp | 1.923 | 1.85 to 1.95 |
| ovskip | delay after crossing, rising (us) | 1.59 | 0.98 | | 0.81 | about 1 clock |
| phases | gap, boost margin (ns) | 6.3, 6.0 | 13.6, -4.6 | 31.9, 31.6 | 5.7, 5.3 | positive |
| pump_cell (extracted) | output resistance (kOhm) | 18.2 | 19.5 | 25.8 | 18.1 | 37 |
| pump_cell (extracted) | energy a period (pJ) | 1.46 | 0.45 | 0.43 | 1.55 | 0.36 at tt |
| pump_cell (extracted) | idle cell back current (nA) | 0.023 | 0.044 | 0.006 | 0.021 | 100 |
| starter | output 10 us and 100 us after a 0.45 V step (V) | 0.13, 0.62 | 0.74, 0.76 | 0.09, 0.63 | 0.69, 0.70 | release at 0.9 V |

## Findings

- **ovskip chatters at ss with high resistors.** Its comparator output crossed twice on the slow ramp through 1.9 V, so the bench refuses to give a trip point. The hysteresis that held 58 to 74 mV elsewhere is too small against the slower ramp response there. It is listed in signoff/pending (corner_crossings).
- **A boost is lost at ff, hot, with the lowest input.** The phases bench gives a negative boost margin (-4.6 ns) at ff_hot_036 with the rail at 1.0 V, the same failure as one mismatch sample at ss with the rail at 0.8 V (phases_margin_slow in signoff/pending).
- **The starter releases at no crossing**, as at ss and ff of the sign-off corners; its output stalls at 0.62 to 0.76 V.
- The detector, the pump cell's resistance and its idle back current hold at every crossing. The pump cell's energy a period exceeds its typical budget at every corner with a 0.65 V input, as it does at tt (cell_energy_typical in signoff/pending).
