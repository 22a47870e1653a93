fultune comparator: trip point against Vth at two time-step limits, and the replica node's fixed capacitance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/replica.spice

* The real bias generator (code 28, loop closed), the real replica integrating Vref on
* the array's Crep with its real reset timing, and the comparator behind the kit's
* buffers as in the channel. A differential current into rp and rn, ideal and zero
* during the reset, moves the ramp at the strobe about Vth, so the trip point is found
* from the ramp that the replica itself carries, at the replica's own common mode.
* Each trial: reset 2.1 us, integrate 8 us, strobe at 10.1 us, decision read from the
* latch at 10.6 us, half a clock period later (the SAR reads it at 11 us). At ff the
* time step collapsed about 580 ns after the strobe, long after the decision, so the
* trial stops before that.
*
* Two time-step limits, a factor of ten apart: 20 ns, then 2 ns (the trim search's).
* A 2 ns pass against a 0.2 ns limit inside the sampling and decision windows
* (breakpoints every 0.2 ns) moved the trip by 0.09 mV at tt, but took 11 minutes;
* a global 0.2 ns limit would take about six minutes a trial.
*
* A second replica and comparator, with no array, its inputs both on vcm and its reset
* released, give the fixed part of the replica node by .ac.

* SUPPLIES
vdda vdda vss {vdd}
vddd vddd vss {vddd}
vgnd vss 0 0
ven en vss {vddd}

* LOGIC INPUTS THROUGH THE CHANNEL'S BUFFERS
vrs rss vss pwl(0 {vddd} 2.1u {vddd} 2.102u 0)
vst sts vss pwl(0 0 10.1u 0 10.102u {vddd})
rrs rss rsi 1k
rst sts sti 1k
xbr rsi vss vss vddd vddd rs sky130_fd_sc_hd__buf_2
xbs sti vss vss vddd vddd st sky130_fd_sc_hd__buf_2
cwr rs vss 10f  $ wire load estimate, as in the channel
cws st vss 10f  $ wire load estimate, as in the channel
vhi hi vss {vddd}
vlo lo vss 0

* BLOCKS
xbias lo lo hi hi hi lo lo en vtune vtune vbn vbp vbc vcm refp refn thp thn vdda vss biasgen
xrep refp refn rp rn rrep vtune vbn vcm en vdda vss replica
xcmp rp rn thp thn vcm st rs rrep cmp vdda vss comparator
xcap vss vss vss vss vss vss rp rn vss cap_array

* RAMP SHIFT
* Equal and opposite, altered between trials; during the reset it flows through the
* reset switch, and the trip point is taken from the measured ramp, not from it.
iinjp vss rp dc 0
iinjn rn vss dc 0

* FIXED PART OF THE REPLICA NODE
* A second replica and comparator with no array, as during the integration: reset open,
* series caps on rp2 and rn2, strobe low, inputs both on vcm. Its supply is cut after
* the .ac, so it costs the transients nothing; its vcm and taps are sources at the
* string's levels, so cutting its supply loads no node of the first.
vdda2 vdda2 vss {vdd}
ven2 en2 vss {vddd}
vcm2 vcm2 vss 1.05
vthp2 thp2 vss 1.15
vthn2 thn2 vss 0.95
xrep2 vcm2 vcm2 rp2 rn2 lo vtune vbn vcm2 en2 vdda2 vss replica
xcmp2 rp2 rn2 thp2 thn2 vcm2 lo lo rrep2 cmp2 vdda2 vss comparator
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
alter vdda2 dc = 0
alter ven2 dc = 0
alter vcm2 dc = 0
alter vthp2 dc = 0
alter vthn2 dc = 0
save v(rp) v(rn) v(thp) v(thn) v(cmp) v(vddd) v(vcm) v(xcmp.ip) v(xcmp.in)

* TRIALS
* Two passes, at time-step limits of 20 ns and 2 ns (the trim search's). The first
* trial of the first pass, with no shift, gives the ramp at this code and the
* comparator's input; the next aims at zero input, and so does any trial whose input
* exceeds 2 mV. Otherwise steps of 0.2 mV (1 mV after five trials) beyond the
* outermost trial until the decision flips. While the gap between the highest low
* and the lowest high decision exceeds 1 mV, the next trial halves it (or aims at
* zero input if the last input exceeded 2 mV); then steps of 0.2 mV up from the
* highest low decision until the gap is 0.2 mV. Each step is aimed by the secant of
* the two latest trials. The trip point is the middle of that gap. The second pass starts on the first pass's two ends.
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
  let slope = 8e-6/0.9e-12
  let ishift = 0
  if pass eq 1
    let ishift = ilo0
  end
  while stage lt 2
    alter iinjp dc = $&ishift
    alter iinjn dc = $&ishift
    tran 20n 10.6u 0 $tmval
    let rampv = v(rp) - v(rn)
    let vthv = v(thp) - v(thn)
    let cmv = (v(rp) + v(rn) - v(thp) - v(thn))/2
    let dinv = v(xcmp.ip) - v(xcmp.in)
    meas tran ramp find rampv at=10.1u
    meas tran vthm find vthv at=2.09u
    meas tran cmoff find cmv at=10.1u
    meas tran din find dinv at=10.1u
    let last = length(time) - 1
    let dec = v(cmp)[last] gt 0.5*v(vddd)[last]
    set rampval = "$&ramp"
    set vthval = "$&vthm"
    set decval = "$&dec"
    set cmval = "$&cmoff"
    set dinval = "$&din"
    setplot const
    let rampm = $rampval
    let vthc = $vthval
    let decm = $decval
    let cmoffm = $cmval
    let dinm = $dinval
    let ntrials = ntrials + 1
    let count = count + 1
    let rampmv = rampm*1e3
    let dinmv = dinm*1e3
    echo "trial tmax $tmval shift $&ishift A ramp $&rampmv mV comparator input $&dinmv mV decision $&decm"
    if count gt 1
      if abs(ishift - ib) gt 1e-13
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
    if stage eq 0
      let step = 0.2e-3
      if count gt 5
        let step = 1e-3
      end
      if decm eq 1
        let target = firsthi - step
      else
        let target = lastlo + step
      end
      if abs(dinm) gt 2e-3
        let target = rampm - dinm/0.95
      end
      if count eq 1
        if pass eq 0
          let target = rampm - dinm/0.95
        else
          let target = hi0
        end
      end
    end
    if stage eq 1
      if firsthi - lastlo le 0.25e-3
        let stage = 2
      else
        let target = lastlo + 0.2e-3
        if firsthi - lastlo gt 1e-3
          let target = (lastlo + firsthi) / 2
          if abs(dinm) gt 2e-3
            let aim = rampm - dinm/0.95
            if aim gt lastlo
              if aim lt firsthi
                let target = aim
              end
            end
          end
        end
      end
    end
    if count gt 20
      echo "no crossing found in 20 trials"
      let stage = 2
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
end
echo "trials = $&ntrials"
.endc
.end
