# Fultune datasheet

Fultune is the average-power monitor channel of a laser driver on SKY130. It converts the monitor photodiode's current into a differential voltage through a third-order Butterworth Gm-C low-pass at 20 kHz, and it trims its own cutoff at every enable. The channel sleeps between diagnostic reads and gives a calibrated, settled reading within 200 us of waking. The analog blocks are hand-written SPICE on the PDK's 1.8 V devices, MIM capacitors and poly resistors, and the trim logic is synthesisable SystemVerilog.

```
 photodiode ─► mirror 1:100 ─► n1p ┐                           ┌─► outp
               reference leg ─► n1n ┤ ladder: six transconductors ├─► outn
                                    │ C1, C2, C3 from cap_array   │
 biasgen ─ vtune, biases, Vref, Vth ┴──────────────┬──────────────┘
   ▲ code[5:0], half                               │ vtune
 sar ◄─ cmp ─ comparator ◄─ replica (choppers, transconductor, Crep, reset)
   └─ rst_int, strobe, chop ─► comparator, replica
```

The mirror sinks a hundredth of the photocurrent from one side of node 1 against a 250 nA reference leg on the other, so the input is ±250 nA differential over the photocurrent range. The doubly terminated ladder gives (Ipd/100 − 250 nA)/(4 Gd) at its output, which is 11.1 kOhm from photocurrent to output at Gd = 225 nS and ±278 mV at full scale. Every resistor and the gyrator of the ladder are equal triode-degenerated transconductors with their own common-mode feedback. Their degeneration gate voltage vtune comes from a tuning loop whose master conducts the current of a 6-bit DAC. The replica is one more transconductor on Crep, chopped halfway through each integration so that its own offset cancels, and it is calibrated against the same resistor string that sets Vref and Vth, so the cutoff follows only Crep/C1, a resistor ratio and the clock period.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda | supply | analog supply, 1.62 to 1.98 V |
| vddd | supply | supply of the SAR and the interface cells, same range |
| vss | ground | common ground and substrate |
| ipd | input | photodiode anode, sinks 0 to 50 uA, clamped to vss until en and the bias are up |
| outp, outn | output | differential output, common mode 1.05 V, for 0.5 pF from each pin to vss. The cutoff rows hold with 0.5 pF on each output. The trim does not include the load, so a larger load lowers the cutoff. |
| en | input | high enables the analog blocks, low powers them down and resets the sequencer |
| clk | input | 1 MHz clock of the SAR |
| rst_n | input | asynchronous reset of the SAR, clears the held code |
| retain | input | at enable, skip the search if a finished code is held in the present range. A held code keeps the cutoff within its limit only at the supply and temperature of its search. After either has moved, enable with retain low, which searches again. The same holds while en stays high. |
| range | input | low for 20 kHz, high for 80 kHz; a change while en is high restarts the calibration |
| done | output | high once the code is final |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdda, vddd | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Photocurrent | 0 | 25 | 50 | uA |
| Clock frequency | | 1 | | MHz |
| Load on each output pin to vss | | 0.5 | | pF |

The cutoff rows hold with 0.5 pF on each output. The trim does not include the load, so a larger load lowers the cutoff.

The benches drive en, clk and the code lines through 1 kOhm with 2 ns edges, and the photodiode is a current source with a 5 pF junction biased from its own 1.8 V supply.

## Results

The tables below come from the circuits of commit 318baed, before the 80 kHz range was built, and have not been rerun. The README gives both ranges' figures from the CI run of commit d5a3ab7, and the paragraph after the table gives the rows that have changed their method or circuit since.

Every analog block is simulated as transistors from its schematic, with junction areas and estimated wire loads, and the capacitor array as drawn and extracted. The columns come from these runs:

- Extracted: a clean-clone run of `.ci/run` on commit 318baed, which ran `signoff run` whole on both configurations (SIGNOFF PASS for each). The mismatch column is its 20 fixed-seed samples at tt.
- Array: `signoff run signoff/cap_array.toml` in the same CI run.
- Logic: `sar_sim` and `sar_flow` in the same CI run.
- Model: the `model` bench in the same CI run, which also runs the channel on transistors beside it ("Model of the trim and the calibrated ladder"). It takes the comparator's trip error and the chop edge's term from the comparator deck at each corner.

The earlier datasheet also had a column with the array's schematic, which carries no wiring; it was not rerun after the node common-mode sizing, so it is left out.

| Row | Limit | Netlist | tt | ss | ff | Mismatch worst |
|---|---|---|---|---|---|---|
| Cutoff error after trim (ac) | 6% | extracted | 1.05% | 0.17% | 0.65% | 2.74% (median 1.03%) |
| | | model | 0.63% | 0.81% | 1.32% | |
| Trim code (ac) | | extracted | 27 | 42 | 13 | 21 to 35 |
| | | model | 27 | 42 | 14 | |
| Cutoff error with the SAR's code (startup) | 6% | extracted | 1.29% | 1.28% | 1.07% | not run |
| Passband deviation from Butterworth | 0.3 dB | extracted | 0.029 | 0.030 | 0.030 | 0.043 |
| THD at 1 kHz, 200 mV peak | -34 dB | extracted | -48.4 | -50.1 | -38.1 | not run |
| Output noise, 100 Hz to 100 kHz, half / full scale | 300 uV (tt) | extracted | 218.6 / 272.4 | 176.0 / 252.2 | 283.5 / 298.3 | not run |
| | | model | 219.2 / 287.0 | 178.8 / 263.8 | 279.7 / 310.8 | |
| Active supply current | 65 uA (tt) | extracted | 44.1 | | | not run |
| Power-down current | 200 nA (ff, 70 C) | extracted | | | 40.4 | not run |
| Enable to calibrated and settled within 1% | 200 us | extracted | 96.5 | 97.0 | 97.2 | not run |
| Wake with the retained code (stretch) | 120 us | extracted | 88.2 | 93.6 | 85.0 | not run |
| Transimpedance error against 11.1 kOhm | 25% | extracted | 6.2% | 16.6% | 5.1% | not run |
| Least phase margin, common-mode (ladder nodes, replica) and tuning loops | 45 deg | extracted | 52.6 | 56.3 | 48.3 | not run |
| Reference start-up | 20 us | extracted | 8.4 | 7.8 | 8.2 | not run |
| Cell saturation margin, ±0.15 V, top code | 0 mV (ss) | extracted | | 35.5 | | not run |
| Comparator trip against Vth, 20 ns / 2 ns steps | 1% | extracted | 0.11 / 0.03 | 0.33 / 0.32 | 0.23 / 0.19 | 0.18 at one sigma (`make mismatch-blocks` on commit d75b3d7) |
| Chop edge's term on the ramp | | extracted | +0.67% | +0.99% | +0.48% | |
| Output offset in the dark | | extracted | | | | 14.9 mV at one sigma (`make mismatch` on commit d75b3d7) |
| Nodes' and replica's common mode from vcm | | extracted | 0.64 mV worst | 1.65 mV worst | 0.43 mV worst | 1.45 mV at one sigma, worst of the four |
| Array response error | 1% | extracted | 0.33% | 0.88% | 0.54% | not run |
| Model against transistors, calibrated cutoff | 3% | model | 0.43% | 0.65% | 0.67% | |
| SAR bench failures, unknown outputs after reset | 0, 0 | RTL | 0, 0 | | | |
| Setup / hold slack, slow and fast corners, 5% derate | 0 ns | routed | 797.2 / 0.13 | | | |
| Route violations | 0 | routed | 0 | | | |

Three rows of the table have changed since, and the CI run of commit d5a3ab7 gives them on the present circuits (schematic, with the extracted array). The phase margins in the table were read from the voltage probe alone, which reads about 9 degrees high at the common-mode crossover, where the sense pairs' gates load the node. By double injection, with a MIM lead across each common-mode detector's degeneration, the least margins are 62.6, 66.7 and 57.3 degrees at tt, ss and ff, and 64.7 degrees in the 80 kHz range at tt. The active current in the table is at half scale, and full scale draws the most: 46.3 uA in the 20 kHz range and 64.1 uA in the 80 kHz range at tt. The ipd clamp lets go once en and the bias are up at full scale over 1.62 to 1.98 V and 0 to 70 C at tt, ss and ff, and then takes at most 0.006 nA of the photocurrent.

The model predicts 19.87 kHz at tt against the transistors' 19.79 kHz, from Vref = 100.36 mV and Vth = 200.72 mV read off the string, Gd = 223.9 nS, Ct = 12.1 fF and A = 72.6; it lands on the transistors' code at tt and ss and one code above at ff. Its half-scale noise is within 2% of the transistors' and its full-scale noise 4 to 5.4% high. The array's response error at ss is 0.88% against 0.31% before the node common-mode sizing: the nodes' MOS capacitance, larger with the 8 by 8 um sense devices, does not follow the MIM corner as the array does. The nodes' common-mode row gives the worst node at each corner from dark to full scale without mismatch (ac bench), against the plan's 1 mV at tt and 1.3 mV at ss; node 1 at ss and full scale is over it and stands in the pending list.

Under mismatch the calibrated cutoff spreads 1.30% at one sigma over the 20 samples at tt, with a worst of 2.74% and a median of 1.03% (`make mismatch` on commit d75b3d7). The chop cancels the replica's own offset (0.20 mV of ramp at one sigma against 12.5 mV unchopped) and the preamplifier the comparator's (0.18% of Vth at one sigma), both from `make mismatch-blocks` on the same commit. The nodes' and the replica's common modes spread 1.04 to 1.45 mV at one sigma, and the largest term left is the input pairs, degeneration and string together, which no run has separated (Design failures, "Cutoff error under mismatch, by term"). The ladder's cells are not chopped, so their offset currents shift the output's DC level. The channel's output offset is therefore the spread of the dark output, 14.9 mV at one sigma and 34.6 mV at worst from the -256.9 mV of the typical corner over the same 20 samples. A dark reading removes it. The tuning loop settles to a tenth of a code step in 5.5 us at tt, not in the two reset periods.

## Plots

The plots are drawn by fultune/plots.py from run folders of the channel's benches (transistors with the extracted array), and `make plot-files` redraws them without simulating. `make plots` runs those benches into build/plots. The response, start-up and noise plots below were drawn from the run folders of the CI run of commit 318baed, copied into build/plots.

![Frequency response at tt, ss and ff](response.png)

The frequency response after the trim search at each corner (ac bench). The cutoffs are 19.79, 19.97 and 20.13 kHz at tt, ss and ff.

![Start-up at tt](startup.png)

Start-up at tt with the photodiode at full scale, then steps to 25, 20 and 5 uA (startup bench, SAR in Icarus). The SAR tries 32, 16, 24, 28, 26 and 27, ends on code 27 with the half step, and the output is within 1% of final 96.5 us after en.

![Output noise density](noise.png)

Output noise density at half and full scale from `.noise` at tt, with the code held after the trim search and the replica in reset. ngspice has no periodic noise analysis, so the clocked parts are left out of this estimate. At full scale the cells give 46% of the noise power, the tuning line 26%, the rest of the bias generator 21%, the mirror 5% and the node 1 feed 1%.

![Calibrated cutoff against temperature and supply](cutoff_sweep.png)

The model's calibrated cutoff at tt, ss and ff over 0, 27 and 70 C and 1.62, 1.8 and 1.98 V (`make model-sweep` on commit fbe1f14), with the ac bench's cutoff on transistors at the three sign-off corners (`make plot-ac`). The model stays within 19.75 to 20.42 kHz over the 27 combinations. At the sign-off corners it read 0.75 to 2.3% away from the transistors then, so the lines are the model's, not the channel's. This plot predates the replica's chop, the stored comparator offset and the transcapacitance in the model and the counts, and neither the sweep nor its transistor points have been rerun since. "Model of the trim and the calibrated ladder" lists every point and the trim curve.

## Calibration sequence

The SAR counts clock periods from the first rising edge at which the synchronised en is high.

| Phase | Periods | Ends at |
|---|---|---|
| wait for the bias and the tuning loop | 28 | 28 us |
| six bits, each of 2 reset, 4 integrate, 4 integrate chopped and 1 compare periods | 66 | 94 us |
| 80 kHz range: six bits, each of 4 reset, 1 integrate, 1 integrate chopped and 1 compare periods | 42 | 70 us |
| done and half asserted, replica held in reset | | 94 us (70 us) |

The search starts at code 100000 and tries each bit from the top. For each bit the code is changed at the start of the reset, the replica is reset for two periods, integrates Vref = 100 mV for eight periods, and the comparator decides whether the ramp passed Vth = 200 mV. The SAR raises chop after the first four integrate periods and lowers it at the next reset, and the replica's input and output choppers then swap its cell's inputs and outputs, so the signal keeps its sign on Crep and the cell's offset current cancels over the two halves. A ramp above Vth means that Gd/Crep is too high, so the bit is cleared. The search ends on the largest code with Gd·T/Crep at most Vth/Vref = 2 (T = 8 us), which sets ωc = (Crep/C1)·2/T. A plain search stops up to one step low, so once done is high the half-step DAC cell rounds the result, and the quantisation error is at most half a step.

In the 80 kHz range every cell's Gd is four times larger and the replica integrates for a quarter of the time, so Gd·T/Crep = 2 holds with the same array, replica and comparator, and the cutoff moves up by exactly the ratio of the integration times. The four reset periods leave the tuning loop more time to settle after each code change, because the shorter integration would otherwise carry a larger share of its lag.

With retain high and a finished code held from the same range, done and half follow the 28-period wait and the search is skipped. A held code keeps the cutoff within its limit only at the supply and temperature of its search. After either has moved, enable with retain low, which searches again. The same holds while en stays high. The range is stored with the code, so a wake in the other range runs a full search. A change of range while en is high drops done and half and restarts the sequence through the 28-period wait. en low powers the analog blocks down and resets the sequencer, and the held code is kept. A search interrupted by en low clears the held code's valid flag, so the next enable runs a full search. rst_n low clears the held code.

The comparator subtracts Vth through series capacitors charged from the threshold taps during the reset, so it decides at one common mode, whatever the replica's common-mode offset from the string. A preamplifier of gain about 11 ahead of the StrongARM is closed in unity feedback during the reset, so the series capacitors also store its offset and the StrongARM's offset is divided by its gain.

## Capacitor array

The technique that sets this design apart is the capacitor array. The ladder's node capacitances C1, C2 and C3 and the replica's Crep are groups of equal cap_mim_m3_1 units in one common-centroid array.

| Group | Units | Placed as |
|---|---|---|
| C1 | 26 | two anti-parallel halves of 13 |
| C2 | 52 | two halves of 26 |
| C3 | 28 | two halves of 14 |
| Crep | 10 | two halves of 5 |
| dummies | 49 | the outer ring and the gaps |

The units are 4.91 um on a side in an array of 11 rows by 15 columns. `make ratios` finds the counts by an exhaustive search. For each count of C1, counting up from 24, the unit value follows from C1 less the node's own capacitance (cell inputs and outputs, grounded common-mode caps and the measured wiring per unit), and the other counts are the nearest even integers. The first set whose response error is within 1% wins. The response error is the worse of the calibrated cutoff's error and the passband deviation from a Butterworth at that cutoff, computed with the measured cell gain (A = 72.7 at tt) and transcapacitance (each cell is Gd + sCt, Ct = 12.1 fF at tt), for which the ladder ratios are refitted instead of the ideal 1:2:1. The replica's crossing carries the comparator's trip error and the chop edge's term from the comparator bench at tt (+0.057% and +0.74%), and the replica's grounded caps (14.6 um a side) take up the rest of Crep that its even count leaves. The search gives a response error of 0.333%.

`make array` places the eight half-groups and the dummies by constrained simulated annealing. The cost is the moment of inertia about the array centre with each unit weighted by the inverse of its group's count, and the constraint is zero ratio error under a unit gradient along the rows and along the columns, so every group shares the centroid. The method follows C. F. T. Soares, "Methods to improve the design and layout of analog filters in CMOS integrated circuits" (D.Sc. thesis, COPPE, Federal University of Rio de Janeiro, 2009, in Portuguese), sections I.1, II.2 and III.2. The same placement is drawn with klayout.db, with straight buses in the channels, grounded shield tracks between groups and equal wiring on every unit. The drawing is DRC and LVS clean and is extracted with Magic (capacitance only) for every channel bench.

![Drawn capacitor array](cap_array.png)

The array picture is drawn by `$PYTHON_EXE -m fultune.layout --png doc/cap_array.png` from build/gds/cap_array.gds.
