* SUPPLIES
vdda vdda vss {vdd}
vddd vddd vss {vddd}
vgnd vss 0 0
vpd pdk vss 1.8
ven ens vss {vddd}
ren ens en 1k
vrg rgs vss {vddd*fast}
rrg rgs range 1k

* PHOTODIODE AT HALF SCALE
.param lev=25
vlevel level vss dc {lev} ac 1
xpd ipd pdk level photodiode

* CHANNEL AND ITS LOAD
xdut vdda vddd vss ipd outp outn en range code0 code1 code2 code3 code4 code5
+ half rst_int strobe chop cmp fultune
cloadp outp vss 0.5p
cloadn outn vss 0.5p

.include $ROOT/benches/trim.spice
* 100 kHz, or past 400 kHz in the 80 kHz range, whose decade grid has no point at 400 kHz
.csparam noise_end={100k + 350k*fast}

.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vlevel dec 20 100 $&noise_end
setplot noise1
wrdata noise_half.dat onoise_spectrum
alterparam lev=50
reset
noise v(outp,outn) vlevel dec 20 100 $&noise_end 1
setplot noise3
wrdata noise_full.dat onoise_spectrum

* SHARES AT FULL SCALE
* The summary plot holds each device's integrated output noise.
setplot noise4
print all > noise_devices.txt
.endc
.end
