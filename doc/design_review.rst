Design review
=============

The first plan was read against the requirements before any circuit was drawn, and a second reading followed once the first cut existed. Each case below was worked through by hand or by the shortest simulation that shows it. The table gives the failing case, how serious it is, what was done, and the run that covers it. Figures name their run and come from the schematic.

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
     - ``headroom`` bench at ss, 1.62 V, 0 C with ±0.15 V per side at 1.52 times nominal Gd: least margin 101 mV (tail_n), row ``headroom`` met (``signoff sim ... headroom --corner ss``, schematic). The thd row at ss.
   * - R2
     - A truncating SAR leaves up to a whole step of error, 2.2% at code 6.
     - Cutoff at risk
     - Half-step DAC cell, off during the comparisons and on once done.
     - ``cutoff`` row at every corner. The SAR's self-checking bench and the model's quantisation record are not built yet (pending).
   * - R3
     - Finite cell gain A = Gd·Ro loads every node and shortens the replica ramp.
     - Passband and cutoff at risk
     - A is measured by the cell bench (78.7 at tt) and taken into the ratio search, which fits the ladder ratios for that A.
     - ``passband`` rows; ``cell`` bench prints ``gain``.
   * - R4
     - A lit photodiode has no path while the bias is down, so ipd charges towards breakdown.
     - Start-up, overstress
     - NMOS clamp from ipd to vss, held on until both en and the cascode bias vbc are up.
     - ``powerdown`` and ``wake`` benches print ``ipd_max_v`` at 50 uA: 27 mV at ff with en held low, and at most 0.73 V (ss) in the wake bench, which is the working level of ipd at the moment en falls.
   * - R5
     - The calibrated transimpedance spreads with the MIM corners, so 200 mV output may clip the mirror.
     - THD and function at risk
     - Gd = 225 nS, 11.1 kOhm nominal.
     - ``thd`` bench prints ``input_peak_ua`` at every corner; function rows.
   * - R6
     - A single master copy at 50 to 100 mV gives a DAC current of 14 to 28 nA, whose noise modulates Gd.
     - Noise at risk
     - Eight master copies at the Vth taps, so the DAC carries about 250 nA at the nominal code.
     - ``noise`` row at half and full scale.
   * - R7
     - The tuning loop had one period to settle after each code change.
     - Cutoff at risk
     - Two reset periods for each bit and a 28-period wait; trials in the trim search start from the previous code's operating point. The loop's settling to a tenth of a step after the 16-step change of bit 4 is 5.7 us at tt, not the 2 us planned, so it stays open.
     - ``stability`` bench prints ``loop_settle_us``; ``startup`` prints the SAR's code beside the ``ac`` search code.
   * - R8
     - Planted faults rerun their rows at every corner, about 40 minutes for a whole-chain row.
     - CI time, minor
     - Circuit faults are to be aimed at short benches. No fault is planted yet (pending).
     - The CI wall time that ``.ci/run`` prints.
   * - S1
     - en low with the clock stopped leaves the synchroniser at 1, so the next enable skips the wait and the search with done high.
     - Cutoff and start-up
     - en low resets the synchroniser, the sequencer, done, half and strobe asynchronously. Only the finished code and its valid flag are kept.
     - The SAR's self-checking bench with a stopped-clock sleep is not built yet (pending); the rule is written into its pending row.
   * - S2
     - A search interrupted by en low leaves a trial code that a retained wake then uses.
     - Cutoff
     - The valid flag is cleared when a search starts and set only when it finishes, and retain with the flag clear runs a full search.
     - Self-checking bench with an interrupted search, pending.
   * - S3
     - The cutoff row judged only the scripted search, so a SAR that integrated for 7.5 us would pass every row.
     - Cutoff
     - The startup deck keeps the code and half step that the SAR found, steps the photocurrent from 25 to 20 uA after done, and fits a third-order Butterworth step response to the output, which gives the cutoff with the SAR's own code. A second analysis after the transient is not used, because it would restart the logic in Icarus.
     - Own row ``sar_cutoff`` (``startup.cutoff_error_pct`` at most 6%) at every corner.
   * - S4
     - Breaking one of the two common-mode loops on a node reports about twice the real margin.
     - Stability
     - The cells sense the node through separate ports, so the stability bench breaks both loops of a node together at the sensed signal.
     - ``stability`` bench: 83, 78 and 85 degrees on nodes 1 to 3 at tt.
   * - S5
     - A 0.5 pF load can be read across the outputs or from each output to vss, which moves the cutoff by 2.2%.
     - Cutoff, passband
     - The load is defined as 0.5 pF from each output to vss (0.25 pF differential), in the port table, the ratio search and every bench.
     - ``ac`` bench and the ratio search.
