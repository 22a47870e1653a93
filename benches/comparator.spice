* The real bias generator (code 28, loop closed), the real replica integrating Vref on
* the array's Crep with its real reset timing, and the comparator behind the kit's
* buffers as in the channel. A differential current into rp and rn, ideal and zero
* during the reset, moves the ramp at the strobe about Vth, so the trip point is found
* from the ramp that the replica itself carries, at the replica's own common mode.
* Each trial: reset 2.1 us, integrate 8 us with the chop at 6.1 us, strobe at 10.1 us,
* decision read from the latch at 10.6 us, half a clock period later (the SAR reads it
* at 11 us). In the 80 kHz range the reset ends at 4.1 us, the chop at 5.1 us and the
* strobe at 6.1 us. At ff the time step collapsed about 580 ns after the strobe, long after
* the decision, so the trial stops before that.
*
* Two time-step limits, a factor of ten apart: 20 ns, then 2 ns (the trim search's).
* On the comparator before its preamplifier, a 2 ns pass against a 0.2 ns limit inside
* the sampling and decision windows moved the trip by 0.09 mV at tt but took 11 minutes.
* That comparison was not repeated on the present comparator.
*
* A second replica and comparator, with no array, its inputs both on vcm and its reset
* released, give the fixed part of the replica node by .ac.
*
* A last trial with the chop held low, at this code and with no shift, gives the ramp
* unchopped beside the chopped ramp of the first trial, both at 20 ns.

* SUPPLIES
vdda vdda vss {vdd}
vddd vddd vss {vddd}
vgnd vss 0 0
ven en vss {vddd}
vrg rgs vss {vddd*fast}
rrg rgs fast 1k

* TRIAL TIMING
* In the 80 kHz range the reset is 4 us and each half of the integration 1 us.
.param trial_release={2.1u + 2u*fast}
.param trial_chop={6.1u - 1u*fast}
.param trial_strobe={10.1u - 4u*fast}
.csparam trial_end={10.6u - 4u*fast}
.csparam strobe_at={10.1u - 4u*fast}
.csparam reset_end={2.09u + 2u*fast}
.csparam integration={8u - 6u*fast}

* LOGIC INPUTS THROUGH THE CHANNEL'S BUFFERS
vrs rss vss pwl(0 {vddd} {trial_release} {vddd} {trial_release + 2n} 0)
vst sts vss pwl(0 0 {trial_strobe} 0 {trial_strobe + 2n} {vddd})
vch chs vss pwl(0 0 {trial_chop} 0 {trial_chop + 2n} {vddd})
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
xrep refp refn rp rn rp rn rrep ch vtune vbn vcm en fast vdda vss replica
xcmp rp rn thp thn st rs rrep cmp vbn en vdda vss comparator
xcap vss vss vss vss vss vss rp rn vss cap_array

* RAMP SHIFT
* Equal and opposite, altered between trials; during the reset it flows through the
* reset switch, and the trip point is taken from the measured ramp, not from it.
iinjp vss rp dc 0
iinjn rn vss dc 0

* FIXED PART OF THE REPLICA NODE
* A second replica and comparator with no array, as during the integration: reset open,
* chop low, series caps on rp2 and rn2, strobe low, inputs both on vcm. It is disabled
* after the .ac, so it costs the transients little; its vcm and taps are sources at the
* string's levels, so disabling it loads no node of the first. Its supply stays up,
* because the range switches on its degeneration gates are PMOS on the shared vtune,
* whose wells on a cut supply clamp vtune a diode drop above ground.
vdda2 vdda2 vss {vdd}
ven2 en2 vss {vddd}
vcm2 vcm2 vss 1.05
vthp2 thp2 vss 1.15
vthn2 thn2 vss 0.95
xrep2 vcm2 vcm2 rp2 rn2 rp2 rn2 lo lo vtune vbn vcm2 en2 fast vdda2 vss replica
xcmp2 rp2 rn2 thp2 thn2 lo lo rrep2 cmp2 vbn en2 vdda2 vss comparator
iacp vss rp2 dc 0 ac 1
iacn rn2 vss dc 0 ac 1

.control
* REPLICA NODE BY .AC: differential C = Im(I/V)/w for a unit current in at rp2, out at rn2
ac lin 11 100k 1.1M
let yd = 1 / (v(rp2) - v(rn2))
let cd = imag(yd) / (2*pi*frequency)
let cfix_100k = cd[0]*1e15
let cfix_1m = cd[9]*1e15
echo "replica_node_ff = $&cfix_100k"
echo "replica_node_1mhz_ff = $&cfix_1m"
destroy all
alter ven2 dc = 0
alter vcm2 dc = 0
alter vthp2 dc = 0
alter vthn2 dc = 0
save v(rp) v(rn) v(thp) v(thn) v(cmp) v(vddd) v(vcm) v(xcmp.ip) v(xcmp.in)

* TRIALS
* Two passes, at time-step limits of 20 ns and 2 ns (the trim search's). The first
* trial of the first pass, with no shift, gives the ramp at this code and the
* preamplifier's input. The next aims that input at the value it held at the end of
* the reset, where the stored offset puts the trip point, and so does the third if the
* input is still 2 mV away. From then on each trial steps beyond the latest one's side
* of the gap between the highest low and the lowest high decision, by 0.2 mV and
* doubling, and halves the gap once the step would cross its middle, until the gap is
* 0.25 mV at most. Each step is aimed by the latest secant of two trials more than
* 2 mV apart, because at 2 ns the ramp scatters by a few tenths of a mV. The trip point
* is the middle of that gap. The second pass starts on the first pass's two ends. A
* pass with no crossing in 12 trials ends the search, and its huge error fails the row.
* The first pass covers trip points within 25% of Vth. If its aimed trials have not
* crossed and the comparator input is still 2 mV from its aim, the next trial goes to
* 0.7 or 1.3 Vth, and a first pass with no crossing beyond 0.75 or 1.25 Vth ends the
* search: its trip point is more than 25% from Vth.
let tmaxes = vector(2)
let tmaxes[0] = 20e-9
let tmaxes[1] = 2e-9
let pass = 0
let ntrials = 0
let tripc = 0
let lo0 = 0
let hi0 = 0
let ilo = 0
let ihi = 0
let ilo0 = 0
let ihi0 = 0
let nocross = 0
let slope = integration/0.9e-12
while pass lt 2
  let tm = tmaxes[pass]
  set tmval = "$&tm"
  let haslo = 0
  let hashi = 0
  let lastlo = -1
  let firsthi = 1
  let stage = 0
  let count = 0
  let ib = 0
  let rb = 0
  let step = 0.2e-3
  let ishift = 0
  if pass eq 1
    let ishift = ilo0
  end
  while stage lt 2
    alter iinjp dc = $&ishift
    alter iinjn dc = $&ishift
    tran 20n $&trial_end 0 $tmval
    let rampv = v(rp) - v(rn)
    let vthv = v(thp) - v(thn)
    let cmv = (v(rp) + v(rn) - v(thp) - v(thn))/2
    let dinv = v(xcmp.ip) - v(xcmp.in)
    meas tran ramp find rampv at=$&strobe_at
    meas tran vthm find vthv at=$&reset_end
    meas tran cmoff find cmv at=$&strobe_at
    meas tran din find dinv at=$&strobe_at
    meas tran dres find dinv at=$&reset_end
    let last = length(time) - 1
    let dec = v(cmp)[last] gt 0.5*v(vddd)[last]
    set rampval = "$&ramp"
    set vthval = "$&vthm"
    set decval = "$&dec"
    set cmval = "$&cmoff"
    set dinval = "$&din"
    set dresval = "$&dres"
    setplot const
    let rampm = $rampval
    let vthc = $vthval
    let decm = $decval
    let cmoffm = $cmval
    let dinm = $dinval
    let dresm = $dresval
    let ntrials = ntrials + 1
    let count = count + 1
    if ntrials eq 1
      let rampchop = rampm
    end
    let rampmv = rampm*1e3
    let dinmv = dinm*1e3
    echo "trial tmax $tmval shift $&ishift A ramp $&rampmv mV comparator input $&dinmv mV decision $&decm"
    if count gt 1
      if abs(rampm - rb) gt 2e-3
        let slope = (rampm - rb) / (ishift - ib)
      end
    end
    let ib = ishift
    let rb = rampm
    if decm eq 1
      if rampm lt firsthi
        let firsthi = rampm
        let ihi = ishift
      end
      let hashi = 1
    else
      if rampm gt lastlo
        let lastlo = rampm
        let ilo = ishift
      end
      let haslo = 1
    end
    if haslo eq 1
      if hashi eq 1
        let stage = 1
      end
    end
    let target = rampm
    if decm eq 1
      let target = firsthi - step
    else
      let target = lastlo + step
    end
    if stage eq 1
      if firsthi - lastlo le 0.25e-3
        let stage = 2
      else
        if 2*step gt firsthi - lastlo
          let target = (lastlo + firsthi) / 2
        end
      end
    end
    if count gt 1
      let step = 2*step
    end
    if stage eq 0
      if count lt 3
        if abs(dinm - dresm) gt 2e-3
          let target = rampm - (dinm - dresm)/0.95
        end
      end
      if count eq 1
        if pass eq 0
          let target = rampm - (dinm - dresm)/0.95
        else
          let target = hi0
        end
      end
    end
    if stage eq 0
      if pass eq 0
        if count ge 3
          if decm eq 1
            if abs(dinm - dresm) gt 2e-3
              let target = 0.7*vthc
            end
            if rampm lt 0.75*vthc
              echo "no crossing found: decision high at a ramp of $&rampmv mV, 25% under Vth"
              let stage = 2
              let nocross = 1
            end
          else
            if abs(dinm - dresm) gt 2e-3
              let target = 1.3*vthc
            end
            if rampm gt 1.25*vthc
              echo "no crossing found: decision low at a ramp of $&rampmv mV, 25% over Vth"
              let stage = 2
              let nocross = 1
            end
          end
        end
      end
    end
    if count gt 12
      echo "no crossing found in 12 trials"
      let stage = 2
      let nocross = 1
    end
    let ishift = ib + (target - rb) / slope
    if pass eq 1
      if count eq 1
        let ishift = ihi0
      end
    end
    destroy all
  end
  let trip = (lastlo + firsthi) / 2
  let err = 100 * (trip - vthc) / vthc
  let errabs = abs(err)
  let tripmv = trip*1e3
  let vthmv = vthc*1e3
  let stepmv = (firsthi - lastlo)*1e3
  let cmoffmv = cmoffm*1e3
  echo "tmax $tmval: trip $&tripmv mV between ramps $&stepmv mV apart, vth $&vthmv mV"
  echo "trip_error_pct = $&errabs"
  if pass eq 0
    echo "trip_error_coarse_signed_pct = $&err"
    echo "trip_coarse_mv = $&tripmv"
    let tripc = trip
    let lo0 = lastlo
    let hi0 = firsthi
    let ilo0 = ilo
    let ihi0 = ihi
  else
    echo "trip_error_signed_pct = $&err"
    echo "trip_mv = $&tripmv"
    echo "vth_mv = $&vthmv"
    echo "replica_cm_offset_mv = $&cmoffmv"
    let shift = (trip - tripc)*1e3
    echo "trip_step_shift_mv = $&shift"
  end
  let pass = pass + 1
  if nocross eq 1
    let pass = 2
  end
end

* UNCHOPPED RAMP
alter iinjp dc = 0
alter iinjn dc = 0
alter @vch[pwl] = [ 0 0 $&trial_end 0 ]
tran 20n $&trial_end 0 20n
let rampv = v(rp) - v(rn)
meas tran rampu find rampv at=$&strobe_at
set rampuval = "$&rampu"
setplot const
let rampun = $rampuval
destroy all
let chop_err = 100 * (rampchop - rampun) / rampun
let rampcmv = rampchop*1e3
let rampumv = rampun*1e3
echo "ramp_chopped_mv = $&rampcmv"
echo "ramp_unchopped_mv = $&rampumv"
echo "chop_error_pct = $&chop_err"
let ntrials = ntrials + 1
echo "trials = $&ntrials"
.endc
.end
