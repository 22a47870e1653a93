* Fultune channel: mirror, ladder, bias generator, replica, comparator, capacitor array
.subckt fultune vdda vddd vss ipd outp outn en range code0 code1 code2 code3 code4 code5
+ half rst_int strobe chop cmp

* LOGIC INTERFACE
* Kit buffers on vddd drive the analog pins from the SAR, and cmp back to it.
xb0 code0   vss vss vddd vddd c0 sky130_fd_sc_hd__buf_2
xb1 code1   vss vss vddd vddd c1 sky130_fd_sc_hd__buf_2
xb2 code2   vss vss vddd vddd c2 sky130_fd_sc_hd__buf_2
xb3 code3   vss vss vddd vddd c3 sky130_fd_sc_hd__buf_2
xb4 code4   vss vss vddd vddd c4 sky130_fd_sc_hd__buf_2
xb5 code5   vss vss vddd vddd c5 sky130_fd_sc_hd__buf_2
xbh half    vss vss vddd vddd h  sky130_fd_sc_hd__buf_2
xbr rst_int vss vss vddd vddd rs sky130_fd_sc_hd__buf_2
xbs strobe  vss vss vddd vddd st sky130_fd_sc_hd__buf_2
xbk chop    vss vss vddd vddd ch sky130_fd_sc_hd__buf_2
xbe en      vss vss vddd vddd ena sky130_fd_sc_hd__buf_2
xbg range   vss vss vddd vddd fast sky130_fd_sc_hd__buf_2
xbc cmpa    vss vss vddd vddd cmp sky130_fd_sc_hd__buf_2

* ANALOG
xbias c0 c1 c2 c3 c4 c5 h ena fast vtune vtune vbn vbp vbc vcm refp refn thp thn vdda vss biasgen
xmir ipd n1p n1n vbn vbp vbc ena fast vdda vss mirror
xlad n1p n1n n2p n2n outp outn n1p n1n n2p n2n outp outn vtune vbn vcm ena fast vdda vss ladder
* The comparator releases the replica's reset (rrep) after its series capacitors
* have moved from the threshold taps to rp and rn.
xrep refp refn rp rn rp rn rrep ch vtune vbn vcm ena fast vdda vss replica
xcmp rp rn thp thn st rs rrep cmpa vbn ena vdda vss comparator
xcap n1p n1n n2p n2n outp outn rp rn vss cap_array

* WIRE LOADS
cwc0 c0 vss 10f  $ wire load estimate
cwc1 c1 vss 10f  $ wire load estimate
cwc2 c2 vss 10f  $ wire load estimate
cwc3 c3 vss 10f  $ wire load estimate
cwc4 c4 vss 10f  $ wire load estimate
cwc5 c5 vss 10f  $ wire load estimate
cwh  h  vss 10f  $ wire load estimate
cwr  rs vss 10f  $ wire load estimate
cws  st vss 10f  $ wire load estimate
cwk  ch vss 10f  $ wire load estimate
cwe  ena vss 20f $ wire load estimate, en runs to every block
cwg  fast vss 20f $ wire load estimate, range runs to every cell
.ends fultune
