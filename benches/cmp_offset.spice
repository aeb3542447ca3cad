* cmp_offset: comparator offset by bisection, with the phases block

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

xphases vddd 0 clk phr phrb phx stb sck phases
xdut vdda 0 ibcmp inp phr phrb stb cmp comparator
* logic input that reads CMP
xload cmpb cmp vddd 0 sg13g2_inv_1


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
  let offset_mv = 1000*trip
  echo "offset_mv = $&offset_mv"
else
  echo "polarity is wrong: +20 mV and -20 mV do not give CMP = 0 and CMP = 1"
end
.endc
.end
