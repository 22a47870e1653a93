fultune replica offset: ramp at the strobe with both replica inputs on one tap, chopped and unchopped
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/replica.spice

* Both inputs of the replica sit on vcm, the string's centre tap, so Vref = 0 and the
* ramp at the strobe is the replica's own offset. The bias generator (code 28), the
* array's Crep, the comparator and the buffered reset, chop and strobe are those of the
* channel, so the reset is released by the comparator's own phases. The first run
* chops at 6.1 us as the SAR does; the second holds the chop low. Both at 20 ns, the
* trim search's time step.

* RANGE
* fast = 1 selects the 80 kHz range
.param fast=0

* SUPPLIES
vdda vdda vss {vdd}
vddd vddd vss {vddd}
vgnd vss 0 0
ven en vss {vddd}
vrg rgs vss {vddd*fast}
rrg rgs fast 1k

* LOGIC INPUTS THROUGH THE CHANNEL'S BUFFERS
vrs rss vss pwl(0 {vddd} 2.1u {vddd} 2.102u 0)
vst sts vss pwl(0 0 10.1u 0 10.102u {vddd})
vch chs vss pwl(0 0 6.1u 0 6.102u {vddd})
rrs rss rsi 1k
rst sts sti 1k
rch chs chi 1k
xbr rsi vss vss vddd vddd rs sky130_fd_sc_hd__buf_2
xbs sti vss vss vddd vddd st sky130_fd_sc_hd__buf_2
xbk chi vss vss vddd vddd ch sky130_fd_sc_hd__buf_2
cwr rs vss 10f  $ wire load estimate, as in the channel
cws st vss 10f  $ wire load estimate, as in the channel
cwk ch vss 10f  $ wire load estimate, as in the channel
vhi hi vss {vddd}
vlo lo vss 0

* BLOCKS
xbias lo lo hi hi hi lo lo en fast vtune vtune vbn vbp vbc vcm refp refn thp thn vdda vss biasgen
xrep vcm vcm rp rn rp rn rrep ch vtune vbn vcm en fast vdda vss replica
xcmp rp rn thp thn st rs rrep cmp vbn en vdda vss comparator
xcap vss vss vss vss vss vss rp rn vss cap_array

.control
save v(rp) v(rn)

* CHOPPED
tran 20n 10.2u 0 20n
let rampv = v(rp) - v(rn)
meas tran rampc find rampv at=10.1u
set rampcval = "$&rampc"
setplot const
let rampch = $rampcval
destroy all

* UNCHOPPED
alter @vch[pwl] = [ 0 0 10.2u 0 ]
tran 20n 10.2u 0 20n
let rampv = v(rp) - v(rn)
meas tran rampu find rampv at=10.1u
set rampuval = "$&rampu"
setplot const
let rampun = $rampuval
destroy all

let rampchmv = rampch*1e3
let rampunmv = rampun*1e3
echo "ramp_chopped_mv = $&rampchmv"
echo "ramp_unchopped_mv = $&rampunmv"
.endc
.end
