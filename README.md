# Fultune

Fultune is the average-power monitor channel of a laser driver on SKY130. It turns the monitor photodiode's current into a differential voltage through a third-order Butterworth Gm-C low-pass at 20 kHz, and it trims its own cutoff at every enable, so it can sleep between diagnostic reads and give a calibrated reading within 200 us of waking. Every circuit is hand-written SPICE on the kit's 1.8 V devices, MIM capacitors and poly resistors, and the trim logic is SystemVerilog.

```
 photodiode ─► mirror 1:100 ─► n1p ┐                           ┌─► outp
 (testbench)   reference leg ─► n1n ┤ ladder: six transconductors ├─► outn   (0.5 pF each to vss)
                                    │ C1, C2, C3 from cap_array   │
 biasgen ─ vtune, biases, Vref, Vth ┴──────────────┬──────────────┘
   ▲ code[5:0], half                               │ vtune
 sar ◄─ cmp ─ comparator ◄─ replica (transconductor + Crep, reset)
```

The mirror sinks a hundredth of the photocurrent (0 to 50 uA) from n1n against a 250 nA reference leg on n1p. A PMOS copy feeds each side with half of what the two legs sink, so the input current is purely differential. The doubly terminated ladder then gives (Ipd/100 − 250 nA)/(4 Gd), which is 11.1 kOhm from photocurrent to output at Gd = 225 nS. At enable the SAR waits 28 clock periods, then for each bit resets the replica for two periods, lets it integrate Vref = 100 mV for eight periods of the 1 MHz clock, and has the StrongARM comparator decide whether the ramp passed Vth = 200 mV. Series capacitors subtract Vth at the comparator's input, so a single pair decides at one common mode whatever the replica's common-mode offset from the string. Once done, a half-step DAC cell rounds the result and the replica stays in reset.

The technique is the capacitor array. `make ratios` searches the unit counts of C1, C2, C3 and Crep exhaustively for the fewest units within 1% response error, with the measured node capacitance and cell gain taken out. `make array` places the anti-parallel half-groups by constrained simulated annealing, minimising the moment of inertia about the centre with each unit weighted by the inverse of its group's count, so every group shares the centroid. The method follows C. F. T. Soares, "Methods to improve the design and layout of analog filters in CMOS integrated circuits" (D.Sc. thesis, COPPE, Federal University of Rio de Janeiro, 2009, in Portuguese), sections I.1, II.2 and III.2.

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

All figures come from the schematic, with the capacitor array as placed (not drawn), in the CI run `signoff run signoff/fultune.toml` of this commit unless the row says otherwise.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Cutoff error after the scripted trim (ac) | 6% | 2.8% | 16.6% | 0.1% | missed at ss, pending |
| Cutoff error with the SAR's code (startup) | 6% | 0.5% | 7.9% | 8.9% | missed at ss and ff, pending |
| Passband deviation | 0.3 dB | 0.040 | 0.034 | 0.044 | met |
| Passband deviation, 20 mismatch samples at tt | 0.3 dB | 0.065 worst | | | met |
| THD at 1 kHz, 200 mV peak | −34 dB | −49.0 | −39.2 | −46.6 | met |
| Output noise, half / full scale | 300 uV | 270 / 648 | | | missed at full scale, pending |
| Active supply current | 65 uA | 16.5 | | | met |
| Power-down current, photodiode at 50 uA | 200 nA | | | 39.9 | met |
| Enable to calibrated and settled | 200 us | 113 | 115 | 119 | met |
| Wake with the retained code (stretch) | 120 us | 38 | 56 | 71 | met |
| Transimpedance error against 11.1 kOhm | 25% | 10.0% | 24.1% | 5.8% | met |
| Common-mode and tuning loop phase margin | 45 deg | 78 least | 82 least | 74 least | met |
| Reference start-up | 20 us | 7.1 | 8.0 | 6.7 | met |
| Cell saturation margin, ±0.15 V, top code | 0 mV | | 101 | | met |

The noise figures come from `.noise` with the code held after the trim search and the replica in reset; ngspice has no periodic noise analysis, so the clocked parts are left out of that estimate. The SAR found code 29 at tt, 47 at ss and 13 at ff, where the scripted search of the ac bench found 25, 51 and 13. The tuning loop settles to a tenth of a code step in 5.7 us at tt (stability bench). The model, the logic bench, the reset test and the flow are not built yet, so their rows are pending.

## Files

| Path | Contents |
|---|---|
| spice/ | one block a file: ota, mirror, biasgen, comparator, replica, ladder, fultune, and cap_array (written by `make array`) |
| rtl/ | sar.sv and its d_cosim wrapper sar_cosim.sv |
| benches/ | ngspice testbenches, one for each bench of the two configurations, the photodiode model, and the crossing corners (crossings.toml) |
| fultune/ | the ratio search, the placement, the array drawing (layout.py), the measurements the benches use, and design.toml |
| signoff/ | the two sign-off configurations (fultune.toml for the channel, cap_array.toml for the drawn array), their locked limits and the pending list |
| tests/ | tests of the measurements, the search, the placement and the drawing, their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | failures.md, design_review.rst, crossings.md, and cap_array.png (drawn by `python3 -m fultune.layout --png doc/cap_array.png`) |

## Use

The project needs the `signoff` command, ngspice 45 with XSPICE and Icarus Verilog support, Icarus Verilog, Python 3.11 with numpy, KLayout's Python module (klayout.db), and the sky130A kit under PDK_ROOT. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is on signoff/pending.

On a fresh machine, the main job and the tests each take one command:

```
make startup CORNER=tt        # whole chain, enable to settled, with the SAR in Icarus
bash .ci/run                  # installs pytest, runs make check: the tests, then signoff run on both configurations
```

`make check` is the test command: `pytest` on tests/, then `signoff run` whole on signoff/cap_array.toml and signoff/fultune.toml. `make ratios` prints the counts, `make array` anneals the placement, writes spice/cap_array.spice and draws build/gds/cap_array.gds, `make lvs` checks the drawing (DRC and LVS) and `make pex` extracts it. `make crossings` runs each block's shortest bench at the crossing corners of benches/crossings.toml, outside CI. `make model` fails with a message, because the model is not written yet.

## Departures from the plan

- The array units are 5.46 um on a side, not at least 8 um. The exhaustive search for the fewest units within 1% response error, with the drawn array's own wiring, finds no set with larger units.
- The count search starts at 24 C1 units, because smaller sets that passed it missed 1% once drawn and extracted (doc/failures.md), and the replica's grounded caps (11.5 um, 0.28 pF a side) are sized with Crep's count.
- The ratio search fits the ladder ratios for the measured cell gain instead of keeping the ideal 1:2:1, because at A = 79 the plain ratios leave 0.08 dB of passband error, most of the 1% allowance.
- The tuning master's followers take their gates from a second string on the same bias, so the comparator's sampling never reaches the master. The replica's Vref and the comparator's Vth share the first string.
- Node 1 is fed on each side with half of what the output unit and the reference leg sink, and nodes 1 and 2 carry 0.3 pF to vss on each side for the common-mode loops' margin.
- The trim search of the ac, thd and noise benches runs its trials at a 20 ns step limit, not 2 ns, which takes a fifth of the time.
- The bench photodiode's junction is a plain 5 pF, because the kit junction diode stops the transient.
- The tuning loop settles to a tenth of a step in 5.7 us at tt, not 2 us.
