# Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges. The corners are in benches/crossings.toml, which includes signoff/fultune.toml, and every figure comes from the schematic blocks with the drawn array extracted (`signoff sim`, `--samples 0`).

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.62 V | 0 C | high |
| fast_hot_low | ff | 1.62 V | 70 C | low |
| ss_passives_low | ss | 1.62 V | 0 C | low |
| ff_passives_high | ff | 1.98 V | 70 C | high |

slow_cold is the ss corner of the specification's table, so its figures equal that corner's.

## Results

The crossings were run again once the cells' common-mode detectors, loads and load diodes were sized for their match and the array was redrawn at 26/52/28/10 units: `make crossings` on commit d75b3d7, which runs `signoff sim benches/crossings.toml headroom biasstart stability comparator powerdown ac --corner slow_cold,fast_hot_low,ss_passives_low,ff_passives_high --samples 0 -j 4 --out build/crossings`. The comparator at ff_passives_high did not finish in that run: ngspice had not ended its fourth trial after 30 minutes, with the mismatch records running beside it on the same cores. Run again alone (`signoff sim benches/crossings.toml comparator --corner ff_passives_high --samples 0`), its first three trials took 15 s each and the fourth, after a trial that left the comparator's input 0.33 mV from its trip, had not ended after 10 minutes, so it was stopped; at ff, the specification's corner, the same bench finishes its 11 trials in 297 s. That crossing's comparator figures are open, on the pending list.

| Bench | Block | Figure | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high | Limit |
|---|---|---|---|---|---|---|---|
| headroom | ota | least saturation margin, mV | 35.5 | 85.7 | 36.3 | 117.3 | at least 0 |
| biasstart | biasgen | start-up, the bench's two figures, us | 7.4 / 7.8 | 6.7 / 8.2 | 7.4 / 8.7 | 10.0 / 5.1 | 20 |
| stability | ota, biasgen | least common-mode margin, ladder nodes and replica, deg | 56.3 | 50.1 | 56.1 | 52.1 | 45 |
| stability | biasgen | tuning loop margin, deg | 118.0 | 125.9 | 124.2 | 115.9 | 45 |
| stability | biasgen | tuning loop settling to a tenth of a step, us | 6.1 | 4.3 | 5.3 | 5.1 | |
| ac | channel | trim code | 42 | 20 | 18 | 38 | 3 to 60 |
| ac | channel | cutoff error, % | 0.17 | 4.19 | 2.81 | 0.96 | 6 (3 stretch) |
| ac | channel | passband deviation, dB | 0.030 | 0.217 | 0.107 | 0.034 | 0.3 |
| ac | channel | nodes' common mode from vcm, dark / half / full scale, worst node, mV | -0.76 / -0.79 / -1.65 | -3.10 / -1.34 / -3.09 | +7.55 / -1.16 / -0.65 | +0.54 / +0.74 / +0.31 | |
| powerdown | mirror, all | power-down current at 50 uA, nA | 0.47 | 21.9 | 0.47 | 40.4 | 200 at ff |
| comparator | comparator | trip error, % of Vth, 20 ns / 2 ns | 0.33 / 0.32 | 0.16 / 0.07 | 0.35 / 0.32 | not finished | 1 |
| comparator | replica | chop edge's term on the ramp, % | +0.99 | +0.65 | +0.71 | not finished | |

Two figures moved against the run below. The cutoff error at fast_hot_low rose from 2.83 to 4.19%, over the 3% stretch though within the 6% limit, and at ss_passives_low from 2.08 to 2.81%. The 8 by 8 um sense devices put 39 fF more MOS capacitance on the replica node, whose fixed part is now about 10% of Crep against 7% of C1 for the ladder nodes', so Crep/C1 follows the MOS capacitance across corners more than before: the comparator bench reads the replica node at 308.9 fF at tt, 340.1 fF at slow_cold and 282.8 fF at fast_hot_low. The passband at fast_hot_low, the thinnest margin, went from 0.183 to 0.217 dB. The nodes' common modes, which the earlier runs did not list, reach +7.55 mV at ss_passives_low in the dark and -3.10 mV at fast_hot_low; the circuits of commit c1e4040 gave +5.00 and -2.19 mV at the same points (`signoff sim benches/crossings.toml ac --corner ss_passives_low,fast_hot_low --samples 0` on that commit), so the sizing made them larger. Both are on the pending list with the node common mode's level at ss.

## Run on commit cb8d218

The crossings were run again once the replica was chopped, the comparator stored its offset and the array was redrawn at 24/46/24/10 units: `make crossings` on commit cb8d218, which runs `signoff sim benches/crossings.toml headroom biasstart stability comparator powerdown ac --corner slow_cold,fast_hot_low,ss_passives_low,ff_passives_high --samples 0 -j 4 --out build/crossings`. Every figure is within its limit.

| Bench | Block | Figure | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high | Limit |
|---|---|---|---|---|---|---|---|
| headroom | ota | least saturation margin, mV | 35.6 | 77.3 | 39.6 | 109.4 | at least 0 |
| biasstart | biasgen | start-up after enable / after a supply ramp, us | 8.2 / 7.7 | 6.5 / 8.2 | 7.4 / 8.6 | 9.4 / 5.1 | 20 |
| stability | ota, biasgen | least common-mode margin, deg | 73.9 | 69.4 | 70.5 | 72.4 | 45 |
| stability | biasgen | tuning loop margin, deg | 117.7 | 125.5 | 123.6 | 115.5 | 45 |
| stability | biasgen | tuning loop settling to a tenth of a step, us | 6.1 | 4.3 | 5.4 | 5.1 | (2, open) |
| ac | channel | trim code | 42 | 19 | 17 | 39 | 3 to 60 |
| ac | channel | cutoff error, % | 0.37 | 2.83 | 2.08 | 0.48 | 6 |
| ac | channel | passband deviation, dB | 0.025 | 0.183 | 0.087 | 0.032 | 0.3 |
| powerdown | mirror, all | power-down current at 50 uA, nA | 0.47 | 21.9 | 0.47 | 40.4 | 200 at ff |
| comparator | comparator | trip error, % of Vth, 20 ns / 2 ns | 0.33 / 0.30 | 0.06 / 0.05 | 0.40 / 0.36 | 0.27 / 0.21 | 1 |
| comparator | replica | chop edge's term on the ramp, % | +1.03 | +0.77 | +0.79 | +0.79 | |

fast_hot_low now has a cutoff error of 2.83%, within the 3% stretch, where the unchopped replica and the previous counts gave 2.07%. The count search and the model take the chop edge's term at tt (+0.74 to +0.76%), and the crossings move it by up to +0.27% at slow_cold. The passband at fast_hot_low, the thinnest margin before, fell from 0.236 to 0.183 dB with the transcapacitance in the counts.

## First run

The first run, on the unchopped replica with the first comparator and the array of 24/48/22/10 units, gave these figures (`signoff sim benches/crossings.toml headroom biasstart stability comparator powerdown ac --corner slow_cold,fast_hot_low,ss_passives_low,ff_passives_high --samples 0 -j 2 --out build/crossings`):

| Bench | Block | Figure | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high | Limit |
|---|---|---|---|---|---|---|---|
| headroom | ota | least saturation margin, mV | 35.6 | 77.3 | 39.6 | 109.4 | at least 0 |
| biasstart | biasgen | start-up after enable / after a supply ramp, us | 13.5 / 13.9 | 6.3 / 7.5 | 7.1 / 6.9 | 9.3 / 4.1 | 20 |
| stability | ota, biasgen | least common-mode margin, deg | 74.4 | 69.9 | 71.2 | 72.7 | 45 |
| stability | biasgen | tuning loop margin, deg | 117.6 | 125.4 | 123.5 | 115.5 | 45 |
| stability | biasgen | tuning loop settling to a tenth of a step, us | 6.1 | 4.3 | 5.4 | 5.1 | (2, open) |
| ac | channel | trim code | 41 | 19 | 16 | 39 | 3 to 60 |
| ac | channel | cutoff error, % | 2.96 | 2.07 | 0.60 | 0.30 | 6 |
| ac | channel | passband deviation, dB | 0.068 | 0.236 | 0.143 | 0.049 | 0.3 |
| powerdown | mirror, all | power-down current at 50 uA, nA | 0.45 | 21.9 | 0.45 | 40.3 | 200 at ff |
| comparator | comparator | trip error, % of Vth, 20 ns / 2 ns | 0.03 / 0.53 | 0.01 / 0.25 | 0.52 / 0.41 | 0.75 / 0.33 | 1 |

## What the first run found

- The power-down current read 119 nA at fast_hot_low and 228 nA at ff_passives_high, over the specification's 200 nA. Ten minimum-length gates in the comparator's phase generator and output buffers each leaked about 20 nA at 70 C. Their channels are now 0.5 um long, and the powerdown rows above come from the rerun with that change (`signoff sim benches/crossings.toml powerdown --corner fast_hot_low,ff_passives_high --samples 0 -j 2 --out build/crossings_pd`). The case stays covered by the specification's own powerdown row at ff. The comparator row also comes from a rerun with the longer gates (`signoff sim benches/crossings.toml comparator --corner fast_hot_low,ss_passives_low,ff_passives_high --samples 0 -j 3 --out build/crossings_cmp`), and slow_cold is the ss corner of the comparator_trip row.
- fast_hot_low has the largest passband deviation, 0.236 dB against 0.3 dB, and the lowest codes are 16 and 19, which leaves the DAC more than three codes at each end.
- Every other figure is within its limit. The tuning loop's settling was on the pending list at every corner; with each trial's reset held for 20 us the search makes the same decisions at tt and ss (Design failures, "Tuning loop lag against the trim decisions"), so it is no longer.
