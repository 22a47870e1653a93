* Replica integrator: one chopped transconductor cell on Crep, reset across Crep
.subckt replica refp refn rp rn senp senn rst chop vtune vbn vcm en fast vdda vss

* INTEGRATOR
* Crep sits in the array between rp and rn; this cell charges it with Gd*Vref. Its
* common-mode sense comes in on senp and senn, which the channel ties to rp and rn, the
* plates that keep their common mode through the chop, so a testbench can break the loop.
xota ip in op on senp senn vtune vbn vcm en fast vdda vss ota

* CHOP PHASES
xci chopb chop vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcip chopb chop vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwch chop  vss 2f  $ wire load estimate
cwcb chopb vss 2f  $ wire load estimate

* INPUT CHOPPER
* chop low: refp to ip, refn to in; chop high: crossed. Only gate current flows here.
xiap ip chopb refp vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiaq ip chop  refp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xian in chopb refn vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiao in chop  refn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xixp ip chop  refn vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xixq ip chopb refn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xixn in chop  refp vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xixo in chopb refp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwip ip vss 2f  $ wire load estimate
cwin in vss 2f  $ wire load estimate

* OUTPUT CHOPPER
* chop low: op to rp, on to rn; chop high: crossed, so the signal keeps its sign on
* Crep and the cell's offset current changes sign. lvt for the same reason as the reset.
xoap op chopb rp vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoaq op chop  rp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoan on chopb rn vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoao on chop  rn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoxp op chop  rn vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoxq op chopb rn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoxn on chop  rp vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoxo on chopb rp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwop op vss 2f  $ wire load estimate
cwon on vss 2f  $ wire load estimate

* RESET
* lvt transmission gate, because at 1.62 V a standard device has under 0.2 V of
* overdrive at 1.05 V and the cell's 22 nA would leave an offset across it.
xmi  rstb rst vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn rp rst  rn vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp rp rstb rn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Grounded caps of 0.44 pF a side hold the replica's common-mode loop like the ladder's
* 17 um caps on nodes 1 and 2, for one cell instead of two. They add half their value
* to Crep, and their side of 14.6 um takes up the rest of Crep that the array's even
* count of units leaves, which the ratio search counts.
xcgp rp vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xcgn rn vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6

* FAST-RANGE TRIM
* Switched in at the bottom plates in the 80 kHz range only, where the cells' larger
* transcapacitance and chop charge would leave the calibrated cutoff about 1% low.
xtrim_p rp trim_p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xtrim_n rn trim_n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xtrim_sp trim_p fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrim_sn trim_n fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwp rp vss 5f  $ wire load estimate, to the comparator
cwn rn vss 5f  $ wire load estimate, to the comparator
.ends replica
