Design review
=============

The first plan was read against the requirements before any circuit was drawn, a second reading followed once the first cut existed (F1 to F7), a third took the changed plan (G1 to G5), a fourth the chopped replica and the stored comparator offset (K1 to K7), and a fifth the 80 kHz range (B1 to B4 for a plan that switched the array, which was refused, and W1 to W5 for the plan that scales Gd). Each case below was worked through by hand or by the shortest simulation that shows it. The table gives the failing case, how serious it is, what was done, and the run that covers it. Figures name their run and come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A PMOS-input cell needs about 2.0 V at ss, 1.62 V, 0 C, so it cannot swing 200 mV peak there.
     - Blocks rows
     - NMOS lvt input pair, NMOS sources under each source, lvt triode degeneration, long lvt PMOS loads, node common mode 1.05 V, NMOS-input StrongARM.
     - ``headroom`` bench at ss, 1.62 V, 0 C with ±0.15 V per side at 1.52 times nominal Gd: least margin 35.6 mV (the common-mode detector tail under the low-side sense device), row ``headroom`` met (``signoff sim ... headroom --corner ss``, schematic). The thd row at ss.
   * - R2
     - A truncating SAR leaves up to a whole step of error, 2.2% at code 6.
     - Cutoff at risk
     - Half-step DAC cell, off during the comparisons and on once done.
     - ``cutoff`` row at every corner; the SAR's self-checking bench (``sar_sim``, rows ``logic_bench`` and ``logic_reset``, 0 failures and 0 unknown outputs in the CI run named in the README); the model's trim curve (``make trim-curve`` on commit fbe1f14, model only: one code moves the cutoff 1.8 to 3.0% and the half step 1.0 to 1.6%); and the quantisation line of the mismatch breakdown, 0.53% at one sigma (``make mismatch`` on commit d75b3d7).
   * - R3
     - Finite cell gain A = Gd·Ro loads every node and shortens the replica ramp.
     - Passband and cutoff at risk
     - A is measured by the cell bench (78.7 at tt) and taken into the ratio search, which fits the ladder ratios for that A.
     - ``passband`` rows; ``cell`` bench prints ``gain``.
   * - R4
     - A lit photodiode has no path while the bias is down, so ipd charges towards breakdown.
     - Start-up, overstress
     - NMOS clamp from ipd to vss, held on until en is high and a degenerated replica of a mirror unit carries more than about 0.6 uA (G5).
     - ``powerdown``, ``startup`` and ``wake`` benches print ``ipd_max_v`` at 50 uA: 27 mV at ff with en held low, and at most 1.01 V (ss) over the whole start-up and wake runs, which is the working level of ipd at full scale (``signoff sim`` runs of the three benches at tt, ss and ff).
   * - R5
     - The calibrated transimpedance spreads with the MIM corners, so 200 mV output may clip the mirror.
     - THD and function at risk
     - Gd = 225 nS, 11.1 kOhm nominal.
     - ``thd`` bench prints ``input_peak_ua`` at every corner; function rows.
   * - R6
     - A single master copy at 50 to 100 mV gives a DAC current of 14 to 28 nA, whose noise modulates Gd.
     - Noise at risk
     - Eight master copies at the Vth taps of their own string, so the DAC carries about 250 nA at the nominal code.
     - ``noise`` row at half and full scale.
   * - R7
     - The tuning loop had one period to settle after each code change.
     - Cutoff at risk
     - Two reset periods for each bit and a 28-period wait; trials in the trim search start from the previous code's operating point. The loop's settling to a tenth of a step after the 16-step change of bit 4 is 5.5 us at tt, not the 2 us planned, so it stays open.
     - ``stability`` bench prints ``loop_settle_us``; ``startup`` prints the SAR's code beside the ``ac`` search code.
   * - R8
     - Planted faults rerun their rows at every corner, about 40 minutes for a whole-chain row.
     - CI time, minor
     - The circuit fault is aimed at the comparator bench and the layout fault at LVS. The comparator bench's first pass ends once a trial beyond 25% of Vth still has no crossing, so under its fault at ff it stops after 5 trials where it took 14 (Design failures, "CI time over 30 minutes"). The clean-clone run of .ci/run on commit 318baed, on an otherwise idle 8-core machine, took 1826 s: 1385 s for the spec check and 398 s for the planted faults.
     - The CI wall time that ``.ci/run`` prints: 1826 s on commit 318baed.
   * - S1
     - en low with the clock stopped leaves the synchroniser at 1, so the next enable skips the wait and the search with done high.
     - Cutoff and start-up
     - en low resets the synchroniser, the sequencer, done, half and strobe asynchronously. Only the finished code and its valid flag are kept.
     - The SAR's self-checking bench (``sar_sim``, rows ``logic_bench`` and ``logic_reset``) runs a stopped-clock sleep and checks every output at each clock edge: 0 failures and 0 unknown outputs in the CI run named in the README.
   * - S2
     - A search interrupted by en low leaves a trial code that a retained wake then uses.
     - Cutoff
     - The valid flag is cleared when a search starts and set only when it finishes, and retain with the flag clear runs a full search.
     - The SAR's self-checking bench (``sar_sim``, row ``logic_bench``) interrupts a search with en low and then wakes with retain high, and checks that a full search runs: 0 failures in the CI run named in the README.
   * - S3
     - The cutoff row judged only the scripted search, so a SAR that integrated for 7.5 us would pass every row.
     - Cutoff
     - The startup deck keeps the code and half step that the SAR found, steps the photocurrent from 25 to 20 uA after done, and fits a third-order Butterworth step response to the output, which gives the cutoff with the SAR's own code. A second analysis after the transient is not used, because it would restart the logic in Icarus.
     - Own row ``sar_cutoff`` (``startup.cutoff_error_pct`` at most 6%) at every corner.
   * - S4
     - Breaking one of the two common-mode loops on a node reports about twice the real margin.
     - Stability
     - The cells sense the node through separate ports, so the stability bench breaks both loops of a node together at the sensed signal.
     - ``stability`` bench: 75, 71 and 79 degrees on nodes 1 to 3 at tt (``signoff sim`` at tt, ss and ff).
   * - S5
     - A 0.5 pF load can be read across the outputs or from each output to vss, which moves the cutoff by 2.2%.
     - Cutoff, passband
     - The load is defined as 0.5 pF from each output to vss (0.25 pF differential), in the port table, the ratio search and every bench.
     - ``ac`` bench and the ratio search.
   * - F1
     - The comparator compared v(rp,rn) with v(thp,thn) on two pairs near weak inversion, and the 7 mV common-mode difference between the replica and the taps moved its trip point 6% above Vth at tt and 9% at ss, so the cutoff read 16.6% high at ss.
     - Cutoff, binding
     - Series capacitors subtract the threshold at the comparator's input: they sample thp and thn during reset with their inner plates on vcm, then move to rp and rn, so one pair decides at one common mode. Crep is not precharged (G1, G3).
     - Own row ``comparator_trip`` (``comparator.trip_error_pct`` at most 1%) at tt, ss and ff, and the ``cutoff`` rows.
   * - F2
     - The StrongARM resolved within a nanosecond, and about 6 of 15 trial decisions at ss followed the 2 ns step limit rather than the inputs.
     - Cutoff, binding
     - A 0.42/8 tail and 50 fF on the internal nodes stretch the decision over tens of ns, and equal inverters load both outputs alike.
     - The ``comparator`` bench finds the trip point at 20 ns and 2 ns step limits and prints both. The ac bench's trim search at tt made the same six decisions at 20 ns and at 2 ns, on ramps 1.2 mV apart at most, and ended on code 27 both times; the SAR in the startup deck found code 27 too. The startup deck at a 10 ns limit did not finish within 20 minutes, so its own two-limit comparison was not made.
   * - F3
     - The nodes' common modes disagreed by 8 mV at ss, and Gd moves 1% per 1.8 mV at tt (2.6 mV at ss), so the ladder's cells sat 1.5% from the replica.
     - Cutoff and passband
     - Degenerated common-mode detectors with matched sinks, a balanced node 1 feed, and the replica and every node referred to the same vcm.
     - The ``ac`` bench prints each node's and the replica's common mode against vcm at dark, half and full scale (``cm_*_mv``).
   * - F4
     - The startup deck fitted the cutoff to a 50 to 5 uA step, which compresses Gd and read the cutoff 8.9% low at ff.
     - Cutoff (own row)
     - The cutoff is fitted to a 25 to 20 uA step after done, and the transimpedance taken from the settled levels at full scale and at a tenth of it.
     - Own row ``sar_cutoff`` at every corner.
   * - F5
     - The common-mode detectors were fully steered at full scale, node 1's common mode rose to 1.17 V, and common-mode noise appeared at the output: 648 uV at full scale.
     - Noise, binding
     - Each detector pair carries 0.4 MOhm of poly between its sources and its own 0.83 uA tail, linear over the node's whole swing.
     - The ``noise`` row at half and full scale; the bench prints the noise shares of the mirror, the node 1 feed, the cells and the tuning line.
   * - F6
     - The mirror's output unit gave 34% of the output noise power at full scale, and the feed's copy 16%.
     - Noise, binding
     - 0.43 MOhm of res_high_po under every mirror unit, vbc raised to suit, and the clamp rechecked (G5).
     - The ``noise`` row and its ``share_mirror_pct``.
   * - F7
     - The S3 row of this table described an .ac in a second channel that the startup deck does not run.
     - Documentation
     - S3 now says what the deck does.
     - This table.
   * - G1
     - Precharging Crep to -Vth from the taps shares charge with the string at every reset, which is still 1.4 to 3.2 mV short after 2 us at ss.
     - Cutoff, binding
     - Crep is not precharged. The taps only charge the comparator's small series capacitors, which have the two reset periods to settle.
     - The ``comparator`` bench, which runs the real string and replica with the reset timing of the search.
   * - G2
     - The taps that the comparator switches also set the tuning master's voltage, so each reset dipped the master current by about half.
     - Cutoff, binding
     - The master's followers take their gates from a second, identical string on the same PMOS bias. The replica's Vref and the comparator's Vth stay on one string. Once done, the SAR holds the replica in reset, with rp shorted to rn.
     - The ``stability`` bench (tuning loop margin and settling) and the ``cutoff`` rows.
   * - G3
     - A ramp from -Vth to zero flips the sign of the replica's finite-gain error and gives -2.1% at A = 79.
     - Cutoff, binding
     - The ramp runs from zero to Vth, and the count search and the array bench use the exact lossy-integrator crossing with the measured A.
     - ``make ratios`` and the ``array`` bench.
   * - G4
     - A degenerated detector on a 250 nA tail costs over 1 mV of common mode for each nA of imbalance.
     - Cutoff, binding
     - Detector tails of 0.83 uA each and sinks matched to the tails' drain voltage. Active current rose from 16.5 uA to about 41 uA.
     - The ``ac`` bench's ``cm_*_mv`` figures and the ``supply`` row.
   * - G5
     - A clamp that releases on vbc lets go before a degenerated mirror can carry full scale.
     - Overstress, start-up
     - The clamp releases only when a degenerated replica unit carries more than about 0.6 uA.
     - The ``startup`` and ``wake`` benches print the highest ipd over the whole run (``ipd_max_v``).
   * - H1
     - Under mismatch the replica cell's output offset current, under 1% of its branch currents, integrates on Crep into a ramp offset of -23 to +49 mV at every code, against a 200 mV threshold. The cutoff spreads to 23.6% worst of 20 samples at tt.
     - Cutoff under mismatch, own row
     - The replica is chopped: lvt transmission gates swap its cell's inputs and outputs halfway through the integration, on the SAR's chop output. With the stored comparator offset and the transcapacitance in the counts, the worst of the 20 samples is 3.21% (Design failures, "Replica output offset under mismatch", K1 to K6).
     - The ``cutoff_mismatch`` row (``ac`` bench, 20 samples at tt) and ``make mismatch``.
   * - H2
     - The SAR's sequence must survive a stopped-clock sleep, an en-low pulse shorter than one period, and a search interrupted by en low followed by a retained wake.
     - Calibration, logic
     - No change to the RTL was needed. The SAR bench checks its outputs at every clock edge through these cases.
     - The ``sar_sim`` bench (``logic_bench``, ``logic_reset``) and the planted wait-count fault.
   * - H3
     - A slip in the string's resistors moves Vth/Vref and the whole calibration with it, and no block bench alone would show it.
     - Cutoff, binding
     - The model reads Vref and Vth from the bias generator's own simulation, and a planted fault (the lower threshold resistor at 75 um) must fail the cutoff row.
     - The ``cutoff`` row under the planted fault (10.1% at tt on a scratch copy).
   * - H4
     - A cell characterised with its outputs held by sources has its common-mode loop open, its amplifier at a rail, and a different output capacitance: 28.4 fF against 22.9 fF with the loop closed (model cell deck at ff). The model would take the wrong node capacitance at every corner.
     - Model, cutoff
     - The model's cell deck drives the outputs through 1 F at 20 kHz only, so the cell sets their DC as in the ladder.
     - The ``model`` bench (``model_agreement`` row) at tt, ss and ff.
   * - H5
     - The model's full-scale noise read 20 to 28% high when it took only the noise of vtune through the cells' small-signal dGd/dvtune. The three bias lines come from one generator and their noise is correlated, and a cell at full-scale input is compressed.
     - Model, noise
     - The model takes the density of dG from the noise that reaches a cell with a full-scale input from outside it, split per device from the cell's own noise. At tt the model gives 299.0 uV against the transistors' 281.7 uV.
     - The ``model`` bench's printed noise figures, which no row judges; ``signoff sim benches/model.toml model_params --corner tt`` (as ``make model CORNER=tt``) on commit c955723.
   * - K1
     - The chop edge moves charge onto Crep: the cell-side drains swap half-ramps, and the input chopper's step of twice Vref reaches Crep through the pair and the cells' transcapacitance. The plan's first estimate had the wrong sign and left the spread across corners out of the corner sum.
     - Cutoff, binding
     - The comparator bench prints chop_error_pct, the ramp at the strobe chopped against unchopped at one code: +0.76% at tt, +1.03% at ss and +0.52% at ff in the CI run of commit 7a8c1ef. The count search takes the tt figure as a term of the replica's crossing (+0.74% from an earlier run of the same bench), and the model takes each corner's.
     - ``comparator`` bench at tt, ss and ff (``signoff sim ... comparator``); the ``cutoff`` rows and ``model_agreement`` at every corner.
   * - K2
     - A StrongARM pair behind 0.3 pF series capacitors cannot reach the comparator's share of the mismatch budget: its trip error measured 0.82% of Vth at one sigma over 20 samples at tt, worst 1.74%.
     - Cutoff under mismatch, own row
     - A preamplifier of gain about 11 ahead of the StrongARM is closed in unity feedback during the reset, so the series capacitors store its offset and the StrongARM's is divided by its gain. Its feedback switches' PMOS are standard-Vt, and the replica is released 40 ns after the series capacitors move (Design failures). Trip error under mismatch 0.25% at one sigma, worst 0.60%; comparator_trip 0.07, 0.30 and 0.19% at tt, ss and ff at 2 ns (CI run of commit 7a8c1ef).
     - ``make mismatch-blocks`` (``comparator_trip_mismatch``, outside CI); ``comparator_trip`` row at every corner; the planted fault on the feedback switches.
   * - K3
     - The random budget left out quantisation, the input pairs and the measured node common modes, and summed to 1.0% against the 2.4% at one sigma that the first chopper showed.
     - Cutoff under mismatch, own row
     - The table carries every term, and the 20 samples are broken down term by term (Design failures, "Cutoff error under mismatch, by term"): 1.71% at one sigma in all, with the nodes' common modes at 1.03% and the unseparated input pairs, degeneration and string at 1.22% over their shares.
     - ``make mismatch`` and ``make mismatch-blocks`` on the circuits of commit 2b97ace; the node common modes are sized in K7.
   * - K4
     - Two sigma does not budget the worst of 20 samples.
     - Cutoff under mismatch, own row
     - The row is budgeted at three sigma of the random terms beside the typical corner's own error. Measured: mean -0.42%, 1.71% at one sigma, worst 3.21% of the 20 samples at tt, under the row's 6%.
     - ``cutoff_mismatch`` row (``ac`` bench, 20 samples at tt).
   * - K5
     - A ramp read at a fixed code also moves with every shared change of Gd, so it cannot separate the replica's own offset. The ramp at code 32 spreads 14.4 mV at one sigma over the 20 samples.
     - Minor
     - A replica bench with both inputs on one tap (Vref = 0) reads the offset alone: 18.6 mV at one sigma unchopped and 0.31 mV chopped over 20 samples at tt, 0.16% of Vth.
     - ``replica_offset`` bench in ``make mismatch-blocks`` (rows ``replica_offset_chopped`` and ``replica_offset_unchopped``, outside CI).
   * - K6
     - Each cell's short-circuit transadmittance is Gd + jωCt, with Ct = 12.1 fF at tt, 13.2 fF at ss and 11.3 fF at ff, and a ladder with that lead in all six cells cuts off about 1.1% low. The count search and the model left it out.
     - Cutoff, passband, model agreement
     - The cell bench prints ct_ff at each corner. The count search carries the tt value in every cell and now picks 24/46/24/10 units at 5.47 um, redrawn; the model's cell deck measures Ct at each corner. The scripted trim's cutoff error at tt fell from 1.98% to 1.20% and its passband deviation from 0.063 to 0.027 dB.
     - ``cell`` bench at tt, ss and ff; ``ac`` bench at tt; ``signoff run signoff/cap_array.toml`` on the redrawn array.
   * - K7
     - The nodes' common modes spread 2.9 to 4.3 mV at one sigma and the replica's 5.0 mV over the 20 samples at tt, against the 1.5 mV that the node term's share of the cutoff needs. A common-mode shift moves the pg current by about 7.5 uS per volt, so every nanoampere of mismatch at pg costs about 0.13 mV, and the detector's lvt PMOS mirror (3 by 5 um at 1.67 uA) and the loads against the load diode carry most of it.
     - Cutoff under mismatch, own row
     - Each device's share was computed from its threshold's slope and its own sigma, and the groups that dominate were grown: the mirror to 12 by 20 um, the loads and load diode to 2.5 by 15 um over 330 kOhm of poly each, the sense and reference pairs to 8 by 8 um, and the node 1 feed's PMOS to 2 by 16 um. Nodes 1 and 2 carry 17 um compensation caps for the common-mode loops, which the larger pg devices had slowed, and the counts moved to 26/52/28/10 at 4.91 um. Measured: 1.41, 1.44 and 1.04 mV at the nodes and 1.45 mV at the replica, one sigma of 20 samples (Design failures, "Node common modes under mismatch"); the replica's computed 1.59 mV is over the limit, and its largest share is the mirror's 1.12 mV, at its size limit in the sense devices' headroom at ss.
     - ``make mismatch`` and ``make cm-offset`` on this change; the ``cutoff_mismatch``, ``stability`` (with the replica's own common-mode loop) and ``headroom`` rows.
   * - B1
     - Switching array units out of C1, C2 and C3 for a range of four leaves C1 at 0.45 pF, of which 0.44 pF is the nodes' fixed MOS, compensation and load capacitance, and a range of two leaves node 3 43% non-MIM against Crep's 14%, so a cap corner moves the fast cutoff by several per cent that the replica cannot see.
     - Refused the plan
     - The 80 kHz range scales every cell's Gd by four and the replica's integration by a quarter, with the same array.
     - ``make ratios``: one set, 26/52/28/10 at 4.90 um, within 1% in both ranges (cutoff 0.08 and 0.08%, passband 0.34 and 0.39%, model of the count search); row ``cutoff_fast`` at tt, 2.17% (``signoff run --only spec`` on commit e779175, extracted array).
   * - B2
     - A cell's transcapacitance leads each gyrator by Ct/C, so a smaller C would move the fast cutoff by about 5%.
     - Refused the plan
     - None needed with C unchanged. Ct itself grew in the 80 kHz range (W4), which the replica's fast-range trim caps take up.
     - ``cell_fast`` bench: Ct 20.0 fF at tt against 12.4 fF in the slow range (``signoff sim`` at tt, ss and ff on commit 40302b7: 20.0, 27.3 and 17.0 fF).
   * - B3
     - One- and two-unit half-groups of a switched C1 and C3 cannot share the array's centroid.
     - Refused the plan
     - None needed: the array serves both ranges unchanged.
     - ``signoff run signoff/cap_array.toml`` on commit e779175: SIGNOFF PASS, slow response error 0.34, 0.84 and 0.58% at tt, ss and ff, with the fast range's 0.39, 0.88 and 0.62% printed beside it.
   * - B4
     - Units switched back in after the fast range come back uncharged and take about 75 us to settle.
     - Refused the plan
     - None needed: no ladder unit is switched. The replica's fast-range trim caps switch at their bottom plates, and the replica is reset before every trial.
     - Row ``range_change`` at tt: settled in the 80 kHz range, then calibrated and settled 96.5 us after the change to 20 kHz (``signoff run --only spec`` on commit e779175).
   * - W1
     - Four load units on each output against the same diode bank give each common-mode loop four times its gain; a two-pole fit of the 48.3 degrees at ff gives about 26 degrees.
     - Own row, phase margin
     - The three added load units follow pg through two sections of 2.5 MOhm and a 30 um MIM (corners near 35 and 50 kHz) and are switched at their drains, so their gates follow pg in both ranges.
     - Rows ``stability`` and ``stability_fast``: least margin 51.6 degrees at ff in the slow range and 58.2 degrees at tt in the fast range (``signoff run --only spec`` on commit e779175); 61.6 and 54.9 degrees at ss and ff in the fast range (``signoff sim stability_fast`` on commit 40302b7, not yet rows).
   * - W2
     - The node 1 feed still supplies the slow range's current while the legs sink four times as much, so node 1 sits up to 80 mV low at full scale and THD falls to about -25 dB.
     - THD, cutoff and passband of the fast range
     - Three more copies of the output unit and reference leg into the feed diode and four times the PMOS feed units, switched with the legs, and a series pfet in each diode unit that holds its drain at node 1's level.
     - Row ``thd_fast`` at tt, -49.9 dB; ``ac_fast`` prints node 1 at -0.28, -0.04 and -0.42 mV from vcm in the dark, at half and at full scale at tt (``signoff run --only spec`` on commit e779175). A scratch deck of the mirror alone gave a common-mode current of -0.4 to +5.4 nA in either range at tt, ss and ff, and -8 nA at ss with node 1 at full swing.
   * - W3
     - Two reset periods leave about 9% of each code change in a 2 us ramp, and a change of range disturbs vtune for about 10 us.
     - Cutoff of the fast range
     - Four reset periods in the fast slot, and a change of range restarts the sequence through the 28-period wait; the SAR stores the range with the held code.
     - ``sar_sim`` (rows ``logic_bench`` and ``logic_reset``: 0 failures in 334,372 checks over both ranges, retained wakes in each range and in the other, and 32 changes of range; 0 unknown outputs); ``startup_fast`` at tt: the SAR's code 25, 72.5 us to settled, against the scripted search's 26 (``signoff run --only spec`` on commit e779175). The settled-reset comparison in the fast range has not been run.
   * - W4
     - Four parallel 0.42/20 strings would quadruple the sources' channel capacitance, Ct and the chop charge.
     - Count search, cutoff of the fast range
     - Two parallel strings of three 0.42/10 in place of the string of three 0.42/20, with the unused string's gates at vss. Ct still rose from 12.4 to 20.0 fF at tt, because the pair at 1 uA runs in moderate inversion, and the chop error from 0.70 to 1.04%, so the replica has a 3 um MIM on each plate switched in for the fast range only.
     - ``cell_fast`` and ``comparator_fast`` benches at tt (``signoff sim`` on commit 40302b7: Ct 20.0 fF, trip error 0.25%, chop error 1.04%); ``make ratios`` for both ranges.
   * - W5
     - The tuning line, vcm and vbn modulate Gd, so their output density is the full-scale output times Gd's relative noise density, which the range does not change, over four times the band: about 350 uV at full scale.
     - Noise of the fast range, own row
     - Four times the DAC current into four times the master's copies, and four reference cores in parallel, which halves the reference's relative noise on every bias line. MIM on vcm alone made it worse, because the cells' sources and the tuning master then follow the reference's noise with different poles, and MIM on vbp large enough to meet the row stopped the bias start-up meeting its 20 us.
     - Row ``noise_fast`` at tt, missed: 538.8 uV at full scale before the four cores (``signoff run --only spec`` on commit e779175) and 391.7 uV after (``signoff sim`` on commit eb5a12e), against 300 uV; it stands in signoff/pending after three recorded attempts (Design failures, "Noise of the 80 kHz range").
   * - C1
     - 1.98 V, 0 C, tt and ss: the ipd clamp never releases.
     - Channel dead
     - Lvt pfet across a 1.3 MOhm pull-up, threshold independent of vdda.
     - Row ``ipd_release``, 1.62 to 1.98 V, 0 to 70 C.
   * - C2
     - ff: by double injection node 2 keeps 42.9 degrees; the voltage probe read 51.6.
     - Own row
     - MIM lead across each detector pair's poly.
     - Rows ``stability`` and ``stability_fast``, double injection.
   * - C3
     - tt, 80 kHz, full scale: 65.6 uA; the supply bench measured half scale only.
     - Own row
     - The node 1 feed's branch copies half of the legs' current, not all.
     - Rows ``supply`` and ``supply_fast`` at dark, half and full scale.
