# Fultune

Fultune is the average-power monitor channel of a laser driver on SKY130. It turns the monitor photodiode's current into a differential voltage through a third-order Butterworth Gm-C low-pass at 20 kHz, or at 80 kHz with the range pin high, and it trims its own cutoff at every enable, so it can sleep between diagnostic reads and give a calibrated reading within 200 us of waking. Every circuit is hand-written SPICE on the kit's 1.8 V devices, MIM capacitors and poly resistors, and the trim logic is SystemVerilog.

```
 photodiode ─► mirror 1:100 ─► n1p ┐                           ┌─► outp
 (testbench)   (1:25 fast)      n1n ┤ ladder: six transconductors ├─► outn   (0.5 pF each to vss)
               reference leg ─►     │ C1, C2, C3 from cap_array   │
 biasgen ─ vtune, biases, Vref, Vth ┴──────────────┬──────────────┘
   ▲ code[5:0], half                               │ vtune
 sar ◄─ cmp ─ comparator ◄─ replica (choppers, transconductor, Crep, reset)
   └─ rst_int, strobe, chop ─► comparator, replica
 range ─► buffer ─► mirror, transconductors, biasgen, sar
```

The mirror sinks a hundredth of the photocurrent (0 to 50 uA) from n1n against a 250 nA reference leg on n1p. A PMOS copy feeds each side with half of what the two legs sink, so the input current is purely differential. The doubly terminated ladder then gives (Ipd/100 − 250 nA)/(4 Gd), which is 11.1 kOhm from photocurrent to output at Gd = 225 nS. At enable the SAR waits 28 clock periods, then for each bit resets the replica for two periods, lets it integrate Vref = 100 mV for eight periods of the 1 MHz clock, and has the comparator decide whether the ramp passed Vth = 200 mV. Halfway through the integration the SAR's chop swaps the replica cell's inputs and outputs, so the signal keeps its sign on Crep and the cell's offset current cancels. Series capacitors subtract Vth at the comparator's input, so it decides at one common mode whatever the replica's common-mode offset from the string, and a preamplifier closed in unity feedback during the reset stores its own offset on the same capacitors ahead of the StrongARM. Once done, a half-step DAC cell rounds the result and the replica stays in reset.

With range high the channel's cutoff is 80 kHz. Every cell's Gd is four times larger, through two parallel degeneration strings of half the length in place of the slow range's one, three more tail units under each source and three more load units on each output, and the bias generator's DAC current and tuning master grow by four with it, so vtune stays near the slow range's level. The mirror runs at 1:25 with its node 1 feed scaled alike, so the full-scale output stays at ±278 mV. Each bit of the search is 4 reset, 1 integrate, 1 chopped integrate and 1 compare period, so Gd·T/Crep = 2 holds with the same array, replica and comparator, and the search ends 70 us after enable. The SAR stores the range with the held code, and a change of range while enabled restarts the calibration through the 28-period wait.

The technique is the capacitor array. `make ratios` searches the unit counts of C1, C2, C3 and Crep exhaustively for the fewest units within 1% response error, with the measured node capacitance, cell gain and transcapacitance taken out. `make array` places the anti-parallel half-groups by constrained simulated annealing, minimising the moment of inertia about the centre with each unit weighted by the inverse of its group's count, so every group shares the centroid. The method follows C. F. T. Soares, "Methods to improve the design and layout of analog filters in CMOS integrated circuits" (D.Sc. thesis, COPPE, Federal University of Rio de Janeiro, 2009, in Portuguese), sections I.1, II.2 and III.2.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | analog supply, 1.62 to 1.98 V |
| vddd | supply | supply of the interface cells and the SAR |
| vss | ground | common ground and substrate |
| ipd | input | photodiode anode, sinks 0 to 50 uA, clamped to vss until en and the bias are up |
| outp, outn | output | differential output, common mode 1.05 V, for 0.5 pF from each pin to vss. The cutoff rows hold with 0.5 pF on each output. The trim does not include the load, so a larger load lowers the cutoff. |
| en | input | high enables the analog blocks, low powers them down and resets the sequencer |
| clk | input | 1 MHz clock of the SAR |
| rst_n | input | asynchronous reset of the SAR, clears the held code |
| retain | input | at enable, skip the search if a finished code is held in the present range. A held code keeps the cutoff within its limit only at the supply and temperature of its search. After either has moved, enable with retain low, which searches again. The same holds while en stays high. |
| range | input | low for 20 kHz, high for 80 kHz; a change while en is high restarts the calibration |
| done | output | high once the code is final |

## Results

Every block is simulated as its schematic, and the capacitor array as drawn and extracted (Magic, capacitance only), because signoff/fultune.toml gives cap_array its layout. The figures come from a clean-clone run of `.ci/run` on commit d5a3ab7 with an empty HOME on an otherwise idle 8-core machine, which ran `signoff run` whole on both configurations and printed SIGNOFF PASS cap_array and SIGNOFF OPEN fultune: spec 31 of 32 items, the one open item being the 80 kHz range's noise row, which stands in signoff/pending, and faults 4 of 4, with the lock not applicable in the clone. The 80 kHz range's rows run at tt (its saturation margin at ss), the 20 kHz range's at tt, ss and ff, and the ipd clamp's row at each of them at 1.62 and 1.98 V and 0 and 70 C. The datasheet still gives the figures of the run of commit 318baed, before the 80 kHz range. CI reruns every row with `signoff run`.

| Row | Limit | 20 kHz tt | ss | ff | 80 kHz tt | Status |
|---|---|---|---|---|---|---|
| Cutoff error after the scripted trim (ac), extracted array | 6% | 1.13% | 0.27% | 2.42% | 2.28% | met (stretch 3% met) |
| Cutoff error, 20 mismatch samples at tt | 6% (own row) | 3.14% worst, 1.04% median | | | not run | met |
| Cutoff error with the SAR's code (startup) | 6% (own row) | 1.39% | 1.40% | 2.81% | 0.84% (no row) | met |
| Passband deviation, extracted array | 0.3 dB | 0.029 | 0.029 | 0.029 | 0.032 | met |
| Passband deviation, 20 mismatch samples at tt | 0.3 dB | 0.038 worst | | | not run | met |
| Comparator trip point against Vth, 20 ns / 2 ns steps | 1% (own row) | 0.18 / 0.07 | 0.33 / 0.32 | 0.19 / 0.20 | | met |
| THD at 1 kHz (4 kHz in the 80 kHz range), 200 mV peak | -34 dB | -48.4 | -50.0 | -38.5 | -49.9 | met |
| Output noise, half / full scale, to 100 kHz (400 kHz) | 300 uV | 198.6 / 259.6 | | | 195.0 / 387.3 | 20 kHz met, 80 kHz missed (pending) |
| Active supply current, worst of dark, half and full scale | 65 uA | 46.3 | | | 64.1 | met |
| Power-down current, photodiode at 50 uA | 200 nA | | | 56.4 | | met |
| Photocurrent taken by the ipd clamp with en and the bias up, full scale, 1.62 and 1.98 V, 0 and 70 C | 500 nA (own row) | 0.004 | 0.003 | 0.006 | | met |
| Enable to calibrated and settled | 200 us | 96.5 | 99.6 | 119.3 | 75.3 | met |
| Change from 80 to 20 kHz while enabled, to calibrated and settled | 200 us (own row) | 96.5 | | | | met |
| Wake with the retained code (stretch) | 120 us | 85.7 | 97.8 | 65.5 | | met |
| Transimpedance error against 11.1 kOhm | 25% | 6.2% | 16.6% | 3.3% | 8.1% (no row) | met |
| Common-mode (ladder nodes and replica) and tuning loop phase margin, double injection | 45 deg | 62.6 least | 66.7 least | 57.3 least | 64.7 least | met |
| Reference start-up | 20 us | 13.8 | 16.0 | 12.4 | | met |
| Cell saturation margin, +-0.15 V, top code | 0 mV | | 35.5 | | 35.5 (ss) | met |
| Array response error (signoff/cap_array.toml, extracted) | 1% | 0.34% | 0.84% | 0.58% | 0.39, 0.88, 0.62% (printed) | met |
| SAR bench failures, unknown outputs after reset (Icarus) | 0, 0 | 0, 0 | | | | met |
| SAR setup / hold slack, slow and fast Liberty, 5% derate | 0 ns | 796.43 / 0.102 | | | | met |
| SAR route violations | 0 | 0 | | | | met |
| Model against transistors on calibrated cutoff | 3% | 2.38% | 0.60% | 1.30% | not built | met |

In the 20 kHz range the trim search found code 27 at tt, 42 at ss and 14 at ff, and the SAR found the same codes. In the 80 kHz range at tt the trim search and the SAR both found code 26, one code below the 20 kHz range's; the settled-reset comparison that would tell whether the tuning loop's lag in the four-period reset decides a code has not been run in that range. The 80 kHz range's node 1 sits -0.28, -0.04 and -0.42 mV from vcm in the dark, at half and at full scale at tt (ac_fast, `cm_*_mv`). At full scale the 80 kHz range's noise splits as 52% bias generator, 34% cells, 12% tuning line, 2% mirror and 1% node 1 feed: the self-biased reference's noise modulates Gd, and the row stands in signoff/pending after three recorded attempts (Design failures, "Noise of the 80 kHz range"). The 20 kHz range's full-scale noise splits as 51% cells, 29% tuning line, 13% rest of the bias generator, 6% mirror and 2% node 1 feed. The noise figures come from `.noise` with the code held after the trim search and the replica in reset; ngspice has no periodic noise analysis, so the clocked parts are left out of that estimate.

Against the CI run of commit 53f7601, the ipd clamp's detector, the common-mode detectors' lead capacitors and the 80 kHz range's smaller feed branch moved these figures (Design failures, "ipd clamp held at 1.98 V and 0 C", "Common-mode margins read from the voltage probe alone" and "Active current of the 80 kHz range at full scale"). The phase margins are now taken by double injection, which read 46.5, 49.2 and 42.9 degrees at tt, ss and ff before the lead capacitors, where the voltage probe alone had read 55.5, 58.8 and 51.6. The supply rows now take the worst of dark, half and full scale, and full scale is the worst in both ranges: the clamp detector's reference-leg unit adds 0.25 uA, and the 80 kHz range drew 65.6 uA at full scale with the full-size feed branch. The wake with the retained code went from 91.7, 97.0 and 86.8 us to 85.7, 97.8 and 65.5 us, the worst cutoff error of the 20 mismatch samples from 2.57 to 3.14%, and the 80 kHz noise at full scale from 391.7 to 387.3 uV.

Against the CI run of commit 318baed, before the 80 kHz range, the four reference cores lowered the 20 kHz range's noise from 218.6/272.4 to 198.5/259.6 uV, and the reference start-up at ss went from 7.8 to about 16 us with the bias generator's added units and the four cores, whose gates load vnr. The added devices of the 80 kHz range, switched off, raised the power-down current at ff from 40.4 to 56.4 nA. At ff the trim and the SAR end on code 14 instead of 13, which moved the cutoff error there from 0.65 to 2.4% (ac) and the start-up settling from 97.2 to 119.3 us. The tuning loop settles to a tenth of a code step in 6.0 us at tt (stability bench), against 5.4 us before the 80 kHz range and 1.9 us in the 80 kHz range.

The count search covers both ranges with the cell and comparator terms of each (cell and cell_fast, comparator and comparator_fast benches at tt). The cells' transcapacitance is 20.0 fF in the 80 kHz range against 12.4 fF, and the chop edge's error 1.04% against 0.70%, which put the 80 kHz range's calibrated cutoff a percent below the 20 kHz range's; the replica's switched trim caps take that up, and `make ratios` keeps 26/52/28/10, now at 4.90 um, with 0.08% of cutoff error in each range. The array stays as drawn at 4.91 um, and its locked row and the 80 kHz range's figure beside it are in the table.

The crossings of the supply, temperature and passive ranges in doc/crossings.md were run on commit d75b3d7, before the 80 kHz range, and were not rerun: the cutoff error reached 4.19% at ff, 70 C and 1.62 V, and the comparator bench did not finish at the ff_passives_high crossing (pending).

### CI time

The CI run above took 3709 s of wall time and 390 CPU-minutes of user time (bash's `time` around `.ci/run`): 52 s of tests, about 10 s for cap_array, 3125 s for the fultune spec check and 512 s for its four planted faults. That is twice the 30 minutes that CI aims at and nearly twice the 200 CPU-minutes of the budget (Fultune architecture, "CPU budget"), so it would not land within 120 minutes on two cores. The run of commit 53f7601 took 2184 s, and that of commit a1bff4d 213 CPU-minutes (same section). The rows added since cost little: the ipd clamp's 12 operating points take 0.1 to 0.4 minutes each, the double injection adds one .ac a loop, and the supply record is 140 us instead of 100 us. The decks themselves did not slow down. Run side by side on the same machine after the CI run, the start-up, wake and biasstart decks at tt took 1469, 1044 and 299 s on commit a1bff4d and 1477, 1072 and 302 s on the present circuits. In this CI run every deck took 1.5 to 1.9 times its minutes of the run of 53f7601, and the start-up deck at tt alone took 24.6 minutes against 14.4 there, so the machine of this run is that much slower. The start-up, wake and range-change decks and the ac deck's 20 mismatch samples remain the levers (Design failures, "CI time with the 80 kHz range"). Minutes a corner of each bench in the CI run above, from its run folders, with up to eight runs side by side:

| Bench | tt | ss | ff | 80 kHz tt |
|---|---|---|---|---|
| startup | 22.5 | 21.2 | 23.0 | 11.4 |
| rangechange | | | | 19.2 |
| wake | 16.3 | 14.6 | 15.2 | |
| biasstart | 8.3 | 7.0 | 6.8 | |
| comparator | 7.7 | 3.7 | 7.7 | |
| thd | 4.4 | 6.0 | 5.3 | 6.6 |
| ac (each of its 20 samples at tt: 2.7 to 6.2) | 3.7 | 5.2 | 4.3 | 4.5 |
| noise | 3.2 | | | 4.4 |
| stability | 2.0 | 6.2 | 4.4 | 3.2 |
| supply | 2.6 | | | 2.0 |
| powerdown | | | 0.5 | |
| clamp (4 points a corner) | 0.2 to 0.4 | 0.2 to 0.4 | 0.1 to 0.3 | |
| headroom | | 0.0 | | 0.0 (ss) |

### Release runs

The release runs below were made before the 80 kHz range was built. None was made of the present commit: with the 80 kHz range's noise row open in signoff/pending, `--release` would fail on it.

Both configurations were run with `--release` on a clean clone of commit 2cb9ccd, one after the other on an otherwise idle 8-core machine. It differs from 318baed, the CI commit above, only in measure.py's reader of the share figures (`make cm-offset` printed the same shares on it: the detector's mirror 1.116 mV of 1.5913 mV) and in docs and pending text:

- `signoff run signoff/cap_array.toml --release`: `SIGNOFF PASS cap_array: 5 passed; not applicable: lock, lef, rebuilt, goals`. Nothing failed; the array's response error was 0.33, 0.88 and 0.54% at tt, ss and ff.
- `signoff run signoff/fultune.toml --release`: `PASS spec 22 of 22 items passed, 1133 s`, `PASS faults 3 of 3 items passed, 247 s`, `SIGNOFF PASS fultune: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals`, 1381 s in all. Nothing failed, and each row's worst figure in its report equals the table above.

The lock is not applicable in a clone, which has no ../shared/lock; `signoff lock` in the project printed LOCK PASS. The two rows of signoff/pending are the project's own, not rows of the specification: node 1's common mode at ss and full scale (1.65 mV against the plan's 1.3 mV, with +7.55 and -3.10 mV at two crossings), and the comparator bench's stall at the ff_passives_high crossing; neither is judged by either configuration.

## Files

| Path | Contents |
|---|---|
| spice/ | one block a file: ota, mirror, biasgen, comparator, replica, ladder, fultune, and cap_array (written by `make array`) |
| rtl/ | sar.sv and its d_cosim wrapper sar_cosim.sv. Bridge its inputs with in_low equal to in_high (vddd/2). An edge through the unknown band clocks the SAR twice. |
| flow/ | the stock OpenROAD flow's configuration, constraints and timing script for the SAR, and run.sh |
| benches/ | ngspice testbenches, one for each bench of the two configurations (a bench with an 80 kHz twin keeps its body in NAME.spice, which NAME.sp and NAME_fast.sp include with the range parameter low and high), the range change (rangechange.sp), the photodiode model, the crossing corners (crossings.toml), and the mismatch records outside CI (mismatch.toml) |
| fultune/ | the ratio search, the placement, the array drawing (layout.py), the measurements the benches use, the model (model.py), the mismatch table (mismatch.py), the datasheet plots (plots.py), and design.toml |
| signoff/ | the two sign-off configurations (fultune.toml for the channel, cap_array.toml for the drawn array), their locked limits, the locked corners of the transconductor's future drawing (ota.limits.toml), and the pending list |
| tests/ | tests of the measurements, the search, the placement, the drawing, the model, the plots and the flow report parser, their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | datasheet.md, model.md, failures.md, design_review.rst, crossings.md, cap_array.png (drawn by `python3 -m fultune.layout --png doc/cap_array.png`), and the datasheet plots response.png, noise.png, startup.png and cutoff_sweep.png (drawn by fultune/plots.py through `make plot-files`) |

## Use

The project needs the `signoff` command, ngspice 45 with XSPICE and Icarus Verilog support, Icarus Verilog, Python 3.11 with numpy, scipy and matplotlib, KLayout's Python module (klayout.db), and the sky130A kit under PDK_ROOT. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is on signoff/pending.

On a fresh machine, the main job and the tests each take one command:

```
make startup CORNER=tt        # whole chain, enable to settled, with the SAR in Icarus
make startup CORNER=ss TEMP=0 # the same at the slow corner and 0 C
make startup RANGE=fast       # the same in the 80 kHz range
bash .ci/run                  # installs pytest, numpy, scipy and matplotlib, runs make check: the tests, then signoff run on both configurations
```

`make check` is the test command: `pytest` on tests/, then `signoff run` whole on signoff/cap_array.toml and signoff/fultune.toml. `make ratios` prints the counts, `make array` anneals the placement, writes spice/cap_array.spice and draws build/gds/cap_array.gds, `make lvs` checks the drawing (DRC and LVS) and `make pex` extracts it. `make crossings` runs each block's shortest bench at the crossing corners of benches/crossings.toml, outside CI. `make model CORNER=ff` runs the model's block simulations through benches/model.toml and prints its predicted code, cutoff and noise, and `make model-agreement CORNER=ff` runs the `model` bench of signoff/fultune.toml, which also runs the channel on transistors at that corner. `make model-sweep` runs the block simulations at the three process corners over 0 to 70 C and 1.62 to 1.98 V and writes build/model/cutoff_sweep.csv, and `make trim-curve` writes the cutoff at every code from the sweep's typical run ("Model of the trim and the calibrated ladder", under Records). `make mismatch` runs the ac bench's 20 mismatch samples at tt and prints each sample's code, cutoff error, ramp at code 32, node and replica common modes and dark output, with the node common-mode term of the cutoff, `make mismatch-blocks` runs the comparator's and the replica's own 20-sample records of benches/mismatch.toml (about 40 minutes), and `make cm-offset` prints each device group's share of a cell's common-mode offset at one sigma, from every device's threshold in turn at tt (about 6 minutes), all outside CI. `make plots` runs the benches behind the datasheet's plots and `make plot-files` redraws them. The SAR's bench and reset test are benches/sar_sim.sh, and flow/run.sh runs the stock OpenROAD flow on rtl/sar.sv. `make sar` compiles the SAR with its d_cosim wrapper, rtl/sar_cosim.sv, into build/sar/sar_cosim.vvp, which the channel benches load into ngspice. Bridge its inputs with in_low equal to in_high (vddd/2). An edge through the unknown band clocks the SAR twice.

`make plots` runs the ac bench at tt, ss and ff and the noise and startup benches at tt into build/plots, then draws the datasheet plots in doc/ from those run folders. `make plot-files` only redraws them. Every plot says in its caption which bench, corner and netlist it comes from. The cutoff plot also needs the model's sweep, so `make model-sweep` comes first.

## Departures from the plan

- The array units are 4.91 um on a side, not at least 8 um. The exhaustive search for the fewest units within 1% response error, with the drawn array's own wiring, finds no set with larger units.
- The count search starts at 24 C1 units, because smaller sets that passed it missed 1% once drawn and extracted (doc/failures.md), and the replica's grounded caps (14.6 um, 0.44 pF a side) are sized with Crep's count.
- The ratio search fits the ladder ratios for the measured cell gain and transcapacitance instead of keeping the ideal 1:2:1, because at A = 79 the plain ratios leave 0.08 dB of passband error, most of the 1% allowance.
- The tuning master's followers take their gates from a second string on the same bias, so the comparator's sampling never reaches the master. The replica's Vref and the comparator's Vth share the first string.
- Node 1 is fed on each side with half of what the output unit and the reference leg sink, and nodes 1 and 2 carry 0.6 pF to vss on each side for the common-mode loops' margin.
- The trim search of the ac, thd and noise benches runs its trials at a 20 ns step limit, not 2 ns, which takes a fifth of the time.
- The tuning loop settles to a tenth of a step in 6.0 us at tt (5.5 us when the scripted search was checked against it), not 2 us. With each trial's reset held for 20 us instead, the scripted search made the same six decisions and found the same code at tt and ss (Design failures, "Tuning loop lag against the trim decisions").
- In the 80 kHz range the added tails and loads of each cell keep their gates on vbn and on a filtered pg in both ranges and are switched at their drains, not at their gates: switching seven cells' tail gates pulled vbn down by 0.22 V at each change of range and started a limit cycle at ss (Design failures, "Fast-range tails switched at their gates"). The bias generator's added units are switched the same way.
- The 80 kHz range does not keep the cells' transcapacitance: it is 20.0 fF against 12.4 fF at tt, because the input pair runs in moderate inversion at 1 uA. The replica therefore has a 3 um MIM on each plate, switched in for the 80 kHz range only, so that one set of counts serves both ranges within 1% (Design failures, "Fast-range cutoff a percent below the slow range's").
- The node 1 feed's PMOS diode units each have a series pfet with its gate at vss, which holds the diode's drain at node 1's level, so the four-times feed of the 80 kHz range still balances the legs (Design failures, "Node 1 feed in the fast range").
- The bias generator draws 4.5 uA more in the 80 kHz range, not 1.5 uA, because the tuning loop's pulls and sinks grow with the DAC current and the master.
- In the 80 kHz range the node 1 feed's branch is twice the 20 kHz range's (one more copy of the output unit and of the reference leg, four diode units), not four times, against four times the PMOS copies, so the feed draws half of the legs' current. Four times drew 65.6 uA at full scale (Design failures, "Active current of the 80 kHz range at full scale").

## Departures from the kit

- The bench photodiode's junction is a linear 5 pF capacitor, as the plan takes it (Fultune architecture, "Signal path"), not the kit's pw2nd junction diode, which stops ngspice's transient with a too-small time step when the ipd clamp releases (Design failures, "Kit junction diode stops the transient"). The photodiode is the bench's source, not part of the IP.
