* cmp_timing: comparator decision time, CMP hold and hold tracking, with the phases block

.param s1=0 s2=0 s3=0 s4=0 s5=0 s6=0
.param vb={0.3*vdd}

* supplies and bias, ramped
Vdda vdda 0 pwl(0 0 100n {vdd})
Vddd vddd 0 pwl(0 0 100n {vdd})
Vdd vdd 0 pwl(0 0 100n {vdd})
Ibcmp ibcmp 0 pwl(0 0 100n 5u)

* 1 MHz clock through 50 Ohm, first rise at 300 ns, into a pad and wire load
Vclk clks 0 pulse(0 {vdd} 300n 2n 2n 498n 1u)
Rclk clks clk 50
Cclk clk 0 0.5p

* input steps s1 to s6, 100 ns after each clock rise, back 30 ns after each fall
Vin ins 0 pwl(0 {vb}
+ 400n {vb} 402n {vb+s1} 830n {vb+s1} 832n {vb}
+ 1400n {vb} 1402n {vb+s2} 1830n {vb+s2} 1832n {vb}
+ 2400n {vb} 2402n {vb+s3} 2830n {vb+s3} 2832n {vb}
+ 3400n {vb} 3402n {vb+s4} 3830n {vb+s4} 3832n {vb}
+ 4400n {vb} 4402n {vb+s5} 4830n {vb+s5} 4832n {vb}
+ 5400n {vb} 5402n {vb+s6} 5830n {vb+s6} 5832n {vb})
* source impedance like the charge amplifier's output
Rin ins inp 3k
Cin inp 0 300f

xphases vddd 0 clk phr phrb phx stb sck phs phsb itim phases
* the reference timer's 2 uA, which the charge amplifier sinks in the channel
itim itim 0 pwl(0 0 100n 2u)
xdut vdda 0 ibcmp inp phr phrb stb cmp comparator
* logic input that reads CMP
xload cmpb cmp vddd 0 sg13g2_inv_1

* preamp output difference
Bpre pre 0 v=v(xdut.pa)-v(xdut.pb)

.control
set num_threads=1
setplot const
let ok = 1
let vsup = 0
let cpos = 0
let cneg = 0
let cmid = 0

* polarity: +20 mV must give CMP = 0 and -20 mV CMP = 1
alterparam s1 = 20m
reset
tran 5n 805n
let const.vsup = v(vdd)[length(v(vdd))-1]
let const.cpos = v(cmp)[length(v(cmp))-1]
setplot const
destroy all
alterparam s1 = -20m
reset
tran 5n 805n
let const.cneg = v(cmp)[length(v(cmp))-1]
setplot const
destroy all
if cpos > 0.5*vsup
  let ok = 0
end
if cneg < 0.5*vsup
  let ok = 0
end

* trip point by bisection inside the +-20 mV bracket, 10 trials (39 uV)
let lo = -20m
let hi = 20m
let trial = 0
if ok = 1
  while trial < 10
    let mid = 0.5*(lo + hi)
    alterparam s1 = $&mid
    reset
    tran 5n 805n
    let const.cmid = v(cmp)[length(v(cmp))-1]
    setplot const
    destroy all
    if cmid > 0.5*vsup
      let lo = mid
    else
      let hi = mid
    end
    let trial = trial + 1
  end
  let trip = 0.5*(lo + hi)
else
  let trip = 0
  echo "polarity is wrong: +20 mV and -20 mV do not give CMP = 0 and CMP = 1"
end

* six cycles: -20 mV, +0.1 mV, -2 mV, +2 mV around the trip point,
* then INP clipped at 0.1 V and at VDD - 0.3 V
let d1 = trip - 20m
let d2 = trip + 0.1m
let d3 = trip - 2m
let d4 = trip + 2m
let d5 = 0.1 - 0.3*vsup
let d6 = 0.7*vsup - 0.3
alterparam s1 = $&d1
alterparam s2 = $&d2
alterparam s3 = $&d3
alterparam s4 = $&d4
alterparam s5 = $&d5
alterparam s6 = $&d6
reset
tran 5n 6803n
let half = 0.5*vsup

* strobes
meas tran tstb1 when v(stb)=$&half rise=1 td=750n
meas tran tstb2 when v(stb)=$&half rise=1 td=1750n
meas tran tstb3 when v(stb)=$&half rise=1 td=2750n
meas tran tstb4 when v(stb)=$&half rise=1 td=3750n
meas tran tstb5 when v(stb)=$&half rise=1 td=4750n
meas tran tstb6 when v(stb)=$&half rise=1 td=5750n
meas tran tstb7 when v(stb)=$&half rise=1 td=6750n

* phase delays after the first strobe
meas tran tphr when v(phr)=$&half rise=1 td=750n
meas tran tsck when v(sck)=$&half rise=1 td=750n
let td_ns = 1e9*(tphr - tstb1)
let sck_ns = 1e9*(tsck - tstb1)

* latch decision at 0.1 mV past the trip point: the StrongARM outputs split by VDD/2
let split = abs(v(xdut.la) - v(xdut.lb))
meas tran tdec when split=$&half rise=1 td=1750n
let decision_ns = 1e9*(tdec - tstb2)

* CMP must hold from strobe + 2 ns to the next strobe
let w1 = tstb1 + 2n
let w3 = tstb3 + 2n
let w4 = tstb4 + 2n
let w5 = tstb5 + 2n
let w6 = tstb6 + 2n
meas tran cmin1 min v(cmp) from=$&w1 to=$&tstb2
meas tran cmin3 min v(cmp) from=$&w3 to=$&tstb4
meas tran cmax4 max v(cmp) from=$&w4 to=$&tstb5
meas tran cmin5 min v(cmp) from=$&w5 to=$&tstb6
meas tran cmax6 max v(cmp) from=$&w6 to=$&tstb7
let errors = 0
if cmin1 < half
  let errors = errors + 1
end
if cmin3 < half
  let errors = errors + 1
end
if cmax4 > half
  let errors = errors + 1
end
if cmin5 < half
  let errors = errors + 1
end
if cmax6 > half
  let errors = errors + 1
end

* preamp gain from the -2 and +2 mV cycles, 5 ns before their strobes
let p3 = tstb3 - 5n
let p4 = tstb4 - 5n
meas tran pre3 find v(pre) at=$&p3
meas tran pre4 find v(pre) at=$&p4
let preamp_gain = (pre3 - pre4)/(d4 - d3)

* hold against INP at the clock rises after cycles 2 to 6: tracking error
* 2 ns before the hold opens, and the step that the opening leaves
let track = 0
foreach start 2250n 3250n 4250n 5250n 6250n
  meas tran trise when v(stb)=$&half fall=1 td=$start
  let tbefore = trise - 2n
  let tafter = trise + 90n
  meas tran hold1 find v(xdut.hold) at=$&tbefore
  meas tran inp1 find v(inp) at=$&tbefore
  meas tran hold2 find v(xdut.hold) at=$&tafter
  meas tran inp2 find v(inp) at=$&tafter
  if abs(hold1 - inp1) > track
    let track = abs(hold1 - inp1)
  end
end
let hold_track_uv = 1e6*track
let hold_step_mv = 1e3*(hold2 - inp2)

* comparator supply current over one cycle, bias diode included
meas tran idda avg i(vdda) from=$&tstb3 to=$&tstb4
let idd_ua = -1e6*idda

* At the wrong polarity the cycles sit around 0 V instead of a trip point, and
* every decision comes out inverted, so only the error count is printed.
echo "cmp_hold_errors = $&errors"
if ok = 1
  echo "decision_ns = $&decision_ns"
  echo "td_ns = $&td_ns"
  echo "sck_ns = $&sck_ns"
  echo "preamp_gain = $&preamp_gain"
  echo "idd_ua = $&idd_ua"
  echo "hold_track_uv = $&hold_track_uv"
  echo "hold_step_mv = $&hold_step_mv"
end
.endc

.end
