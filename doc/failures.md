# Design failures

Each entry is a failure met while bringing up the first cut at the typical corner, with its cause and the fix.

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
