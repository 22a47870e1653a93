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
* One PMOS unit into each side supplies the half-scale sink current, so the node 1
* cells' common-mode feedback only handles the swing of +-125 nA a side.
xfp n1p vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfn n1n vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
