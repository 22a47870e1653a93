# Model of the trim and the calibrated ladder

fultune/model.py predicts the code that the trim search finds, the calibrated cutoff and the output noise at one corner, from block simulations made at that corner. It uses the ladder equations of fultune/ratios.py, which also found the capacitor counts.

## Equations

Each step is one function of fultune/model.py, named beside it.

| Step | Equation | Function |
|---|---|---|
| Tuning line | vtune(code, half), read off the bias generator at every code, half step off and on | `tuning_voltage` |
| Cell | Gd(vtune), Ct(vtune) and A(vtune) = Gd·Ro, interpolated in the cell's sweep; the cell's short-circuit transadmittance is Y = Gd + s·Ct | `cell_at`, `conductance` |
| Replica ramp | v(T) = A·Vref·(1 − exp(−Gd·T / (A·Crep))), a lossy integrator | `ramp` |
| Chop edge | the ramp at the strobe is (1 + e_chop)·v(T) | `ramp_at` |
| Comparator | trips at Vth·(1 + e_trip) | `trip_level` |
| Crossing | Gd = −(A·Crep / T)·ln(1 − r / A) with r = (Vth/Vref)(1 + e_trip) / (1 + e_chop) | `crossing_conductance` |
| SAR search | six trials from 32; a trial's bit is kept while the ramp at the strobe stays at or below the trip level; the half step is added once done | `search` |
| Ladder | node equations of the doubly terminated third-order ladder with Y in place of Gd in all six cells and a loss of 2·Gd/A on each node; the cutoff is the −3 dB point | `ladder_cutoff`, `calibrated_cutoff` |
| Noise | each node's noise currents (two cells, the mirror on node 1) through the ladder's node impedance, with Y in every cell, to the output; noise on the bias lines moves every cell's Gd by the same dG, which at the DC node voltages v0 injects −dG·K·v0, K the cells' coupling | `output_noise_density`, `output_noise` |

The transcapacitance Ct is the imaginary part of a cell's short-circuit transadmittance over ω, positive when the output current leads the input voltage as it would through a capacitor from each input to its own output. It puts a lead of Ct/C1 into every cell of the ladder. For the ideal 1:2:1 ladder at 225 nS with C1 = 1.79 pF, the cell bench's 12.1 fF lowers the cutoff by 1.12%. The cell bench gives 12.1, 13.2 and 11.3 fF at tt, ss and ff with Gd at 225 nS. Along the model's sweep at tt, Ct falls from 14.1 fF at the lowest vtune that the codes reach to 8.0 fF at the highest, so the model takes it at each vtune, like A.

The chop edge term e_chop is the ramp at the strobe with the replica chopped at mid-integration against the same ramp without the chop, at one code, as a fraction. The chop edge adds charge to Crep, so e_chop is positive and the trim ends on a lower Gd. e_trip is the comparator's signed trip error at the trim search's 2 ns time step. Both come from the comparator bench's deck, run as one of the model's block simulations at the corner.

The count search (fultune/ratios.py) uses the same ladder and crossing with the design's values (fultune/design.toml): Ct from the cell bench at tt, and e_trip and e_chop in its `[crossing]` section from the comparator bench at tt (+0.057% and +0.74%).

## Parameters

`python3 -m fultune.model params` runs five block decks at the corner that signoff gives it, on the configured netlists ($SIGNOFF_HEADER and $SIGNOFF_NETLIST), and writes model_params.json in the run folder:

- benches/model_bias.sp: the bias generator at all 64 codes with the half step off and on, giving Vref, Vth, vcm and vtune(code, half).
- benches/model_cell.sp: one cell's Gd and A over the span of vtune that the codes reach (41 points, two DC sweeps), its Ct at each of those points (an .ac at 20 kHz on a copy with its outputs held at vcm and ±0.5 V on its inputs), and its input and output pin capacitances at 20 kHz with its common-mode loop closed.
- benches/array.sp: the array's four groups as configured (the extracted array in the sign-off configuration). The pin capacitances, the wiring estimates and the grounded MIM caps outside the array are added as in the count search, the MIM caps scaled with the corner.
- benches/comparator.sp: the comparator bench's own deck, with the real bias generator, replica and comparator on the configured array. The model reads its `trip_error_signed_pct` and `chop_error_pct` lines, and its `replica_node_ff`, the replica node outside the array (grounded caps, choppers, reset switch, comparator and wiring) by .ac at the corner. Either line missing, repeated or not a number, or a trip point not found, stops the model with an error naming the log. This deck takes 3 to 9 minutes a corner, most of the block simulations' time.
- benches/model_noise.sp: at the predicted code, with seven cells on the bias lines as in the channel, the short-circuit noise current of one cell at no input, the noise that reaches a cell with a full-scale input (0.28 V) from outside it, and the mirror's output noise at half and full scale. Every device's contribution is written, and `split_noise` splits them into those inside the cell and the rest. The rest, less its value at no input and divided by the input, is the density of dG: the noise of vtune, vbn and vcm together, with their correlation and the cell's compression at that input.

The parameter file holds these entries among others:

| Entry | Content | From |
|---|---|---|
| `cell.vtune_v`, `cell.gd_s`, `cell.ct_f`, `cell.gain` | the cell's sweep, in V, S, F and V/V | benches/model_cell.sp |
| `capacitance.node_f`, `capacitance.replica_f` | differential node and replica capacitance, F | benches/array.sp with the cell's pins, and the comparator bench's replica node |
| `trim.trip_error_pct`, `trim.chop_error_pct` | e_trip and e_chop, in percent | benches/comparator.sp |

A parameter file that is missing, is not JSON, lacks a section or holds a value of the wrong kind fails with an error naming the file and the entry. tests/test_model.py checks those cases, the noise split on a small table (and a table that lacks the total, does not add up or lacks the cell), and hand-worked cases:

- An ideal 1:2:1 ladder with the design's 225 nS and C1 = Gd / (2π·20 kHz) cuts off at 20 kHz. The replica of 0.9 pF crosses Vth at that Gd. The half step halves the worst quantisation error, from one step to half a step.
- With Ct = 12.1 fF in every cell the same ladder cuts off 1.12% lower, as the closed form Y² / (2·(sC1 + Y)·(s²C1² + sC1·Y + Y²)) gives, and the noise transfer from node 1 equals that closed form.
- A trip error of +0.5% and a chop term of +1.4% move the crossing to 225 nS·1.005/1.014 and the search from code 30 to code 28.
- Stubs of the comparator bench's output (tests/cases/comparator_*.log) are read, and one without the chop line, with a garbled or repeated figure, or with no trip point fails.

## Agreement with the transistors

The `model` bench (signoff/fultune.toml) runs the block decks, predicts, then runs the channel on transistors at the same corner: the trim search of benches/trim.spice, `.ac` and `.noise` at half and full scale (benches/model_chain.sp). It prints cutoff_error_pct, the model's calibrated cutoff against the transistors', which the model_agreement row holds to 3%. CI runs it at tt, ss and ff. It runs the comparator deck, its longest, and the channel beside the bias, cell and array decks, and took 4.5, 4.0 and 9.1 minutes in the CI run of commit 318baed.

From the CI run of `signoff run signoff/fultune.toml` on commit 318baed, schematic cells and the extracted array, after the cells' common-mode detectors and loads were sized for their match:

| Corner | Code, model / transistors | Cutoff, model / transistors (kHz) | cutoff_error_pct | Noise at half scale, model / transistors (uV) | Noise at full scale (uV) |
|---|---|---|---|---|---|
| tt | 27 / 27 | 19.875 / 19.790 | 0.43 | 219.2 / 218.6 | 287.0 / 272.4 |
| ss | 42 / 42 | 19.838 / 19.967 | 0.65 | 178.8 / 176.0 | 263.8 / 252.2 |
| ff | 14 / 13 | 20.264 / 20.130 | 0.67 | 279.7 / 283.5 | 310.8 / 298.3 |

The model takes e_trip and e_chop from the comparator deck at each corner (+0.032, -0.317 and +0.187% of trip error and +0.67, +0.99 and +0.48% of chop term at tt, ss and ff) and Ct from its cell deck (12.1, 11.2 and 12.9 fF at the predicted code's vtune). Its half-scale noise is within 2% of the transistors' and its full-scale noise 4 to 5.4% high. The CI run of commit 7a8c1ef, before that sizing, gave 2.20, 0.49 and 0.13% at tt, ss and ff, with the model one code above the transistors at tt and ff.

Before the chop, Ct and the crossing terms, the release run of commit c955723 gave 1.39, 2.26 and 0.75% at tt, ss and ff (codes 27, 42 and 14 against the transistors' 27, 41 and 14). Carrying Ct and the measured crossing terms moved the ss agreement from 2.26 to 0.49% and ff from 0.75 to 0.13%, and tt from 1.39 to 2.20%, where the model's and the transistors' trims then landed one code apart. At full scale the model gives the bias lines 41% of the noise power at tt. The first version of the noise model took the noise of vtune alone through the cells' small-signal dGd/dvtune, and read 20 to 28% high at full scale (Design failures, "Model's full-scale noise read high"). The noise row is judged on transistors only.

## Records

These take too long for CI and are make targets. Their results below name the run that made them.

`make model-sweep` on commit fbe1f14, before the model carried Ct, e_trip and e_chop, runs the block decks at tt, ss and ff (each with its own resistor and capacitor corner) over 0, 27 and 70 C and 1.62, 1.8 and 1.98 V, 27 runs, and writes build/model/cutoff_sweep.csv. Model only; code and calibrated cutoff in kHz:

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
