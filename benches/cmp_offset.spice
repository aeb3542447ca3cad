* cmp_offset: comparator offset by bisection, with the phases block

.param s1=0
.param vb={0.3*vdd}

* supplies and bias, ramped
Vdda vdda 0 pwl(0 0 100n {vdd})
Vddd vddd 0 pwl(0 0 100n {vdd})
Vdd vdd 0 pwl(0 0 100n {vdd})
Ibcmp ibcmp 0 pwl(0 0 100n 5u)

* 1 MHz clock through 50 Ohm, first rise at 150 ns, into a pad and wire load
Vclk clks 0 pulse(0 {vdd} 150n 2n 2n 498n 1u)
Rclk clks clk 50
Cclk clk 0 0.5p

* input step s1, 100 ns after the clock's rise, back 30 ns after its fall
Vin ins 0 pwl(0 {vb} 250n {vb} 252n {vb+s1} 680n {vb+s1} 682n {vb})
* source impedance like the charge amplifier's output
Rin ins inp 3k
Cin inp 0 300f

xphases vddd 0 clk phr phrb phx stb sck phs phsb itim phases
* the reference timer's 2 uA, which the charge amplifier sinks in the channel
itim itim 0 pwl(0 0 100n 2u)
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

* polarity: +8 mV must give CMP = 0 and -8 mV CMP = 1
alterparam s1 = 8m
reset
tran 5n 655n
let const.vsup = v(vdd)[length(v(vdd))-1]
let const.cpos = v(cmp)[length(v(cmp))-1]
setplot const
destroy all
alterparam s1 = -8m
reset
tran 5n 655n
let const.cneg = v(cmp)[length(v(cmp))-1]
setplot const
destroy all
if cpos > 0.5*vsup
  let ok = 0
end
if cneg < 0.5*vsup
  let ok = 0
end

* trip point by bisection inside the +-8 mV bracket, 6 trials (250 uV)
* The bracket is eight times the sigma, and the quantisation adds 70 uV rms to it.
let lo = -8m
let hi = 8m
let trial = 0
if ok = 1
  while trial < 6
    let mid = 0.5*(lo + hi)
    alterparam s1 = $&mid
    reset
    tran 5n 655n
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
  echo "polarity is wrong or the offset is outside 8 mV: +8 mV and -8 mV do not give CMP = 0 and CMP = 1"
end
.endc
.end
