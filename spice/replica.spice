* Replica integrator: one transconductor cell on Crep, reset across Crep
.subckt replica refp refn rp rn rst vtune vbn vcm en vdda vss

* INTEGRATOR
* Crep sits in the array between rp and rn; this cell charges it with Gd*Vref.
xota refp refn rp rn rp rn vtune vbn vcm en vdda vss ota

* RESET
* lvt transmission gate, because at 1.62 V a standard device has under 0.2 V of
* overdrive at 1.05 V and the cell's 22 nA would leave an offset across it.
xmi  rstb rst vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn rp rst  rn vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp rp rstb rn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Grounded caps of 0.28 pF a side hold the replica's common-mode loop like the ladder's
* 12 um caps on nodes 1 and 2. They add half their value to Crep, and their side of
* 11.5 um takes up the rest of Crep that the array's even count of units leaves, which
* the ratio search counts.
xcgp rp vss sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcgn rn vss sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
cwp rp vss 5f  $ wire load estimate, to the comparator
cwn rn vss 5f  $ wire load estimate, to the comparator
.ends replica
