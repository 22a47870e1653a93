fultune startup: enable to calibrated and settled, then transimpedance and cutoff
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/fultune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/replica.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/sar_logic.spice

* SUPPLIES
vdda vdda vss {vdd}
vddd vddd vss {vddd}
vgnd vss 0 0
vpd pdk vss 1.8

* BENCH LOGIC INPUTS
* 1 kOhm source impedance and 2 ns edges; en rises at 2 us, the start of the count.
vclk clks vss pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
vrst rsts vss pwl(0 0 1.2u 0 1.202u {vddd})
ven  ens  vss pwl(0 0 2u 0 2.002u {vddd})
vret rets vss 0
rclk clks clk 1k
rrst rsts rst_n 1k
ren  ens en 1k
rret rets retain 1k
cwclk clk vss 10f  $ wire load estimate
cwen  en  vss 10f  $ wire load estimate

* PHOTODIODE
* Full scale through the calibration, a tenth of full scale from 250 us.
vlevel level vss pwl(0 50 250u 50 250.1u 5)
xpd ipd pdk level photodiode

* CHANNEL UNDER TEST
xdut vdda vddd vss ipd outp outn en code0 code1 code2 code3 code4 code5
+ half rst_int strobe cmp fultune
cloadp outp vss 0.5p
cloadn outn vss 0.5p
cwdone done vss 20f  $ load on the done line

* CUTOFF CHECK COPY
* A second channel, powered down during the transient, takes the code that the
* SAR found and runs the ac analysis, because a new operating point would restart
* the logic.
.param k0=0 k1=0 k2=0 k3=0 k4=0 k5=0 kon=0
vk0 k0s vss {vddd*k0}
vk1 k1s vss {vddd*k1}
vk2 k2s vss {vddd*k2}
vk3 k3s vss {vddd*k3}
vk4 k4s vss {vddd*k4}
vk5 k5s vss {vddd*k5}
vkh khs vss {vddd*kon}
vken kens vss {vddd*kon}
vkr krs vss {vddd}
rk0 k0s kc0 1k
rk1 k1s kc1 1k
rk2 k2s kc2 1k
rk3 k3s kc3 1k
rk4 k4s kc4 1k
rk5 k5s kc5 1k
rkh khs khalf 1k
rken kens ken 1k
rkr krs krst 1k
vklevel klevel vss dc 25 ac 1
xkpd kipd pdk klevel photodiode
xcheck vdda vddd vss kipd koutp koutn ken kc0 kc1 kc2 kc3 kc4 kc5
+ khalf krst vss kcmp fultune
ckloadp koutp vss 0.5p
ckloadn koutn vss 0.5p

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(done) v(vddd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half) v(ipd)
tran 50n 400u
let last = length(time) - 1
let threshold = v(vddd)[last] / 2
let found = 32*(v(code5)[last] gt threshold) + 16*(v(code4)[last] gt threshold)
+ + 8*(v(code3)[last] gt threshold) + 4*(v(code2)[last] gt threshold)
+ + 2*(v(code1)[last] gt threshold) + (v(code0)[last] gt threshold)
let halfon = v(half)[last] gt threshold
let vod = v(outp) - v(outn)
wrdata startup.dat vod v(done)
echo "code = $&found"
echo "half_on = $&halfon"
set foundvalue = "$&found"
setplot const
let rest = $foundvalue
let kbit0 = rest - 2*floor(rest/2)
let rest = floor(rest/2)
let kbit1 = rest - 2*floor(rest/2)
let rest = floor(rest/2)
let kbit2 = rest - 2*floor(rest/2)
let rest = floor(rest/2)
let kbit3 = rest - 2*floor(rest/2)
let rest = floor(rest/2)
let kbit4 = rest - 2*floor(rest/2)
let rest = floor(rest/2)
let kbit5 = rest - 2*floor(rest/2)
alterparam k0 = $&kbit0
alterparam k1 = $&kbit1
alterparam k2 = $&kbit2
alterparam k3 = $&kbit3
alterparam k4 = $&kbit4
alterparam k5 = $&kbit5
alterparam kon = 1
reset
ac dec 40 100 200k
let kvod = db(v(koutp) - v(koutn))
wrdata startup_ac.dat kvod
.endc
.end
