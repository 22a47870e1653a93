* Logic inputs held as after a calibration: code 28 with the half step, replica in reset
.param s0=0 s1=0 s2=1 s3=1 s4=1 s5=0 shf=1
vc0 c0s vss {vddd*s0}
vc1 c1s vss {vddd*s1}
vc2 c2s vss {vddd*s2}
vc3 c3s vss {vddd*s3}
vc4 c4s vss {vddd*s4}
vc5 c5s vss {vddd*s5}
vhf hfs vss {vddd*shf}
vrs rss vss {vddd}
vst sts vss 0
vch chs vss 0
rc0 c0s code0 1k
rc1 c1s code1 1k
rc2 c2s code2 1k
rc3 c3s code3 1k
rc4 c4s code4 1k
rc5 c5s code5 1k
rhf hfs half 1k
rrs rss rst_int 1k
rst sts strobe 1k
rch chs chop 1k
