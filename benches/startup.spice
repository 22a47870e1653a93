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
vrg  rgs  vss {vddd*fast}
rrg  rgs range 1k
rret rets retain 1k
cwclk clk vss 10f  $ wire load estimate
cwen  en  vss 10f  $ wire load estimate

* PHOTODIODE
* Full scale through the calibration, then half scale, a step of a tenth of full
* scale at 340 us, and a tenth of full scale from 470 us (110, 140 and 170 us in the
* 80 kHz range, whose filter settles four times as fast). The small step gives the
* cutoff with the SAR's code, because a large one compresses Gd, and any new analysis
* after the transient would restart the logic in Icarus. The full-scale and tenth
* levels give the transimpedance.
.param full_end={220u - 110u*fast}
.param step_at={340u - 200u*fast}
.param tenth_at={470u - 300u*fast}
.csparam run_end={600u - 400u*fast}
vlevel level vss pwl(0 50 {full_end} 50 {full_end + 0.1u} 25 {step_at} 25 {step_at + 0.1u} 20
+ {tenth_at} 20 {tenth_at + 0.1u} 5)
xpd ipd pdk level photodiode

* CHANNEL UNDER TEST
xdut vdda vddd vss ipd outp outn en range code0 code1 code2 code3 code4 code5
+ half rst_int strobe chop cmp fultune
cloadp outp vss 0.5p
cloadn outn vss 0.5p
cwdone done vss 20f  $ load on the done line

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(done) v(vddd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half) v(ipd)
* The clock edges set most of the steps. A 200 ns limit between them moved no figure
* by more than 0.02 us or 0.003 points of cutoff error at tt, ss and ff against 50 ns.
tran 50n $&run_end 0 200n
let last = length(time) - 1
let threshold = v(vddd)[last] / 2
let found = 32*(v(code5)[last] gt threshold) + 16*(v(code4)[last] gt threshold)
+ + 8*(v(code3)[last] gt threshold) + 4*(v(code2)[last] gt threshold)
+ + 2*(v(code1)[last] gt threshold) + (v(code0)[last] gt threshold)
let halfon = v(half)[last] gt threshold
let vod = v(outp) - v(outn)
wrdata startup.dat vod v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
echo "code = $&found"
echo "half_on = $&halfon"
meas tran ipdmax max v(ipd) from=0 to=$&run_end
echo "ipd_max_v = $&ipdmax"
let margin = found
if 63 - found lt margin
  let margin = 63 - found
end
echo "code_margin = $&margin"
.endc
.end
