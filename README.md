# Fultune

Fultune is the average-power monitor channel of a laser driver on SKY130. It turns the monitor photodiode's current into a differential voltage through a third-order Butterworth Gm-C low-pass at 20 kHz, and it trims its own cutoff at every enable, so it can sleep between diagnostic reads and give a calibrated reading within 200 us of waking. Every circuit is hand-written SPICE on the kit's 1.8 V devices, MIM capacitors and poly resistors, and the trim logic is SystemVerilog.

```
 photodiode ─► mirror 1:100 ─► n1p ┐                           ┌─► outp
 (testbench)   reference leg ─► n1n ┤ ladder: six transconductors ├─► outn   (0.5 pF each to vss)
                                    │ C1, C2, C3 from cap_array   │
 biasgen ─ vtune, biases, Vref, Vth ┴──────────────┬──────────────┘
   ▲ code[5:0], half                               │ vtune
 sar ◄─ cmp ─ comparator ◄─ replica (choppers, transconductor, Crep, reset)
   └─ rst_int, strobe, chop ─► comparator, replica
```

The mirror sinks a hundredth of the photocurrent (0 to 50 uA) from n1n against a 250 nA reference leg on n1p. A PMOS copy feeds each side with half of what the two legs sink, so the input current is purely differential. The doubly terminated ladder then gives (Ipd/100 − 250 nA)/(4 Gd), which is 11.1 kOhm from photocurrent to output at Gd = 225 nS. At enable the SAR waits 28 clock periods, then for each bit resets the replica for two periods, lets it integrate Vref = 100 mV for eight periods of the 1 MHz clock, and has the comparator decide whether the ramp passed Vth = 200 mV. Halfway through the integration the SAR's chop swaps the replica cell's inputs and outputs, so the signal keeps its sign on Crep and the cell's offset current cancels. Series capacitors subtract Vth at the comparator's input, so it decides at one common mode whatever the replica's common-mode offset from the string, and a preamplifier closed in unity feedback during the reset stores its own offset on the same capacitors ahead of the StrongARM. Once done, a half-step DAC cell rounds the result and the replica stays in reset.

The technique is the capacitor array. `make ratios` searches the unit counts of C1, C2, C3 and Crep exhaustively for the fewest units within 1% response error, with the measured node capacitance, cell gain and transcapacitance taken out. `make array` places the anti-parallel half-groups by constrained simulated annealing, minimising the moment of inertia about the centre with each unit weighted by the inverse of its group's count, so every group shares the centroid. The method follows C. F. T. Soares, "Methods to improve the design and layout of analog filters in CMOS integrated circuits" (D.Sc. thesis, COPPE, Federal University of Rio de Janeiro, 2009, in Portuguese), sections I.1, II.2 and III.2.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | analog supply, 1.62 to 1.98 V |
| vddd | supply | supply of the interface cells and the SAR |
| vss | ground | common ground and substrate |
| ipd | input | photodiode anode, sinks 0 to 50 uA, clamped to vss until en and the bias are up |
| outp, outn | output | differential output, common mode 1.05 V, for 0.5 pF from each pin to vss |
| en | input | high enables the analog blocks, low powers them down and resets the sequencer |
| clk | input | 1 MHz clock of the SAR |
| rst_n | input | asynchronous reset of the SAR, clears the held code |
| retain | input | at enable, skip the search if a finished code is held |
| done | output | high once the code is final |

## Results

Every block is simulated as its schematic, and the capacitor array as drawn and extracted (Magic, capacitance only), because signoff/fultune.toml gives cap_array its layout. The figures come from a clean-clone run of `.ci/run` on commit 7a8c1ef, which ran `signoff run` whole on both configurations and printed SIGNOFF PASS cap_array and SIGNOFF PASS fultune (spec 22 of 22, faults 3 of 3, lock not applicable in the clone) with a wall time of 1803 s on 8 cores. The datasheet repeats them. CI reruns every row with `signoff run`.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Cutoff error after the scripted trim (ac), extracted array | 6% | 1.20% | 0.37% | 0.67% | met (stretch 3% met) |
| Cutoff error, 20 mismatch samples at tt | 6% (own row) | 3.21% worst, 1.05% median | | | met |
| Cutoff error with the SAR's code (startup) | 6% (own row) | 1.42% | 1.54% | 1.19% | met |
| Passband deviation, extracted array | 0.3 dB | 0.027 | 0.025 | 0.030 | met |
| Passband deviation, 20 mismatch samples at tt | 0.3 dB | 0.051 worst | | | met |
| Comparator trip point against Vth, 20 ns / 2 ns steps | 1% (own row) | 0.10 / 0.07 | 0.33 / 0.30 | 0.06 / 0.19 | met |
| THD at 1 kHz, 200 mV peak | -34 dB | -48.6 | -52.5 | -38.1 | met |
| Output noise, half / full scale | 300 uV | 229.2 / 279.5 | | | met |
| Active supply current | 65 uA | 44.1 | | | met |
| Power-down current, photodiode at 50 uA | 200 nA | | | 40.4 | met |
| Enable to calibrated and settled | 200 us | 96.5 | 97.0 | 97.1 | met |
| Wake with the retained code (stretch) | 120 us | 88.1 | 93.7 | 84.5 | met |
| Transimpedance error against 11.1 kOhm | 25% | 5.6% | 15.9% | 5.6% | met |
| Common-mode and tuning loop phase margin | 45 deg | 70.8 least | 73.9 least | 67.9 least | met |
| Reference start-up | 20 us | 7.7 | 8.2 | 8.3 | met |
| Cell saturation margin, +-0.15 V, top code | 0 mV | | 35.6 | | met |
| Array response error (signoff/cap_array.toml, extracted) | 1% | 0.32% | 0.31% | 0.34% | met |
| SAR bench failures, unknown outputs after reset (Icarus) | 0, 0 | 0, 0 | | | met |
| SAR setup / hold slack, slow and fast Liberty, 5% derate | 0 ns | 797.2 / 0.13 | | | met |
| SAR route violations | 0 | 0 | | | met |
| Model against transistors on calibrated cutoff | 3% | 2.20% | 0.49% | 0.13% | met |

The trim search found code 27 at tt, 42 at ss and 13 at ff, and the SAR found the same codes, with the highest ipd over the whole start-up at 0.95, 1.01 and 0.88 V. Every node's common mode and the replica's sit within 1 mV of vcm from dark to full scale at every corner (ac bench, `cm_*_mv`, 0.95 mV worst, node 1 at ss and full scale). At full scale the noise splits as 49% cells, 25% tuning line, 18% rest of the bias generator, 5% mirror and 2% node 1 feed. The noise figures come from `.noise` with the code held after the trim search and the replica in reset; ngspice has no periodic noise analysis, so the clocked parts are left out of that estimate. The tuning loop settles to a tenth of a code step in 5.5 us at tt (stability bench), not 2 us. The crossings of the supply, temperature and passive ranges are in doc/crossings.md, rerun with the chopped replica, the stored comparator offset and the redrawn array (`make crossings` on commit cb8d218): every figure is within its limit, and the largest cutoff error is 2.83% at ff, 70 C and 1.62 V. The SAR bench checks chop in every slot of every search, and the flow routes the SAR with its chop output.

Three changes moved the cutoff. The replica is chopped halfway through each integration, and the chop edge adds +0.76, +1.03 and +0.52% to the ramp at the strobe at tt, ss and ff (comparator bench, chop_error_pct). The comparator stores its offset in a preamplifier closed in unity feedback during the reset. The count search and the model carry each cell's transcapacitance (12.1 fF at tt, cell bench) and the crossing's trip and chop terms, so the array was redrawn at 24/46/24/10 units. Against the release run of commit c955723, the scripted trim's cutoff error went from 1.98, 2.96 and 1.96% to 1.20, 0.37 and 0.67%, the passband from 0.063 to 0.027 dB at tt, and the model's agreement from 1.39, 2.26 and 0.75% to 2.20, 0.49 and 0.13% (model code 28 against the transistors' 27 at tt). Active current rose from 41.8 to 44.1 uA with the preamplifier.

Under mismatch the worst of the 20 samples at tt went from 23.6% to 3.21% (median 7.4% to 1.05%, one sigma 1.71%). The comparator's own trip error under mismatch is 0.25% of Vth at one sigma (0.82% before the preamplifier) and the chopped replica's offset 0.31 mV against 18.6 mV unchopped (`make mismatch-blocks` on commit 7a8c1ef, 20 samples at tt). The nodes' common modes spread 2.9 to 4.3 mV at one sigma at half scale and carry about 1.0% of the cutoff at one sigma, the largest term left (doc/failures.md, "Cutoff error under mismatch, by term"). The output in the dark, -258.3 mV at tt without mismatch, spreads 27.5 mV at one sigma over the same samples (`make mismatch` on the circuits of commit 2b97ace).

The trim search's decisions do not depend on its step limit at tt: at 20 ns and at 2 ns the six trials made the same decisions on ramps that differed by at most 1.2 mV, and both ended on code 27 (`signoff sim` of the ac bench at tt with the trials at each limit, on the unchopped replica). The same comparison for the startup deck, at its own 50 ns limit and at 10 ns, did not finish within 20 minutes and was not made.

No `--release` run was made on commit 7a8c1ef. The last ones were `signoff run signoff/cap_array.toml --release` on commit d1c5403 (SIGNOFF PASS cap_array, on the previous array) and `signoff run signoff/fultune.toml --release` on commit c955723 (SIGNOFF FAIL fultune, spec 21 of 22 with cutoff_mismatch failing at 23.6%), both before the changes above.

## Files

| Path | Contents |
|---|---|
| spice/ | one block a file: ota, mirror, biasgen, comparator, replica, ladder, fultune, and cap_array (written by `make array`) |
| rtl/ | sar.sv and its d_cosim wrapper sar_cosim.sv |
| flow/ | the stock OpenROAD flow's configuration, constraints and timing script for the SAR, and run.sh |
| benches/ | ngspice testbenches, one for each bench of the two configurations, the photodiode model, the crossing corners (crossings.toml), and the mismatch records outside CI (mismatch.toml) |
| fultune/ | the ratio search, the placement, the array drawing (layout.py), the measurements the benches use, the model (model.py), the mismatch table (mismatch.py), the datasheet plots (plots.py), and design.toml |
| signoff/ | the two sign-off configurations (fultune.toml for the channel, cap_array.toml for the drawn array), their locked limits and the pending list |
| tests/ | tests of the measurements, the search, the placement, the drawing, the model, the plots and the flow report parser, their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | datasheet.md, model.md, failures.md, design_review.rst, crossings.md, cap_array.png (drawn by `python3 -m fultune.layout --png doc/cap_array.png`), and the datasheet plots response.png, noise.png, startup.png and cutoff_sweep.png (drawn by fultune/plots.py through `make plot-files`) |

## Use

The project needs the `signoff` command, ngspice 45 with XSPICE and Icarus Verilog support, Icarus Verilog, Python 3.11 with numpy and matplotlib, KLayout's Python module (klayout.db), and the sky130A kit under PDK_ROOT. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is on signoff/pending.

On a fresh machine, the main job and the tests each take one command:

```
make startup CORNER=tt        # whole chain, enable to settled, with the SAR in Icarus
make startup CORNER=ss TEMP=0 # the same at the slow corner and 0 C
bash .ci/run                  # installs pytest and matplotlib, runs make check: the tests, then signoff run on both configurations
```

`make check` is the test command: `pytest` on tests/, then `signoff run` whole on signoff/cap_array.toml and signoff/fultune.toml. `make ratios` prints the counts, `make array` anneals the placement, writes spice/cap_array.spice and draws build/gds/cap_array.gds, `make lvs` checks the drawing (DRC and LVS) and `make pex` extracts it. `make crossings` runs each block's shortest bench at the crossing corners of benches/crossings.toml, outside CI. `make model CORNER=ff` runs the model's block simulations through benches/model.toml and prints its predicted code, cutoff and noise, and `make model-agreement CORNER=ff` runs the `model` bench of signoff/fultune.toml, which also runs the channel on transistors at that corner. `make model-sweep` runs the block simulations at the three process corners over 0 to 70 C and 1.62 to 1.98 V and writes build/model/cutoff_sweep.csv, and `make trim-curve` writes the cutoff at every code from the sweep's typical run ("Model of the trim and the calibrated ladder", under Records). `make mismatch` runs the ac bench's 20 mismatch samples at tt and prints each sample's code, cutoff error, ramp at code 32, node and replica common modes and dark output, and `make mismatch-blocks` runs the comparator's and the replica's own 20-sample records of benches/mismatch.toml (about 40 minutes), both outside CI. `make plots` runs the benches behind the datasheet's plots and `make plot-files` redraws them. The SAR's bench and reset test are benches/sar_sim.sh, and flow/run.sh runs the stock OpenROAD flow on rtl/sar.sv.

`make plots` runs the ac bench at tt, ss and ff and the noise and startup benches at tt into build/plots, then draws the datasheet plots in doc/ from those run folders. `make plot-files` only redraws them. Every plot says in its caption which bench, corner and netlist it comes from. The cutoff plot also needs the model's sweep, so `make model-sweep` comes first.

## Departures from the plan

- The array units are 5.47 um on a side, not at least 8 um. The exhaustive search for the fewest units within 1% response error, with the drawn array's own wiring, finds no set with larger units.
- The count search starts at 24 C1 units, because smaller sets that passed it missed 1% once drawn and extracted (doc/failures.md), and the replica's grounded caps (10.66 um, 0.23 pF a side) are sized with Crep's count.
- The ratio search fits the ladder ratios for the measured cell gain and transcapacitance instead of keeping the ideal 1:2:1, because at A = 79 the plain ratios leave 0.08 dB of passband error, most of the 1% allowance.
- The tuning master's followers take their gates from a second string on the same bias, so the comparator's sampling never reaches the master. The replica's Vref and the comparator's Vth share the first string.
- Node 1 is fed on each side with half of what the output unit and the reference leg sink, and nodes 1 and 2 carry 0.3 pF to vss on each side for the common-mode loops' margin.
- The trim search of the ac, thd and noise benches runs its trials at a 20 ns step limit, not 2 ns, which takes a fifth of the time.
- The bench photodiode's junction is a plain 5 pF, because the kit junction diode stops the transient.
- The tuning loop settles to a tenth of a step in 5.5 us at tt, not 2 us.
