* Calibration comparator: series capacitors subtract the threshold, a preamplifier stores its offset, a StrongARM decides
.subckt comparator rp rn thp thn strobe rst rrep cmp vbn en vdda vss

* THRESHOLD SUBTRACTION AND OFFSET STORAGE
* While rst is high each series capacitor holds its tap (thp, thn) on its outer plate,
* and the preamplifier, closed in unity feedback, holds the inner plate (ip, in). When
* rst falls, the feedback switches open first (bottom-plate sampling), then the outer
* plate leaves the tap, then it moves to rp (rn), and only then is the replica's reset
* (rrep) released. The preamplifier then sees a*(v(rp,rn) - v(thp,thn)) less its own
* offset, at one common mode whatever the replica's common-mode offset from the string,
* and the StrongARM's offset is divided by the preamplifier's gain. The attenuation
* a = Cs/(Cs + Cin) sets only the gain. The taps see the capacitors only while rst is
* high and are never in the decision.
xcsp op ip sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcsn on in sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* feedback while s1 is high, each input to its own drain
* Standard-Vt PMOS, because an output rises close to vdda while the ramp is far from
* Vth. An lvt PMOS with its gate at vdda then leaks about 1 nA into the inner plate at
* tt (0.1 uA at ff), which moved the trip point by 7% at tt.
xs1pn ip s1  pr vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1pp ip s1b pr vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1nn in s1  pl vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1np in s1b pl vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* outer plates to the taps while s2 is high
xs2pn op s2  thp vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2pp op s2b thp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2nn on s2  thn vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2np on s2b thn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* outer plates to the replica while s3 is high
* 4 um wide: the strobe's kick reaches rp and rn through these, and at 0.42 um their
* resistance, which differs between rp and rn by the ramp, turned the common-mode kick
* into a differential one: the trip point sat 2.4 mV low at ss, 1.62 V.
xs3pn op s3  rp vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3pp op s3b rp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3nn on s3  rn vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3np on s3b rn vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwop op vss 3f  $ wire load estimate
cwon on vss 3f  $ wire load estimate
cwip ip vss 1f  $ wire load estimate
cwin in vss 1f  $ wire load estimate

* PHASES
* A chain of delays behind rst: a1 to a3 a few ns apart, a4 about 40 ns after a3.
* s1 = a1, s2 = a2, s3 = nor(rst, a3), rrep = or(rst, a4). When rst falls, s1 falls,
* then s2, then s3 rises, then rrep falls; when rst rises, s3 and rrep follow at once
* and s2 comes back two delays later, so the tap and the replica are never joined.
* When s3 rises, the series capacitors bring the taps' difference onto rp and rn, and
* that charge must drain through the replica's reset switch before rrep opens it. With
* a4 a few ns after a3 it left about 3 mV across Crep at tt (1.7 mV before the
* preamplifier), which the ramp then carried at every code.
xbi1 rstb0 rst   vdda vss cmp_inv
xbi2 a0    rstb0 vdda vss cmp_inv
xd1 a0 a1 vdda vss cmp_delay
xd2 a1 a2 vdda vss cmp_delay
xd3 a2 a3 vdda vss cmp_delay
xd4 a3 a3d vdda vss cmp_delay_long
xd5 a3d a4 vdda vss cmp_delay_long
* s1, s2 and their complements
xg1a s1b a1  vdda vss cmp_inv
xg1b s1  s1b vdda vss cmp_inv
xg2a s2b a2  vdda vss cmp_inv
xg2b s2  s2b vdda vss cmp_inv
* s3 = nor(a0, a3)
xg3 s3 a0 a3 vdda vss cmp_nor2
xg3b s3b s3 vdda vss cmp_inv
* rrep = or(a0, a4)
xg4 rrepb a0 a4 vdda vss cmp_nor2
xg4b rrep rrepb vdda vss cmp_inv

* PREAMPLIFIER
* The ip side's drain is pr, so pl rises with v(ip, in) and drives the left side.
* Cross-coupled loads give a gain of about 11.
xpt  pt  vbn pt1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; eight 250 nA units as one stack, for a short lag behind the ramp
xpt1 pt1 vdda pt2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt2 pt2 vdda pt3 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt3 pt3 vdda pt4 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpen pt4 en   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa1 pr ip pt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; lvt keeps the tail in saturation at ss
xpa2 pl in pt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd1 pl pl vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; low current density, for headroom at ss
xpd2 pr pr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpc1 pl pr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.8 l=3 ad=0.522 as=0.522 pd=4.18 ps=4.18
xpc2 pr pl vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.8 l=3 ad=0.522 as=0.522 pd=4.18 ps=4.18
cwpt pt vss 2f  $ wire load estimate
cwpl pl vss 3f  $ wire load estimate
cwpr pr vss 3f  $ wire load estimate

* NEUTRALIZATION
* Each dummy's two overlaps cancel the opposite input device's gate-drain capacitance.
* Without them the Miller capacitance added about 10 fF across the replica node as the
* preamplifier left saturation near the trip point, so Crep's fixed part followed the
* preamplifier's gain.
xpn1 pl ip pl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn2 pr in pr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL
* A weak tail keeps the pair in saturation while xl and xr fall. With a strong tail
* the pair entered triode before the decision and the latch regenerated the wrong way.
* The 0.42/8 tail and the 50 fF on xl, xr, outl and outr stretch the decision over
* tens of ns, so a 2 ns time step resolves it: with a 0.42/1 tail and 3 fF the
* decision at a few mV followed the time step.
xmt tail strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT PAIR
* The left side carries pl, so it wins when v(rp,rn) exceeds v(thp,thn).
xm1 xl pl tail vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 xr pr tail vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* REGENERATION
xm5 outl outr xl   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 outr outl xr   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 outl outr vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 outr outl vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE
xm9  outl strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm10 outr strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm11 xl   strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm12 xr   strobe vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
cwl outl vss 3f  $ wire load estimate
cwr outr vss 3f  $ wire load estimate
xcxl xl   vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcxr xr   vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcol outl vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcor outr vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* OUTPUT BUFFERS
* Two equal inverters on each side, so outl and outr carry the same load whatever the
* latch holds; the latch's own gates loaded them unequally by its state, which offset
* the decision.
xbl1 outlb outl  vdda vss cmp_inv
xbl2 sl    outlb vdda vss cmp_inv
xbr1 outrb outr  vdda vss cmp_inv
xbr2 sr    outrb vdda vss cmp_inv

* SR LATCH
* cmp is asserted when the left side wins, so a ramp above the threshold gives 1.
* rst clears it while the replica is in reset, so it never starts metastable.
xnr q  rst  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1a q  sl   vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn1b q  qb   vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn1c q  sl   n1   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn1d n1 qb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn2a qb sr   vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn2b qb q    vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn2c qb sr   n2   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn2d n2 q    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* OUTPUT INVERTER PAIR
xi1p cmpb q    vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xi1n cmpb q    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xi2p cmp  cmpb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n cmp  cmpb vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends comparator

* PHASE GATES
* Half-micron channels, because at ff and 70 C each minimum-length gate leaked about
* 20 nA in power-down, 0.2 uA for the comparator alone.
.subckt cmp_inv y a vdda vss
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cmp_inv
.subckt cmp_nor2 y a b vdda vss
xpa m a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b m    vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cmp_nor2
* A few ns: a long-channel inverter into a gate load, then a plain inverter to square it.
.subckt cmp_delay a y vdda vss
xp1 m a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 m a vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc m vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi y m vdda vss cmp_inv_inv
.ends cmp_delay
* About 20 ns at tt, the same with a longer channel and a larger load
.subckt cmp_delay_long a y vdda vss
xp1 m a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 m a vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc m vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi y m vdda vss cmp_inv_inv
.ends cmp_delay_long
.subckt cmp_inv_inv y a vdda vss
xi1 b a vdda vss cmp_inv
xi2 yb b vdda vss cmp_inv
xi3 y yb vdda vss cmp_inv
.ends cmp_inv_inv
