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

Command for every row but the powerdown and comparator rows: `signoff sim benches/crossings.toml headroom biasstart stability comparator powerdown ac --corner slow_cold,fast_hot_low,ss_passives_low,ff_passives_high --samples 0 -j 2 --out build/crossings` (the target `make crossings` runs the same with four jobs). Its comparator runs were stopped when the comparator's gates changed, and rerun as below.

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

## What the crossings found

- The power-down current read 119 nA at fast_hot_low and 228 nA at ff_passives_high, over the specification's 200 nA. Ten minimum-length gates in the comparator's phase generator and output buffers each leaked about 20 nA at 70 C. Their channels are now 0.5 um long, and the powerdown rows above come from the rerun with that change (`signoff sim benches/crossings.toml powerdown --corner fast_hot_low,ff_passives_high --samples 0 -j 2 --out build/crossings_pd`). The case stays covered by the specification's own powerdown row at ff. The comparator row also comes from a rerun with the longer gates (`signoff sim benches/crossings.toml comparator --corner fast_hot_low,ss_passives_low,ff_passives_high --samples 0 -j 3 --out build/crossings_cmp`), and slow_cold is the ss corner of the comparator_trip row.
- fast_hot_low has the largest passband deviation, 0.236 dB against 0.3 dB, and the lowest codes are 16 and 19, which leaves the DAC more than three codes at each end.
- Every other figure is within its limit. The tuning loop's settling is on the pending list at every corner.
