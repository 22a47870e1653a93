* Bias generator: reference, bias lines, string, 6-bit tuning DAC and tuning loop

* UNITS
* nmos_unit is the transconductor's current-source unit, 250 nA at vbn: a saturated
* device over a triode stack gated by vdda, copied exactly from the cell.
.subckt nmos_unit d g s vdda vss
xm d  g    m1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 m1 vdda m2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr2 m2 vdda m3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr3 m3 vdda s  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends nmos_unit
.subckt pmos_unit d g vdda
xm d g vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pmos_unit
.subckt nmos_unit4 d g s vdda vss
x1 d g s vdda vss nmos_unit
x2 d g s vdda vss nmos_unit
x3 d g s vdda vss nmos_unit
x4 d g s vdda vss nmos_unit
.ends nmos_unit4
.subckt pmos_unit4 d g vdda
x1 d g vdda pmos_unit
x2 d g vdda pmos_unit
x3 d g vdda pmos_unit
x4 d g vdda pmos_unit
.ends pmos_unit4

* DAC UNIT TREE
* A DAC unit sinks a 64th of the reference current (about 3.9 nA). Groups are
* built by doubling, so no group carries a multiplier.
.subckt dac_unit1 d vbd vss
xm d vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_unit1
.subckt dac_unit2 d vbd vss
x1 d vbd vss dac_unit1
x2 d vbd vss dac_unit1
.ends dac_unit2
.subckt dac_unit4 d vbd vss
x1 d vbd vss dac_unit2
x2 d vbd vss dac_unit2
.ends dac_unit4
.subckt dac_unit8 d vbd vss
x1 d vbd vss dac_unit4
x2 d vbd vss dac_unit4
.ends dac_unit8
.subckt dac_unit16 d vbd vss
x1 d vbd vss dac_unit8
x2 d vbd vss dac_unit8
.ends dac_unit16
.subckt dac_unit32 d vbd vss
x1 d vbd vss dac_unit16
x2 d vbd vss dac_unit16
.ends dac_unit32

* Two units in series conduct half a unit.
.subckt dac_half d vbd vss
xm1 d vbd m   vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 m vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_half

.subckt dac_switch a b on vss
xm a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dac_switch

* TUNING MASTER
* One copy of the cells' degeneration string in each range.
.subckt tune_master a b vtune vss
xm1 a vtune m1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 m1 vtune m2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 m2 vtune b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tune_master
.subckt tune_master_fast a b vtune vss
xa1 a vtune a1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2 a1 vtune a2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3 a2 vtune b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1 a vtune b1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2 b1 vtune b2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3 b2 vtune b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tune_master_fast

* REFERENCE DEVICE
* A plain long device, because the cells' stacked unit would swamp rref with its
* triode stack.
.subckt core_device d g s vss
xm d g s vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends core_device

* REFERENCE CORE
* Delta-Vgs of a 1:8 pair across rref sets 250 nA.
.subckt reference_core vbp vnr vdda vss
xpa vnr vbp vdda pmos_unit
xpb vbp vbp vdda pmos_unit
xca vnr vnr vss vss core_device
xcb1 vbp vnr nr vss core_device
xcb2 vbp vnr nr vss core_device
xcb3 vbp vnr nr vss core_device
xcb4 vbp vnr nr vss core_device
xcb5 vbp vnr nr vss core_device
xcb6 vbp vnr nr vss core_device
xcb7 vbp vnr nr vss core_device
xcb8 vbp vnr nr vss core_device
xr1 nr r1  vss sky130_fd_pr__res_high_po_0p35 l=100
xr2 r1 r2  vss sky130_fd_pr__res_high_po_0p35 l=100
xr3 r2 r3  vss sky130_fd_pr__res_high_po_0p35 l=100
xr4 r3 vss vss sky130_fd_pr__res_high_po_0p35 l=100
.ends reference_core

.subckt biasgen code0 code1 code2 code3 code4 code5 half en fast
+ vtune vtsense vbn vbp vbc vcm refp refn thp thn vdda vss

* ENABLE
xie  enb en vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiep enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffp vbp   en  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffn vbn   enb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffr vnr   enb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffd vbd   enb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xofft vtune enb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffc vbc   enb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RANGE
* In the fast range the DAC current, the loop's pulls and sinks and the master all grow
* by four, so vtune stays near where the slow range puts it. The added units keep their
* gates on vbp, dac and vbn and are switched at their drains, as in the cells, so a change
* of range does not pull the bias lines. The added sinks' triode stacks are off as well.
xri  slow fast vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrip slow fast vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrb  fast_on slow vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbp fast_on slow vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvbd_on vbd_fast fast_on vbd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdac_on_n dac_fast fast_on dac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdac_on_p dac_fast slow dac vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; l=0.5 to keep its leak out of the DAC current in the slow range
xvtune_on vtune_fast slow vtune vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsh_on sh_fast fast_on sh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsl_on sl_fast fast_on sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The master's gates are switched like the cells' degeneration strings.
xmg_slow_n vtsense slow master_slow vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg_slow_p vtsense fast_on master_slow vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg_slow_off master_slow fast_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg_fast_n vtsense fast_on master_fast vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg_fast_p vtsense slow master_fast vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmg_fast_off master_fast slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SELF-BIASED REFERENCE
* Four cores in parallel. Every bias line still mirrors one core's 250 nA, and the
* reference's relative noise, which modulates Gd at full scale, is half of one core's.
xref1 vbp vnr vdda vss reference_core
xref2 vbp vnr vdda vss reference_core
xref3 vbp vnr vdda vss reference_core
xref4 vbp vnr vdda vss reference_core

* VBN
* Eight PMOS units into eight diode-connected copies of the cells' stacked unit. One
* would set the same vbn, but vbn carries about 14 pF of unit gates, and 250 nA took
* 30 us to charge it; 2 uA brings the bias up within the 20 us start-up budget.
xpv1 vbn vbp vdda pmos_unit4
xpv2 vbn vbp vdda pmos_unit4
xna1 vbn vbn vss vdda vss nmos_unit4
xna2 vbn vbn vss vdda vss nmos_unit4
cwb vbn vss 20f  $ wire load estimate, vbn runs to every cell

* START-UP
* A weak, long pull-up on su turns xs1 on until vnr rises; it draws under 0.1 uA.
xs2a su  enb s2a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2b s2a enb s2b vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2c s2b enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3 su vnr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 vbp su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4 su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CASCODE BIAS
* A weak 0.5/20 diode at 250 nA puts vbc about 0.2 V above a mirror unit's gate, which
* holds the mirror's bottom devices in saturation. The width is 0.5 um because the
* 0.42 um bin of a 20 um device fails its operating point at ss and 0 C. 1.2 MOhm of
* the mirror's poly under it adds the 0.3 V that the units' degeneration drops.
xpc vbc vbp vdda pmos_unit
xnc vbc vbc nc vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrc nc vss vss sky130_fd_pr__res_high_po_0p35 l=1200

* STRING
* 1 uA from four PMOS units. The bottom diode and rlow put vcm at 1.05 V, and the
* taps give Vref = 100 mV and Vth = 200 mV, so only a resistor ratio reaches the cutoff.
* The replica's refp, refn and the comparator's thp, thn come from this one string.
xps thp vbp vdda pmos_unit4
xrs1 thp  refp vss sky130_fd_pr__res_high_po_0p35 l=50
xrs2 refp vcm  vss sky130_fd_pr__res_high_po_0p35 l=50
xrs3 vcm  refn vss sky130_fd_pr__res_high_po_0p35 l=50
xrs4 refn thn  vss sky130_fd_pr__res_high_po_0p35 l=50
xrl1 thn  rl1  vss sky130_fd_pr__res_high_po_0p35 l=157
xrl2 rl1  nd   vss sky130_fd_pr__res_high_po_0p35 l=157
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwc vcm vss 20f  $ wire load estimate, vcm runs to every cell
* The comparator's series capacitors take charge from the threshold taps at the start
* of each reset; a floating 1 pF holds the taps' difference, and the charge has the
* two reset periods to settle through the string.
xcth thp thn sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* MASTER STRING
* A second, identical string from the same PMOS bias gives the tuning master's
* followers their gates, so the comparator's sampling never reaches the master.
xpsm mthp vbp vdda pmos_unit4
xrsm1 mthp mrp  vss sky130_fd_pr__res_high_po_0p35 l=50
xrsm2 mrp  mcm  vss sky130_fd_pr__res_high_po_0p35 l=50
xrsm3 mcm  mrn  vss sky130_fd_pr__res_high_po_0p35 l=50
xrsm4 mrn  mthn vss sky130_fd_pr__res_high_po_0p35 l=50
xrlm1 mthn mrl1 vss sky130_fd_pr__res_high_po_0p35 l=157
xrlm2 mrl1 mnd  vss sky130_fd_pr__res_high_po_0p35 l=157
xndm mnd mnd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The caps that filtered the followers' gates on the main string's taps move here with
* them, so the string's noise on vtune stays as it was.
xcthm mthp mthn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcgmp mthp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcgmn mthn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16


* DAC
* 64 units on the vbd diode carry the reference current; the output is a fixed
* 40 units plus the code, so code 28 is near the nominal Gd and the span is 0.58 to 1.49.
xpd vbd vbp vdda pmos_unit
xpd2 vbd_fast vbp vdda pmos_unit
xpd3 vbd_fast vbp vdda pmos_unit
xpd4 vbd_fast vbp vdda pmos_unit
xdd1 vbd vbd vss dac_unit32
xdd2 vbd vbd vss dac_unit32
xdf1 dac vbd vss dac_unit32
xdf2 dac vbd vss dac_unit8
xd0 d0 vbd vss dac_unit1
xd1 d1 vbd vss dac_unit2
xd2 d2 vbd vss dac_unit4
xd3 d3 vbd vss dac_unit8
xd4 d4 vbd vss dac_unit16
xd5 d5 vbd vss dac_unit32
xdh dh vbd vss dac_half
xsw0 d0 dac code0 vss dac_switch
xsw1 d1 dac code1 vss dac_switch
xsw2 d2 dac code2 vss dac_switch
xsw3 d3 dac code3 vss dac_switch
xsw4 d4 dac code4 vss dac_switch
xsw5 d5 dac code5 vss dac_switch
xswh dh dac half  vss dac_switch

* DAC TO THE LOOP
xpm1 dac dac vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm2 vtune dac vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm1b dac_fast dac vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm1c dac_fast dac vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm1d dac_fast dac vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm2b vtune_fast dac vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm2c vtune_fast dac vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm2d vtune_fast dac vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt1 vtune vbp vdda pmos_unit
xpt2 vtune vbp vdda pmos_unit
xpt3 vtune_fast vbp vdda pmos_unit
xpt4 vtune_fast vbp vdda pmos_unit
xpt5 vtune_fast vbp vdda pmos_unit
xpt6 vtune_fast vbp vdda pmos_unit
xpt7 vtune_fast vbp vdda pmos_unit
xpt8 vtune_fast vbp vdda pmos_unit

* TUNING LOOP
* The masters' gates come back in on vtsense, which the channel ties to vtune, so a
* testbench can break the loop there.
* The followers hold the master's ends at the master string's Vth taps (mthp, mthn)
* less one lvt Vgs, where the cells' sources sit, so the master sees the cells' bias and conducts the DAC current
* at about 125 mV. vtune integrates the difference on the cells' gate capacitance.
xfh vtune mthp sh vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfl vdda  mthn sl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xth1 sh vbn vss vdda vss nmos_unit
xth2 sh vbn vss vdda vss nmos_unit
xth3 sh_fast vbn vss fast_on vss nmos_unit
xth4 sh_fast vbn vss fast_on vss nmos_unit
xth5 sh_fast vbn vss fast_on vss nmos_unit
xth6 sh_fast vbn vss fast_on vss nmos_unit
xth7 sh_fast vbn vss fast_on vss nmos_unit
xth8 sh_fast vbn vss fast_on vss nmos_unit
xtl1 sl vbn vss vdda vss nmos_unit
xtl2 sl vbn vss vdda vss nmos_unit
xtl3 sl_fast vbn vss fast_on vss nmos_unit
xtl4 sl_fast vbn vss fast_on vss nmos_unit
xtl5 sl_fast vbn vss fast_on vss nmos_unit
xtl6 sl_fast vbn vss fast_on vss nmos_unit
xtl7 sl_fast vbn vss fast_on vss nmos_unit
xtl8 sl_fast vbn vss fast_on vss nmos_unit
xmst1 sh sl master_slow vss tune_master
xmst2 sh sl master_slow vss tune_master
xmst3 sh sl master_slow vss tune_master
xmst4 sh sl master_slow vss tune_master
xmst5 sh sl master_slow vss tune_master
xmst6 sh sl master_slow vss tune_master
xmst7 sh sl master_slow vss tune_master
xmst8 sh sl master_slow vss tune_master
xmsf1 sh sl master_fast vss tune_master_fast
xmsf2 sh sl master_fast vss tune_master_fast
xmsf3 sh sl master_fast vss tune_master_fast
xmsf4 sh sl master_fast vss tune_master_fast
xmsf5 sh sl master_fast vss tune_master_fast
xmsf6 sh sl master_fast vss tune_master_fast
xmsf7 sh sl master_fast vss tune_master_fast
xmsf8 sh sl master_fast vss tune_master_fast
cwt vtune vss 30f  $ wire load estimate, vtune runs to every cell
cwtf vtune_fast vss 3f  $ wire load estimate
.ends biasgen
