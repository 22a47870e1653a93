* Photodiode mirror, 1:100 wide-swing cascode, half-scale reference leg and ipd clamp

* INPUT UNIT
* Unit is w/l = 1/4 at 0.5 uA at full scale (moderate inversion), matched to the output unit.
.subckt mirror_unit ipd vbc vss
xm  c   ipd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc ipd vbc c   vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mirror_unit

.subckt mirror_unit5 ipd vbc vss
x1 ipd vbc vss mirror_unit
x2 ipd vbc vss mirror_unit
x3 ipd vbc vss mirror_unit
x4 ipd vbc vss mirror_unit
x5 ipd vbc vss mirror_unit
.ends mirror_unit5

.subckt mirror_unit25 ipd vbc vss
x1 ipd vbc vss mirror_unit5
x2 ipd vbc vss mirror_unit5
x3 ipd vbc vss mirror_unit5
x4 ipd vbc vss mirror_unit5
x5 ipd vbc vss mirror_unit5
.ends mirror_unit25

.subckt mirror ipd n1p n1n vbn vbp vbc en vdda vss

* INPUT SIDE, 100 UNITS
xin1 ipd vbc vss mirror_unit25
xin2 ipd vbc vss mirror_unit25
xin3 ipd vbc vss mirror_unit25
xin4 ipd vbc vss mirror_unit25
cwi ipd vss 30f  $ wire load estimate, gate line over 100 units

* OUTPUT UNIT TO NODE 1N
* Light pulls n1n down against the reference leg, so v(n1p,n1n) rises with the photocurrent.
xmo  no  ipd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmco n1n vbc no  vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwo no vss 2f  $ wire load estimate

* REFERENCE LEG TO NODE 1P
* One copy of the transconductor's current-source unit on vbn sinks 250 nA, half of full scale.
xmr  nr  vbn r1  vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr1 r1  vdda r2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr2 r2  vdda r3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr3 r3  vdda vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcr n1p vbc nr  vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwr nr vss 2f  $ wire load estimate

* COMMON-MODE FEED
* Node 1 is fed with half of what the two legs sink, on each side, so the input is
* purely differential and the node 1 cells' common-mode feedback carries nothing at any
* light level. A second output unit copies Ipd/100 into a two-unit PMOS diode, whose
* one-unit copies give Ipd/200 to each side, and two PMOS units in series add 125 nA.
xmo2  no2 ipd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmco2 pd2 vbc no2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1 pd2 pd2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 pd2 pd2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsp n1p pd2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsn n1n pd2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp1 n1p vbp fp   vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp2 fp  vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn1 n1n vbp fn   vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn2 fn  vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoff pd2 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwp pd2 vss 3f  $ wire load estimate

* IPD CLAMP
* Sinks the full 50 uA until both en and the cascode bias are up, because without
* the bias the input cascodes are off and the photodiode would charge ipd towards
* its junction breakdown. The gate is a NAND of en and vbc with a weak vbc pull-up.
xcn1 clamp en  cx   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcn2 cx    vbc vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcp1 clamp en  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcp2 clamp vbc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcl ipd clamp vss vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mirror
