# Model of the trim and the calibrated ladder

fultune/model.py predicts the code that the trim search finds, the calibrated cutoff and the output noise at one corner, from block simulations made at that corner. It uses the ladder equations of fultune/ratios.py, which also found the capacitor counts.

## Equations

Each step is one function of fultune/model.py, named beside it.

| Step | Equation | Function |
|---|---|---|
| Tuning line | vtune(code, half), read off the bias generator at every code, half step off and on | `tuning_voltage` |
| Cell | Gd(vtune) and A(vtune) = Gd·Ro, interpolated in the cell's sweep | `cell_at`, `conductance` |
| Replica ramp | v(T) = A·Vref·(1 − exp(−Gd·T / (A·Crep))), a lossy integrator | `ramp`, `ramp_at` |
| Comparator | trips at Vth·(1 + e), e its trip error | `trip_level` |
| Crossing | Gd = −(A·Crep / T)·ln(1 − (Vth/Vref)(1 + e) / A) | `crossing_conductance` |
| SAR search | six trials from 32; a trial's bit is kept while v(T) stays at or below the trip level; the half step is added once done | `search` |
| Ladder | node equations of the doubly terminated third-order ladder with a loss of 2·Gd/A on each node; the cutoff is the −3 dB point | `ladder_cutoff`, `calibrated_cutoff` |
| Noise | each node's noise currents (two cells, the mirror on node 1) through the ladder's node impedance to the output; noise on the bias lines moves every cell's Gd by the same dG, which at the DC node voltages v0 injects −dG·K·v0, K the cells' coupling | `output_noise_density`, `output_noise` |

The comparator's trip error e is taken as zero. Its bench is too slow to run beside the trim at every corner, and the comparator_trip row bounds it to 1%. The CI run of commit 85bbf04 measured 0.06, 0.03 and 0.03% at tt, ss and ff with 20 ns time steps, as in the trim search, and 0.34, 0.53 and 0.18% with 2 ns steps, which would move the predicted cutoff by as much.

## Parameters

`python3 -m fultune.model params` runs four block decks at the corner that signoff gives it, on the configured netlists ($SIGNOFF_HEADER and $SIGNOFF_NETLIST), and writes model_params.json in the run folder:

- benches/model_bias.sp: the bias generator at all 64 codes with the half step off and on, giving Vref, Vth, vcm and vtune(code, half).
- benches/model_cell.sp: one cell's Gd and A over the span of vtune that the codes reach (41 points, two DC sweeps), and its input and output pin capacitances at 20 kHz with its common-mode loop closed.
- benches/array.sp: the array's four groups as configured (the extracted array in the sign-off configuration). The pin capacitances, the wiring estimates and the grounded MIM caps outside the array are added as in the count search, the MIM caps scaled with the corner.
- benches/model_noise.sp: at the predicted code, with seven cells on the bias lines as in the channel, the short-circuit noise current of one cell at no input, the noise that reaches a cell with a full-scale input (0.28 V) from outside it, and the mirror's output noise at half and full scale. Every device's contribution is written, and `split_noise` splits them into those inside the cell and the rest. The rest, less its value at no input and divided by the input, is the density of dG: the noise of vtune, vbn and vcm together, with their correlation and the cell's compression at that input.

A parameter file that is missing, is not JSON, lacks a section or holds a value of the wrong kind fails with an error naming the file and the entry. tests/test_model.py checks those cases, the noise split on a small table (and a table that lacks the total, does not add up or lacks the cell), and a hand-worked case. An ideal 1:2:1 ladder with the design's 225 nS and C1 = Gd / (2π·20 kHz) cuts off at 20 kHz. The replica of 0.9 pF crosses Vth at that Gd. The half step halves the worst quantisation error, from one step to half a step.

## Agreement with the transistors

The `model` bench (signoff/fultune.toml) runs the block decks, predicts, then runs the channel on transistors at the same corner: the trim search of benches/trim.spice, `.ac` and `.noise` at half and full scale (benches/model_chain.sp). It prints cutoff_error_pct, the model's calibrated cutoff against the transistors', which the model_agreement row holds to 3%. The bench takes about 6 minutes a corner, and CI runs it at tt, ss and ff.

From `signoff run signoff/fultune.toml --release` on commit c955723, schematic cells and the extracted array:

| Corner | Code, model / transistors | Cutoff, model / transistors (kHz) | cutoff_error_pct | Noise at half scale, model / transistors (uV) | Noise at full scale (uV) |
|---|---|---|---|---|---|
| tt | 27 / 27 | 19.877 / 19.605 | 1.39 | 234.3 / 232.9 | 299.0 / 281.7 |
| ss | 42 / 41 | 19.847 / 19.408 | 2.26 | 191.6 / 189.8 | 273.5 / 262.5 |
| ff | 14 / 14 | 20.239 / 20.392 | 0.75 | 297.4 / 297.2 | 326.9 / 308.3 |

The model reads 1.4% high at tt and 2.3% at ss, where it finds the next code up, and 0.75% low at ff. Its half-scale noise is within 1% of the transistors' and its full-scale noise 4 to 6% high. At full scale it gives the bias lines 38% of the noise power at tt, 51% at ss and 18% at ff. The first version of the noise model took the noise of vtune alone through the cells' small-signal dGd/dvtune, and read 20 to 28% high at full scale (Design failures, "Model's full-scale noise read high"). The noise row is judged on transistors only.

## Records

These take too long for CI and are make targets. Their results below name the run that made them.

`make model-sweep` on commit fbe1f14 runs the block decks at tt, ss and ff (each with its own resistor and capacitor corner) over 0, 27 and 70 C and 1.62, 1.8 and 1.98 V, 27 runs, and writes build/model/cutoff_sweep.csv. Model only; code and calibrated cutoff in kHz:

| Process | Temperature | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|---|
| tt | 0 C | 30, 20.25 | 27, 20.09 | 25, 20.20 |
| tt | 27 C | 30, 20.00 | 27, 19.88 | 25, 19.93 |
| tt | 70 C | 33, 20.13 | 29, 20.24 | 26, 19.98 |
| ss | 0 C | 42, 19.85 | 39, 19.92 | 36, 19.75 |
| ss | 27 C | 44, 20.08 | 40, 20.04 | 37, 19.88 |
| ss | 70 C | 56, 19.96 | 41, 19.91 | 37, 19.78 |
| ff | 0 C | 17, 20.42 | 14, 20.04 | 12, 20.01 |
| ff | 27 C | 17, 20.16 | 15, 20.28 | 13, 20.20 |
| ff | 70 C | 19, 20.28 | 16, 20.33 | 14, 20.24 |

The model's calibrated cutoff stays within 19.75 to 20.42 kHz, 2.1% of 20 kHz at worst, over the 27 combinations. At the three sign-off corners the model reads 0.8 to 2.3% away from the transistors (table above), so these are the model's figures, not the channel's. At ss, 70 C and 1.62 V the cell's gain falls to 25 and the search moves to code 56. doc/cutoff_sweep.png draws them with the ac bench's transistor points at the three sign-off corners.

`make trim-curve` writes build/model/trim_curve.csv, the calibrated cutoff at every code with the half step off and on, from the sweep's tt, 27 C, 1.8 V parameters (commit fbe1f14, model only). The codes reach 10.41 kHz at code 0 and 37.71 kHz at code 63. One code moves the cutoff by 1.8 to 3.0%, and the half step by 1.0 to 1.6%. Code 27 gives 19.67 kHz with the half step off and 19.88 kHz with it on.
