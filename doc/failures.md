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
The bench photodiode's 5 pF pw2nd junction made ngspice stop with a time step too small as the ipd clamp released, in every variant tried (pw2nd 5v5, 11v0, nvt and lvt, a series resistance, gear integration, looser tolerances). The bench photodiode uses a linear 5 pF, which the plan now takes as the photodiode's junction, so it is no longer listed as open.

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
The clamp let go when vbc reached about 0.5 V, but a degenerated unit needs about 1.1 V on vbc to carry 0.5 uA at ss. The clamp was then made to release only when a degenerated replica unit pulls more than about 0.6 uA from a 1.5 MOhm poly pull-up, which does not depend on the bias that is still rising. The entry "ipd clamp held at 1.98 V and 0 C" replaces that detector's inverter.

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

After the node common modes were sized (next entry), the same run on the new circuits gave 2.74% worst, a median of 1.03%, a mean of -0.47% and 1.30% at one sigma. The node term's regression then reads -0.71% per mV on a mean common mode that spreads 0.92 mV, 0.65%; with less spread in the nodes the fit also takes up whatever else moves both the common modes and Gd in the same sample, so the cells' own -0.56% per mV, which gives 0.52%, is the closer estimate of this term, at the plan's 0.5%. `make mismatch-blocks` on the same circuits (commit d75b3d7) gave 0.18% of trip error at one sigma for the comparator and 0.20 mV of chopped ramp with Vref = 0 for the replica (12.5 mV unchopped), whose sense pairs and loads changed with the ladder's:

| Term | Plan | Measured after | From |
|---|---|---|---|
| Quantisation within the half step | 0.43% | 0.53% | the same DAC step at code 27 as before |
| Replica offset after chopping | 0.2% | 0.10% | 0.20 mV of ramp with Vref = 0 against Vth = 200.7 mV, 20 samples |
| Comparator offset, stored | 0.3% | 0.18% | trip error of 20 samples |
| Nodes' common mode | 0.5% | 0.52% | the cells' -0.56% per mV times the nodes' mean common mode, 0.92 mV at one sigma (the regression gives 0.65%) |
| Input pairs, degeneration and string | 0.6%, 0.4% and 0.25% | 1.05% together | what is left of the 1.30% once the four terms above are taken out; not separated by a run |
| Sum (root of squares) | 1.07% | 1.30% | |

The remainder that no run separates is now the only term over its share, the largest left.

## Comparator feedback switch leaked into the inner plate
The preamplifier's feedback switches first had lvt PMOS devices like the other switches. During the integration one preamplifier output rises to within 10 mV of vdda, and an lvt PMOS with its gate at vdda then leaks about 1.3 nA into the floating inner plate at tt (0.13 uA at ff), which moved the trip point by about 7% at tt. The feedback switches' PMOS devices are standard-Vt. The same slip is the comparator's planted fault, because the preamplifier absorbs the first fault's 1.2 um input device (its trip error stayed within 1% at tt and ff on a scratch copy).

## Replica released before the threshold charge drained
When the series capacitors move from the taps to rp and rn, they bring the taps' difference onto the replica's plates, and that charge drains through the replica's reset switch. With the replica released a few ns after the move, about 1.7 mV stayed on Crep at tt with the first comparator and 3.3 mV with the preamplifier, and the ramp carried it at every code. The release now comes about 40 ns later, and the residue is 0.01 to 0.05 mV at tt, ss and ff.

## Comparator's Miller capacitance on the replica node
Without neutralisation, the preamplifier pair's gate-drain capacitance added about 10 fF across the replica node as the preamplifier left saturation near the trip point, so Crep's fixed part followed the preamplifier's gain. Two cross-connected dummies cancel it to about 2.7 fF. The replica node outside the array now reads 197.9 fF at tt with 11.92 um grounded caps (comparator bench), 52.1 fF of it devices and wiring against 27.1 fF before the choppers and the preamplifier, and the replica's grounded caps went to 10.66 um to keep Crep. The model takes this node from the comparator bench at each corner.

## Node common modes under mismatch
The 20 samples of `make mismatch` on the circuits of commit 2b97ace put the nodes' common modes 2.9 to 4.3 mV from vcm at one sigma at half scale and the replica's 5.0 mV, against the plan's 1.5 mV. The cm offset deck (`make cm-offset`, benches/cm_offset.sp) raises each device's threshold by 1 mV in turn at tt, or its poly body by 1%, and multiplies the common-mode slope by the device's own sigma from the kit's matching constants. A scratch version of it on the old cell gave 5.0 mV for a cell on its own (the replica): the detector's mirror 4.4 mV (cm_diode and cm_copy, 3 by 5 um lvt at 1.67 uA, 2.3% current match), the loads 1.7 mV, the sense and reference pairs 1.4 mV and the load diode 1.2 mV. A ladder node, held by two cells, gets half the square, 3.5 mV. That is the spread that the samples showed, and it agrees with the hand estimate of the review's K7.

Attempts, each checked with the stability bench at ff and the same deck:
- Standard-Vt PMOS in the mirror and the loads: a 3 by 5 um pfet_01v8 needs 1.30 V of vsg at 1.67 uA and tt, and a 2 by 20 um one 1.73 V, where the sense devices leave the mirror 55 mV of room at ss. Not possible.
- Mirror 12 by 20 um and loads and load diode 2 by 20 um, lvt: the cell's offset fell to about 2 mV, but the common-mode loops kept 19 to 35 degrees at ff. The pg node's pole, four diodes' gm over six gates of 40 um2, fell to about 0.7 MHz, under the loops' 1.1 MHz crossover, and the mirror's gates on cm_load slow half of the detector's path. The mirror alone at 12 by 20 um kept 52 degrees.
- Mirror 20 by 20 um with 40 kOhm of poly under each device: 0.99 mV against 1.12 mV at 12 by 20 um, for 18 mV of the sense device's margin at ss. Not taken.
- Loads and load diode 1.5 by 15 um over 330 kOhm of poly: 1.63 mV for the replica's cell, but pg sat 62 mV under cm_load, the sense devices then carried 5 nA more than the reference devices through their drain voltage, and every node sat 0.64 mV under vcm at tt, 1.95 mV at node 1 at ss and full scale (ac bench), against the plan's 1 and 1.3 mV. At 2.5 by 15 um pg is within 10 mV of cm_load.

Fix: the mirror is 12 by 20 um (0.60% at one sigma; at l = 20 a wider device only raises gm/I). The loads and the load diode are 2.5 by 15 um, each over 330 kOhm of poly (gm Rs near 0.5), which lowers the pg current that a load's threshold costs without pulling pg's pole down as more area would. The sense and reference pairs are 8 by 8 um. Their gates add about 78 fF to each output pin, which lowers the common-mode crossover, and nodes 1 and 2 carry 17 um grounded caps instead of 12 um, so the least common-mode margin is 48.3 degrees at ff (67.9 before). The count search took the new pins, 107.4 fF an output against 29.0 fF, the cell gain of 72.7 and the replica node's 91.2 fF, and moved to 26/52/28/10 units at 4.91 um with 14.6 um replica caps, drawn and extracted. Node 1 also carries the mirror's common-mode feed, whose four 1 by 8 um PMOS units moved it 1.1 mV at one sigma (same deck); they are now 2 by 16 um, 0.55 mV. The stability bench now also breaks the replica's own common-mode loop (its sense comes in on its own ports, which the channel ties to rp and rn): 52.2 degrees at ff, where a scratch probe on the old replica, not committed, read about 74.

The deck now gives 1.59 mV for a cell on its own: the mirror 1.12 mV, the sense pairs 0.68, the loads with their poly 0.68, the load diode 0.47, the tails 0.24, the detector tails 0.24 and the sinks 0.17. A cell at a ladder node gives 0.80 mV, so nodes 2 and 3 get about 1.13 mV, and the mirror's output units, reference legs and feed add 0.74 mV at node 1, about 1.35 mV there. `make mismatch` before and after, 20 samples at tt, half scale, one sigma about the mean:

| | Before (commit 2b97ace circuits) | After |
|---|---|---|
| Node 1 common mode | 2.92 mV | 1.41 mV |
| Node 2 common mode | 2.93 mV | 1.44 mV |
| Node 3 common mode | 4.31 mV | 1.04 mV |
| Replica common mode | 5.02 mV | 1.45 mV |
| Means of the four | -0.53 to +2.30 mV | -0.33 to +0.17 mV |
| Cutoff error, worst | 3.21% | 2.74% |
| Cutoff error, median | 1.05% | 1.03% |
| Cutoff error, one sigma | 1.71% | 1.30% |
| Output in the dark, one sigma | 27.5 mV | 14.9 mV |

Every node and the replica are within 1.5 mV at one sigma. The replica's 1.45 mV is close to the limit, and the deck's 1.59 mV for it is over: its largest share is the detector's mirror, 1.12 mV, which is at its size limit in the sense devices' headroom at ss. Twenty samples give each sigma to about 16%.

## Tuning loop lag against the trim decisions
The tuning loop settles to a tenth of a code step in 5.5 us at tt, 6.1 us at ss and 5.0 us at ff (stability bench), longer than the two reset periods of each trial, so the plan asked that its lag change no decision. The ac bench's scripted search was run at tt and ss on the circuits of commit d75b3d7 (`signoff sim signoff/fultune.toml ac --corner tt,ss --samples 0`) as it stands, and once more in a scratch copy, not committed, whose benches/trim.spice holds each trial's reset for 20 us instead of 2 us, with the chop, the strobe, the ramp's reading and the trial's end moved by the same 18 us. The six decisions and the final code were the same in both: 32, 16, 24, 28, 26 and 27, code 27 at tt, and 32, 48, 40, 44, 42 and 43, code 42 at ss. The ramps at the strobe moved by at most 1.5 mV, at the 16-step change of the second trial at tt (161.3 against 159.8 mV) and of the third at ss (172.2 against 170.7 mV); at the last trials, where the decisions are closest, they moved by 0.03 and 0.08 mV at tt and 0.34 and 0.08 mV at ss. The loop's lag changes no decision, so its pending row is gone and the reset stays at two periods.

## The drawing's Python had no scipy
When the count search's refit moved to scipy's Nelder-Mead, fultune/ratios.py imported scipy at the top, and the drawing, which now takes the half-groups from fultune/array.py, imports it through that module. The first clean-clone CI run of that change stopped at `make gds`, because the EDA Python that has klayout has no scipy. scipy is now imported inside the refit only, and `make array` places the units with python3 and draws with the EDA Python.

## CI time over 30 minutes
The clean-clone CI runs of the sized common modes took 2518 and 2770 s. The planted comparator fault alone kept the faults check running for about 17 minutes: at ff the leaking feedback switch holds the preamplifier's input near 50 mV over the first 117 mV of ramp below the start (9 mV of input), so the bench walked down in doubling steps from 0.2 mV for 13 trials, found the crossing between 31 and 82 mV of ramp and stopped there on its 12-trial limit, at 75.8%. The start-up deck was the longest in the spec check, and the model bench ran its comparator deck, about 7 minutes at ff, after the other block decks and before the channel.

Fixes, each run before and after on the same circuits with `signoff sim` at tt, ss and ff, one run at a time in each folder and up to ten side by side:
- The comparator bench's first pass now covers trip points within 25% of Vth. When the aimed trials have not crossed and the comparator input is still more than 2 mV from its aim, the next trial goes to 0.7 Vth (or 1.3 Vth), and a first pass that is still on the same side beyond 0.75 Vth (or 1.25 Vth) ends the search. Without the fault, and with it at tt and ss, every pass crossed within its aimed trials or one step after, and the trials and figures were the same as before. With the fault at ff the search ends after 4 trials, on a high decision at a ramp of 164 mV (0.70 Vth), and the bench took 3.7 minutes beside six other runs. The trip error that it then prints (278%) comes from the search's empty ends and is not a measured trip point; it fails the row as the old 12-trial limit did.
- A first try ended the pass where the slope of the comparator input against the ramp over the last two trials put the crossing outside 0 to 2 Vth. At ff with the fault it put the crossing at -512 mV, but the old bench's walk found it between 31 and 82 mV, because the leak falls as the ramp falls. That rule claimed more than it measured and was dropped.
- The start-up deck's step limit went from 50 to 200 ns and the wake deck's from 50 to 100 ns. The clock edges set most of the steps, so the points fell by a fifth and a seventh.
- The model bench runs the comparator deck and the channel beside the bias, cell and array decks. Its figures did not change, and it took 405 s at ff instead of 599 s.

| Deck, figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| comparator, trip error 20 ns / 2 ns (%) | 0.1096 / 0.0321 | same | 0.3288 / 0.3174 | same | 0.2301 / 0.1875 | same |
| comparator with the planted fault, trip error 20 ns / 2 ns (%) | 7.020 / 7.120 | same | 0.354 / 0.364 | same | 75.8, 20 ns only | no crossing within 25% |
| comparator with the planted fault, trials | 11 | 11 | 8 | 8 | 14 | 5 |
| startup, settle (us), 50 / 200 ns | 96.502 | 96.502 | 97.049 | 97.042 | 97.185 | 97.169 |
| startup, cutoff error (%) | 1.2947 | 1.2923 | 1.2747 | 1.2754 | 1.0707 | 1.0710 |
| startup, transimpedance (kOhm) | 10.413 | 10.413 | 9.2541 | 9.2541 | 11.661 | 11.661 |
| startup, points / wall time (s) | 36131 / 1023 | 29326 / 770 | 36145 / 966 | 29228 / 746 | 36709 / 993 | 29499 / 812 |
| wake, settle (us), 50 / 100 ns | 88.208 | 88.186 | 93.711 | 93.650 | 84.922 | 84.991 |
| wake, points / wall time (s) | 22281 / 735 | 19475 / 478 | 22131 / 788 | 18983 / 443 | 22685 / 742 | 19243 / 490 |

Each move is within the deck's new step limit, and the cutoff error moved by at most 0.0024 points. At 200 ns the wake's settling time moved by -0.12, -0.23 and +0.01 us at tt, ss and ff, which is more than that step at ss, so the wake deck stays at 100 ns. The wall times depend on what ran beside them and compare only within a row. The clean-clone CI run of commit 318baed then took 1826 s, 1385 s of it in the spec check and 398 s in the planted faults, where the comparator fault's bench at ff took 4.5 minutes (README, "CI time").

## Fast-range tails switched at their triode stacks
The three added tail units under each source were first turned off by pulling their triode stacks' gates low. The saturated device's channel stayed on, so its 2 by 20 um gate sat on the source, and the cell's transcapacitance rose from 12.1 to 80 fF with the gain falling to 57.5 (cell bench, tt, slow range). Each added unit now has a drain switch (nfet 0.42/0.15) as well, and its stack is off in the slow range.

## Fast-range tails switched at their gates
Switching the added tails between vbn and vss shared the gates of seven cells, about 14 pF, with vbn, which fell by 0.22 V for about 20 us at every change of range. At ss that disturbance started a large-signal limit cycle in the fast range, with the nodes swinging between 0.3 and 1.5 V, because the added loads' two-section filter on pg is only conditionally stable once pg clips. The added tails and loads keep their gates on vbn and on the filtered pg in both ranges and are switched at their drains, and no limit cycle was seen after a start-up or a change of range at tt, ss and ff (scratch decks, not committed). The conditional stability itself remains: an event that drives pg to a rail in the fast range could restart the cycle.

## Zero in the added loads' filter
A capacitor from pg to the filter's middle node, added to make the filter unconditionally stable, took the least common-mode margin at ff to 43.7 degrees in the slow range and 33.8 degrees in the fast range. It was removed. With 1.25 MOhm a section the replica's loop kept only 45.7 degrees at ff in the fast range, so each section is 2.5 MOhm.

## Leaky drain switches on the added loads
lvt PMOS drain switches on the added loads leaked enough in the slow range to take the cell's gain at ff from 82 to 71. They are standard pfet_01v8 2/0.5 devices, which drop about 24 mV in the fast range (included in headroom_fast).

## Added bias units left on in the slow range
With the added tails and sinks behind drain switches but their triode stacks on, their channels stayed on vbn, and the slow range's bias start-up at ss went from 7.8 to 17.6 us. Their stacks are now off in the slow range (10.2 us).

## Node 1 feed in the fast range
Switching three more copies of the output unit and reference leg into the feed diode, with four times the PMOS feed units, left node 1's common-mode current at -16.6 nA at ss and full scale, and -24.6 nA with node 1 at its full swing, four times the slow range's. The feed copies' drains sit at node 1 (1.05 V) while the diode's drain sat at 0.61 V, so each copy gave 0.55% less than a diode unit. A self-cascode under each PMOS unit only halved it, a diode cascode gated by vbn took the feed cascodes out of saturation at ss, and a vss-gated 0.42/4 pfet with its well on vdda left its source at 1.32 V. Each diode unit now has a series pfet_01v8 2/1 with its gate at vss in its own well tied to its source, which holds the diode's drain near 1.05 V: -0.4 to +5.4 nA in either range at tt, ss and ff, and -8 nA at ss with node 1 at full swing.

## Comparator bench's spare replica clamped vtune
The comparator bench measures the replica node's fixed capacitance on a second replica, whose supply it then cut to save time. The range switches on the cell's degeneration gates are PMOS on the shared vtune, and with their wells on a cut supply they clamped vtune a diode drop above ground (0.75 V), so the bench's replica carried no signal in the fast range and the chop error read 222%. The spare replica is now disabled by its en with its supply left up.

## Fast-range cutoff a percent below the slow range's
With the same counts, the count search put the fast range's calibrated cutoff 1.07% below the slow range's at tt (-1.26% against -0.19%), so 26/52/28/10 missed 1% in the fast range. The cells' transcapacitance is 20.0 fF in the fast range against 12.4 fF (the pair runs in moderate inversion at 1 uA, so its gate-source capacitance grows while its gm rises only 2.8 times against Gd's four), worth -0.68%, and the chop edge's charge is 1.04% against 0.70%, worth -0.33%. The search's next set, 42/84/46/16 at 3.68 um, was drawn and missed the array row at ff (1.97%), because its smaller units carry more perimeter. Larger grounded caps on the replica (14.8 um) centred both ranges at tt but put the slow range's array response at ff to 1.20%. The replica now has a 3 um MIM on each plate, switched in at its bottom plate in the fast range only, which adds about 1% to Crep there: the search keeps 26/52/28/10 with 0.08% and 0.08% of cutoff error in the two ranges, and the drawn array's fast response error is 0.39, 0.88 and 0.62% at tt, ss and ff beside the slow range's 0.34, 0.84 and 0.58%.

## Noise of the 80 kHz range
With four times the DAC current into four times the tuning master, the 80 kHz range's noise over 100 Hz to 400 kHz was 230 uV at half scale and 539 uV at full scale at tt, against 300 uV, with 74% of the full-scale power from the bias generator and most of that from the self-biased reference's devices and resistor. Its noise reaches the output mostly at full scale, so it modulates Gd. The cells' sources follow vcm, which carries several pF of the cells' gates, while the tuning master follows the master string, so the reference noise that both strings carry stops cancelling above vcm's pole, which lies inside the 80 kHz range's band but above most of the 20 kHz range's. MIM on vcm alone made it worse (700 uV), and ideal low-pass filters on each group of vbp's PMOS copies showed that the noise enters through the strings, the DAC and vbn at once (scratch runs, not kept).

- Attempt 1, the 4x DAC and master as built: 538.8 uV at full scale (noise_fast, `signoff run --only spec` on commit e779175).
- Attempt 2, 4, 8 or 16 pF of MIM on the master string's centre, to give the master string vcm's pole: 479, 454 and 441 uV. Not kept.
- Attempt 3, four reference cores in parallel, which halves the reference's relative noise on every bias line for 1.5 uA: 194.8 and 391.7 uV at half and full scale (`signoff sim` of noise_fast on commit eb5a12e). The 20 kHz range's noise fell from 218/275 to 199/260 uV, and its bias start-up at ss rose from 10.9 to 16.5 us, because the four cores put about 8 pF of gates on vnr. This is built.
- With attempt 3, 10, 20, 40 and 60 pF of MIM from vbp to vdda gave 338, 316, 300 and 296 uV, but the start-up device then pulls vbp about 0.3 V below its level before vnr rises and the cores take tens of us to recharge the MIM, so the bias start-up took about 50 us against 20 us. A start-up release that sensed vbp removed the overshoot, but the cores then approached their level slowly and ss took 21.8 to 26 us. With 40 pF the rest of the noise is the cells (about 230 uV alone), the DAC's and the bias lines' own white noise and the mirror, so a filter on vbp leaves little margin even with a start-up that can charge it.

The row stands in signoff/pending with 391.7 uV.

## CI time with the 80 kHz range
The 80 kHz range's devices, switched off in the 20 kHz range, made every channel deck slower (start-up 10.5 to about 14 minutes a corner, wake 7.7 to about 10), and the 80 kHz rows added about 30 CPU-minutes, so the clean-clone CI run of commit dbe4053 took 2458 s. The 80 kHz rows, whose range-change and start-up decks are the longest of them, came last in row order and ended the spec check. They now come first among the project's rows, and the two records end 40 us earlier each with the same figures (the 80 kHz start-up's fitted cutoff error 1.15% against 1.23%): the run of commit 53f7601 took 2184 s. That is still over 30 minutes; the 20 kHz range's start-up and wake decks are the remaining lever.

## ipd clamp held at 1.98 V and 0 C
With vdda and vddd at 1.98 V and 0 C, the clamp never let go at tt and ss: ipd sat at 0.02 V, the clamp took all 50 uA and the output read -228 mV where about +265 mV was due. At ff it let go with 7 mV of vbc to spare. The detector's inverter tripped near 0.75 V from vss, so the replica had to sink (vdda - 0.75 V)/1.5 MOhm, 0.58 uA at 1.62 V but 0.82 uA at 1.98 V, while its own current (0.70 to 0.99 uA over the corners, least when cold) does not grow with vdda. No corner paired the highest supply with 0 C, and no row checked that ipd is released.

The clamp bench now takes an operating point of the whole channel at full scale, with en high, at tt, ss and ff, each at 1.62 and 1.98 V and 0 and 70 C, and the ipd_release row holds the clamp's current under 1% of full scale. On the old detector it read 50 uA at tt and ss at 1.98 V and 0 C.

Attempts, each taken from a scratch deck of the detector alone with vbc and vbn from the channel's operating points at the three corners, 0, 27 and 70 C and 1.62, 1.8 and 1.98 V (not committed):
- The pull-up doubled to 3 MOhm released the clamp at tt, 1.98 V and 0 C, which confirmed the cause, but left the threshold moving with vdda.
- Inverters with their trip point moved towards vdda (a long nfet under a wide pfet) still moved the threshold by 10% over the supply range, because the nfet's drive at the trip grows with vdda.
- A pfet_01v8 across the pull-up, against one reference-leg unit on vbn, held the threshold to 0.1% over the supply range, but at 0.42 by 10 um it needs about 1.3 V of Vsg, and the replica has no headroom for that at 1.62 V: the clamp then held at every corner at 1.62 V.

Fix: the pull-up is 1.3 MOhm and the sensing device is a pfet_01v8_lvt of 1 by 10 um across it, whose drain is loaded by a reference-leg unit (250 nA from vbn) and pulled to vss while en is low. The replica's current at the release is 0.54 to 0.66 uA over the 27 points and does not move with vdda, the replica's vbc sits at least 76 mV above the release (ss, 1.62 V, 0 C, where the old detector had 72 mV), and readyb reaches at least 94% of vdda. The clamp bench reads under 0.01 nA at every point and at the four crossing corners. The reference-leg unit adds 0.25 uA of active current (supply bench: 45.8 and 63.6 uA in the two ranges at tt), the power-down current at ff stays at 56.4 nA, the bias start-up at 14.1, 16.4 and 12.8 us, and the noise at 198.5 and 259.6 uV (`signoff sim` of each bench). The whole-channel start-up at tt, 1.98 V and 0 C, with the SAR in Icarus, found code 24, raised done 96.5 us after en and settled in 111.0 us, with ipd at 0.96 V.

## Common-mode margins read from the voltage probe alone
The stability bench took each common-mode loop's gain as -v(node)/v(sense) from the series voltage source at the sense ports. That equals the loop gain only where the sense input's impedance is far above the node's, and at the crossover, about 450 kHz, the sense pairs' gates load the node, so the probe read about 9 degrees more than the loop has. The compensation of nodes 1 and 2 had been sized to that reading. With the loop gain taken from both a series voltage and a shunt current at the same break (double injection), the least margins were 46.5, 49.2 and 42.9 degrees at tt, ss and ff in the 20 kHz range (nodes 3, 3 and 2), where the probe alone had read 55.5, 58.8 and 51.6, and 45.8 degrees at ff in the 80 kHz range (`signoff sim` of stability and stability_fast). A 5 nA common-mode current step into node 2 at ff overshot by 56.6% (scratch deck from the stability bench, not committed), which a two-pole loop with the node's capacitance gives at 42 degrees. The bench now measures every loop by double injection.

The node capacitance could not grow without the count search and the drawn array moving with it, so the lead went into the detector instead: a MIM across each detector pair's 0.4 MOhm poly, which adds a zero in the common-mode path only. Least margins with each size at tt, ss and ff, 20 kHz range, then ff in the 80 kHz range (`signoff sim` of stability and stability_fast on scratch copies of the tree):

| MIM side | tt | ss | ff | 80 kHz ff |
|---|---|---|---|---|
| none | 46.5 | 49.2 | 42.9 | 45.8 |
| 12 um | 57.0 | 60.9 | 52.0 | 54.6 |
| 16 um | 62.6 | 66.7 | 57.3 | 59.8 |
| 20 um | 65.4 | 68.0 | 60.9 | not run |

The cells now carry 16 um. The same current step at ff then overshoots by 28.9%, which the two-pole loop gives at about 52 degrees, a second method that agrees the margin is above 45. The cell's output pin capacitance at 20 kHz moved from 108.46 to 108.47 fF (cell bench, tt), so the count search keeps its terms. On the same scratch copy the cutoff error read 1.13, 0.27 and 2.43% at tt, ss and ff, THD -48.4, -50.0 and -38.5 dB, the noise 198.6/259.7 uV and in the 80 kHz range 194.9/386.6 uV, and the 80 kHz THD -49.9 dB.

## Active current of the 80 kHz range at full scale
The supply bench measured at half scale only, where the 80 kHz range drew 63.4 uA, but the node 1 feed's diode branch sinks copies of both legs, Ipd/25 + 1 uA in the 80 kHz range, on top of the legs' own Ipd/25 + 1 uA, so the supply current rises by 4 uA from dark to full scale. With the ipd clamp's reference-leg unit the 80 kHz range drew 65.63 uA at full scale, 63.64 uA at half scale and 61.61 uA in the dark at tt, against 65 uA (46.30, 45.81 and 45.28 uA in the 20 kHz range). The supply bench now steps the photodiode from full scale to half scale to dark in one record, and the rows take the largest.

The feed's copies need not copy all of the legs' current: a branch with a fraction of it, into a diode of the same fraction of units, sets the same current in every PMOS copy. Attempts, each with `signoff sim` of supply_fast and ac_fast at tt and ss:
- The branch at the slow range's size (one output unit, one reference leg, two diode units) with four copies on each side: 63.39 uA at full scale, but the diode node, carrying a quarter of the current on nearly the same gates, slowed to about 0.4 times its speed, and the 80 kHz cutoff at ss moved from 80.50 to 79.55 kHz with the passband deviation from 0.031 to 0.042 dB. The feed's lag puts a common-mode current on node 1 at high frequency, which the node's unequal legs turn partly into a differential one.
- The branch at twice the slow range's size (two output units, two reference legs, four diode units): 64.14 uA at full scale, the cutoff at ss 80.17 kHz and the passband 0.035 dB.

Fix: the second. On the tree with the detector leads the 80 kHz range draws 64.14, 62.65 and 61.12 uA at full scale, half scale and dark (46.30, 45.81 and 45.28 uA in the 20 kHz range), node 1 sits -1.03 mV from vcm at ss and full scale as before, the noise is 195.0/387.3 uV, the cutoff error 2.28, 0.37 and 3.43% at tt, ss and ff with passband deviations up to 0.057 dB, the power-down current at ff 56.4 nA, and the 80 kHz start-up at tt found code 26 and settled in 75.3 us (`signoff sim` of each bench).

The clean-clone CI run of commit d5a3ab7 took 3709 s and 390 CPU-minutes of user time, with every deck 1.5 to 1.9 times its minutes of the run of commit 53f7601 and the planted faults 512 s against 314 s. The circuit changes of that commit are not the cause: side by side on the same machine, the start-up, wake and biasstart decks at tt took 1469, 1044 and 299 s on commit a1bff4d and 1477, 1072 and 302 s on d5a3ab7, and the start-up deck alone took 24.6 minutes there against 14.4 in the CI run of 53f7601, so that machine was slower. CI is over its 30 minutes and its 200 CPU-minutes, and the long decks are still the lever.
