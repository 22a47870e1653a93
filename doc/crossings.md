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
- Every other figure is within its limit. The tuning loop's settling is on the pending list at every corner.
