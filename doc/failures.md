# Design failures

Each entry is a failure met while bringing up the channel, with its cause and the fix. The first group comes from the first cut at the typical corner, the second from closing the corners and drawing the array.

## Node 1 common mode collapsed to 0.59 V
The mirror and the reference leg sink 250 nA from each side of node 1 at half scale. The only source for it was the two node 1 cells through their common-mode feedback, whose range is a fraction of a unit current, so the node fell out of the pair's headroom and the ladder's DC gains split 3:1 between node 1 and node 3. A fixed PMOS unit into each side of node 1 cured the half-scale case, but the common mode still moved from 0.91 V at full scale to 1.32 V in the dark, and the output at a tenth of full scale was half its design value. The mirror now feeds each side with half of what the two legs sink (Ipd/200 from a PMOS copy of the photocurrent, plus 125 nA), so the input is purely differential at every light level.

## Beta-multiplier built from the cells' stacked unit
The cells' current-source unit has a triode stack under its saturated device. Used in the 1:8 delta-Vgs reference, the stack swamped the reference resistor and the reference ran at twice its current with vbn at 1.37 V. The core now uses plain long devices, and vbn comes from a separate PMOS unit into a diode-connected copy of the stacked unit.

## Power-down current of 35 uA
With en low, the start-up node floated and held the start-up device on against the vbp pull-up, and the comparator's SR latch started from a metastable operating point with its gates at mid-rail. We added a pull-down on the start-up node and a reset on the latch, driven by the replica's reset line, so every state in power-down is defined.

## Comparator decisions followed the kickback, not the ramp
The threshold taps sit behind hundreds of kOhm of string. At the strobe the kickback moved their difference by 67 mV while the replica's Crep held its own, so the trip point was 43 mV low. A floating 1 pF across the taps holds their difference. The common-mode kick then differed between the replica and the taps, so equal 0.52 pF grounded caps were added on both, and the ratio search counts the replica's half of them.

## Comparator regenerated the wrong way with a strong tail
With a 4/0.15 tail the input devices entered triode within a nanosecond and the latch resolved against the input (a 100 mV input gave the wrong output with ideal sources). A 0.42/1 tail keeps the pairs in saturation through the decision. The pairs then work near weak inversion, where a common-mode difference between the replica and the taps shifts the trip point, so the cells' common-mode sense devices were lengthened from 2 um to 6 um, which halves the cells' common-mode offset to 4 mV.

## Trim trials decided on numerical error
With the transient step left at 20 ns, the comparator's decision in the trim search depended on the step, not on its inputs. The search's trials now limit the step to 2 ns.

## Kit junction diode stops the transient
The bench photodiode's 5 pF pw2nd junction made ngspice stop with a time step too small as the ipd clamp released, in every variant tried (pw2nd 5v5, 11v0, nvt and lvt, a series resistance, gear integration, looser tolerances). The bench photodiode uses a plain 5 pF for now, which is listed as open.

## Capacitor array core shape
The array script looked for core shapes only up to the square root of the unit count in rows, which left no odd-by-odd core for counts of 9, 17, 8 and 3 half-units. It now searches every row count.

## Calibration comparator tripped 6 to 9% above Vth
The first cut compared v(rp,rn) with v(thp,thn) on two input pairs near weak inversion. The replica's common-mode loop held rp and rn about 7 mV below the taps, and the two pairs turned that difference into a threshold error of +6% at tt and +9% at ss, the largest term of the cutoff error (16.6% at ss). The comparator now subtracts the threshold with series capacitors: during reset they sample thp and thn on their outer plates with their inner plates on vcm, and at the end of reset the inner switches open first and the outer plates move to rp and rn, so a single pair decides at one common mode.

## Comparator decisions followed the time step
With a 0.42/1 tail and only wiring on its internal nodes, the StrongARM resolved a few millivolts within a nanosecond, and its decision at a 2 ns step limit differed from that at 0.2 ns. A 0.42/8 tail and 50 fF MIM caps on xl, xr, outl and outr stretch the decision over tens of nanoseconds, and two equal inverters on each side load outl and outr alike whatever the latch holds.

## Common-mode detector saturated at full scale
The cells' common-mode detectors were plain pairs near weak inversion with a few tens of millivolts of linear range. At full scale node 1 swings 0.52 V differential, the pairs were fully steered, node 1's common mode rose to 1.17 V, and common-mode noise appeared at the output (648 uV at full scale against 270 uV at half scale). Each detector pair now has 0.4 MOhm of poly between its sources and its own 0.83 uA tail, so it stays linear over the whole swing.

## Detector offset from the pg sinks
The fixed sinks under the load diode had their drains at pg, about 1.02 V, while the pair tails sat near 0.44 V. Their 0.8% higher current put every node 0.5 to 1 mV above vcm, which is most of the 1 mV allowance. Each sink now sits under an lvt device gated by vcm, like an input device, so it works at the tails' drain voltage.

## Common-mode phase margin at ff
With the degenerated detector's higher gain, node 2's common-mode loop kept only 46 degrees at ff with a three-copy load diode. Four copies on four sinks bring it to 58 degrees.

## Detector tail headroom at ss
With 2 um wide sense devices the tail under the low-side device had 4 mV less than saturation at ss, 1.62 V, 0 C and -0.15 V per side. The sense and reference devices are now 4 um wide.

## Mirror output unit dominated the noise
The 1 by 4 um output unit at 0.5 uA gave 34% of the output noise power at full scale, mostly flicker, and the feed's copy another 16%. Every mirror unit now has 0.43 MOhm of res_high_po under its source, with vbc raised by 0.36 V through 1.2 MOhm under the cascode bias diode.

## Node 1 feed imbalance
The 125 nA feed from two PMOS units in series did not match the NMOS reference leg, so node 1 sat 3 to 4 mV off vcm at tt. The PMOS diode is now fed from copies of both the output unit and the reference leg, so Ipd/100 + 250 nA splits exactly in half. With standard PMOS units and full degeneration the feed node fell to 0.35 V and the feed cascode left saturation, so the feed units are lvt with 0.2 MOhm.

## ipd clamp released before the mirror could carry full scale
The clamp let go when vbc reached about 0.5 V, but a degenerated unit needs about 1.1 V on vbc to carry 0.5 uA at ss. The clamp now releases only when a degenerated replica unit pulls more than about 0.6 uA from a 1.5 MOhm poly pull-up, which does not depend on the bias that is still rising.

## Cross-group coupling on the array's buses
Adjacent bus tracks of different groups coupled up to 55 fF (c1n to c2p), which no count can correct. Grounded shield tracks between groups bring it to about 12 fF, and shield tracks on both channel edges, with every track the same length, take out the coupling of the plates to the outer tracks that depended on the placement.

## Array DRC and shorts when the unit side changed
At 5.51 um the top-plate strip no longer enclosed the first via3, and at 4.31 um the fixed stub offsets overlapped and shorted every port. The strip now starts from the first via, vias sit on a 5 nm grid, and the stub positions scale with the side.

## MIM model terms in the count search
The first cut's 0.19 fF/um perimeter term gave 60.65 fF for a unit where the kit's model gives 59.84 fF. The search now takes the kit model's own terms: 2.0 fF/um2 over the side plus 0.15 um, and 0.152 fF/um.

## Count search against the drawn array
With the array's wiring measured per unit on one drawing, the search and the drawing did not agree: a smaller array carries more wiring per unit, up to 40% more on Crep's bus, so the sets from 14 and 20 C1 units, which passed the search, missed 1% once drawn and extracted with their own wiring (1.3% and 4.5%). The search now starts at 24 C1 units, whose drawing gives back the wiring it was searched with, and the replica's grounded caps take up the rest of Crep that its even count leaves (11.5 um then, 11.92 um since the transcapacitance entered the search).

Once the cells' transcapacitance was in the search, the raw C2 count fell almost exactly between 44 and 46 units (44.9 and 45.4 for the two drawings), and C1's wiring per unit moved by about 10% with the placement. With the annealer's seed 1 the search and the drawing alternated between 24/44/24/10 at 5.51 um and 24/46/24/10 at 5.47 um for three redraws. Of seeds 2 to 9 at 24/46/24/10, every drawing but seed 2's passed DRC and LVS, and only seed 3's wiring gives back the same counts and side, so the array is placed with seed 3.

## Array row missed at ss and ff
The array bench first held every capacitance outside the array at its typical value, but the grounded MIM caps on nodes 1 and 2 and on the replica follow the cap corner as the array does. The response error read 3.9% at ss and 3.5% at ff. The bench now measures a 12 um MIM cap at the same corner and scales those caps by its value against the typical model.

## Replica output offset under mismatch
The cutoff_mismatch row reads 23.6% worst of 20 samples at tt, and the spread is one-sided toward low cutoffs. The trim search's logged ramps show why. In every sample the ramp at each trial code is the nominal ramp plus one constant, from -23 mV to +49 mV (samples 6 and 19 of the CI run of commit 85bbf04), so the error adds to the ramp and does not scale with Gd. It is the replica cell's output offset current integrated on Crep. About 5.5 nA, under 1% of the cell's branch currents, gives 49 mV in 8 us on 0.9 pF, while the signal current Gd·Vref is only 22.5 nA. In the ladder the same offset only shifts the nodes' DC levels. Device sizing cannot bring the branch currents to the 0.05% match that a 1% error would need. The fix is to cancel the offset in time, by chopping the replica (swapping its input and its output halfway through the integration, so the signal adds and the offset cancels), or by auto-zeroing it during the reset. Either changes the replica, the SAR's timing and the plan. Attempt 2 below builds the chop.

Attempt 1, chopping, in a scratch copy that is not committed: eight lvt transmission gates (NMOS 0.42/0.15 um, PMOS 0.42/0.35 um) swap the replica cell's inputs between refp and refn and its outputs between rp and rn, driven by a chop line that rises 4 us into the 8 us integration (6.1 us into each trial of benches/trim.spice) and stays high until the next trial. In the channel it comes through a kit buffer like the other logic lines. Only the ac bench was run: `signoff sim signoff/fultune.toml ac --corner tt --samples 20` on that copy. The cutoff_mismatch row read 4.58% worst (sample 6), 0.42 to 4.58% over the 20 samples with a median of 1.6%, against 23.6% worst and 7.4% median unchopped. Without mismatch the cutoff error was 0.04% at code 28. The ramps at a fixed code did not all move toward the nominal one. Sample 2's difference at code 32 fell from -18.6 to -2.9 mV, sample 1's stayed at +25 mV, and sample 3's went from +5.6 to -15.4 mV. A sample's own ladder needs another code than the nominal one, so the difference of the ramps alone does not measure the error. The chopper is not built into the product: the SAR has no chop output yet, the startup and wake benches were not run with it, and the switches carry no junction areas or wire loads in that copy.

Attempt 2, the chopper in the product: the SAR drives chop (low through the reset and the first four integrate periods, high for the last four and the compare), a kit buffer on vddd carries it to the replica, and the same eight lvt transmission gates sit at the cell's pins with junction areas and wire loads. The trim search of benches/trim.spice drives chop with the SAR's timing, and the startup and wake decks run with the SAR's own chop (codes 27, 42 and 13 at tt, ss and ff, as before). `make mismatch` on that tree, with the unchanged comparator, the old array and no transcapacitance in the counts, gave a worst cutoff error of 5.68% (sample 12) and a median of 2.30%, 0 of 20 samples over 6%. The mean was -2.02%, which is the typical corner's own error, and the spread 2.34% at one sigma. The nodes' common modes spread 2.9 to 4.3 mV at one sigma at half scale and the replica's 5.0 mV, and the ramp at code 32 spread 14.4 mV, so the chop takes out the replica's offset but leaves the terms that the mismatch table below breaks down.

## Model's cell deck: output pin capacitance with its common-mode loop open
The model's cell deck first held the pin copy's outputs on DC sources. That opens the cell's common-mode loop, so its amplifier sits at a rail and the output pin reads a different capacitance: 28.4 fF at ff against 22.9 fF with the loop closed. The outputs are now driven through 1 F at 20 kHz only, so the cell sets their DC as in the ladder. The same deck took 3 to 5 minutes a corner, because each of its 81 operating points was solved from scratch with gmin stepping. Gd and the gain now come from two DC sweeps of vtune, and the sweeps take 41 points, which moved Gd by at most 0.03% against 81. With the HSPICE compatibility mode that the sign-off's start-up file sets, every sweep point still falls back to gmin stepping (without it, 5 of 162 did), so the sweeps save less than they could. Against the 0.1 Hz .ac of the first deck, Gd moved by 0.01 to 0.08% and the gain by 0.3 to 1.1% at ff.

## Model's full-scale noise read high
The model first took the noise of vtune alone and moved each cell's Gd by its small-signal slope dGd/dvtune. Its full-scale noise read 359.4 uV at tt against 281.7 uV on transistors, and 20 to 24% high at ss and ff (model bench on commit fbe1f14). Two things were left out: vbn and vcm come from the same bias generator as vtune, so their noise is correlated with it, and a cell with 0.28 V across its input gives 7% less current change per volt of vtune than its slope at a few millivolts (operating points of one cell at tt, in a scratch deck that is not committed). The noise deck now gives one cell a full-scale input and writes every device's contribution to its output. What comes from outside the cell, less the same at no input, gives the density of the cells' common dG. At tt the model then gives 299.0 uV at full scale.

The chopped residual is not zero. With Vref = 0 the replica's ramp at the strobe reads 18.6 mV at one sigma unchopped and 0.31 mV chopped over 20 samples at tt (`make mismatch-blocks` on commit 7a8c1ef), and in every sample of an earlier run of the same bench the chopped residual was about -1.7% of the unchopped offset. The first half of the integration is about 130 ns shorter than the second, because the comparator releases the replica 40 ns after its series capacitors reach rp and rn and the chop edge comes from the SAR's clock. The residual is 0.16% of Vth at one sigma, under the 0.2% that the plan gives this term, so the chop edge stays on the clock.

## Cutoff error under mismatch, by term
`make mismatch` with the chopped replica, the offset-storing comparator and the counts that carry the cells' transcapacitance (the circuits of commit 2b97ace) gave a worst cutoff error of 3.21% over the 20 samples at tt (sample 20), a median of 1.05%, a mean of -0.42% and 1.71% at one sigma. The ramp at code 32 still spreads 14.4 mV at one sigma, because it also moves with every shared change of Gd. Each term's one-sigma share of the cutoff, against the plan's:

| Term | Plan | Measured | From |
|---|---|---|---|
| Quantisation within the half step | 0.43% | 0.53% | a step of 1.84% at code 27 (ac bench's trial ramps at tt), over the square root of 12 |
| Replica offset after chopping | 0.2% | 0.16% | 0.31 mV of ramp with Vref = 0, 20 samples (`make mismatch-blocks` on commit 7a8c1ef) |
| Comparator offset, stored | 0.3% | 0.25% | trip error of 20 samples (`make mismatch-blocks` on commit 7a8c1ef), against 0.82% before the preamplifier |
| Nodes' common mode | 0.5% | 1.03% | the 20 samples' cutoff error against their mean node common mode: -0.56% per mV (the cells' -1% per 1.8 mV gives -0.56%), with the nodes at 2.9, 2.9 and 4.3 mV at one sigma |
| Input pairs, degeneration and string | 0.6%, 0.4% and 0.25% | 1.22% together | what is left of the 1.71% once the four terms above are taken out; not separated by a run |
| Sum (root of squares) | 1.07% | 1.71% | |

Two terms are over their shares. The nodes' common modes sit at about twice the plan's 1.5 mV, so their sizing is the next step. The remainder that no run separates is about 1.6 times the plan's three lines together, and it takes a run with mismatch on one device group at a time to split it. Twenty samples give each sigma to about 16%.

## Comparator feedback switch leaked into the inner plate
The preamplifier's feedback switches first had lvt PMOS devices like the other switches. During the integration one preamplifier output rises to within 10 mV of vdda, and an lvt PMOS with its gate at vdda then leaks about 1.3 nA into the floating inner plate at tt (0.13 uA at ff), which moved the trip point by about 7% at tt. The feedback switches' PMOS devices are standard-Vt. The same slip is the comparator's planted fault, because the preamplifier absorbs the first fault's 1.2 um input device (its trip error stayed within 1% at tt and ff on a scratch copy).

## Replica released before the threshold charge drained
When the series capacitors move from the taps to rp and rn, they bring the taps' difference onto the replica's plates, and that charge drains through the replica's reset switch. With the replica released a few ns after the move, about 1.7 mV stayed on Crep at tt with the first comparator and 3.3 mV with the preamplifier, and the ramp carried it at every code. The release now comes about 40 ns later, and the residue is 0.01 to 0.05 mV at tt, ss and ff.

## Comparator's Miller capacitance on the replica node
Without neutralisation, the preamplifier pair's gate-drain capacitance added about 10 fF across the replica node as the preamplifier left saturation near the trip point, so Crep's fixed part followed the preamplifier's gain. Two cross-connected dummies cancel it to about 2.7 fF. The replica node outside the array now reads 197.9 fF at tt with 11.92 um grounded caps (comparator bench), 52.1 fF of it devices and wiring against 27.1 fF before the choppers and the preamplifier, and the replica's grounded caps went to 10.66 um to keep Crep. The model takes this node from the comparator bench at each corner.
