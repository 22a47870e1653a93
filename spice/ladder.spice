* Doubly terminated third-order ladder of six transconductor cells
.subckt ladder n1p n1n n2p n2n outp outn s1p s1n s2p s2n s3p s3n vtune vbn vcm en fast vdda vss

* Common-mode sensing comes in on s1 to s3, which the channel ties to the nodes,
* so a testbench can break both loops of a node together.

* NODE 1
* Termination, then the gyrator's feedback from node 2.
x1 n1n n1p n1p n1n s1p s1n vtune vbn vcm en fast vdda vss ota
x2 n2n n2p n1p n1n s1p s1n vtune vbn vcm en fast vdda vss ota

* NODE 2
x3 n1p n1n n2p n2n s2p s2n vtune vbn vcm en fast vdda vss ota
x4 outn outp n2p n2n s2p s2n vtune vbn vcm en fast vdda vss ota

* NODE 3
x5 n2p n2n outp outn s3p s3n vtune vbn vcm en fast vdda vss ota
x6 outn outp outp outn s3p s3n vtune vbn vcm en fast vdda vss ota

* COMMON-MODE COMPENSATION
* Nodes 1 and 2 carry 0.6 pF from each side to vss, because with only their wiring the
* two cells' common-mode loops on node 2 had 17 degrees of margin (voltage probe). With
* these and the detectors' lead caps every node keeps 57 degrees or more at ff (double
* injection). Node 3 has the load. The ratio search counts half of each as
* differential node capacitance.
xcc1p n1p vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcc1n n1n vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcc2p n2p vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcc2n n2n vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

cw1p n1p vss 8f   $ wire load estimate
cw1n n1n vss 8f   $ wire load estimate
cw2p n2p vss 8f   $ wire load estimate
cw2n n2n vss 8f   $ wire load estimate
cw3p outp vss 8f  $ wire load estimate
cw3n outn vss 8f  $ wire load estimate
.ends ladder
