* span: fine code at each end against 64 fF of the opposite sign, then at midscale

.include ../spice/wicaptrim.spice
.include mems.spice

.param msb=1 lsbs=1 dcpf=-0.064

* supply and bias
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup VDD 1
ibias 0 IBIAS pwl(0 0 1u 10u)

* 1 MHz clock, 50 Ohm, 2 ns edges
vclk clks 0 pulse(0 {vdd} 1.5u 2n 2n 498n 1u)
rclk clks CLK 50

* the cal bench's time-step guard: a span run stopped 0.6 ns into a clock fall at ff with slow passives
.param guard_delay=500n
.include step_guard.spice

* the same 1 ns breakpoints through the supply ramp, where a run with Coff at half size stopped
vramp tramp 0 pulse(0 1m 0 1n 1n 0 2n 500)
rramp tramp 0 1k

* codes held: coarse off, fine at one end
vzero zero 0 0
vmsb msbsrc 0 {msb*vdd}
vlsbs lsbsrc 0 {lsbs*vdd}
rsign zero SIGN 1k
rc5 zero C5 1k
rc4 zero C4 1k
rc3 zero C3 1k
rc2 zero C2 1k
rc1 zero C1 1k
rc0 zero C0 1k
rf9 msbsrc F9 1k
rf8 lsbsrc F8 1k
rf7 lsbsrc F7 1k
rf6 lsbsrc F6 1k
rf5 lsbsrc F5 1k
rf4 lsbsrc F4 1k
rf3 lsbsrc F3 1k
rf2 lsbsrc F2 1k
rf1 lsbsrc F1 1k
rf0 lsbsrc F0 1k
csck SCK 0 10f
ccmp CMP 0 10f

xchan VDD 0 IBIAS CLK SIGN C5 C4 C3 C2 C1 C0 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 SCK CMP EXP EXN IN SOUT wicaptrim
* readout pin, loaded by the input of the hub's converter buffer
csout SOUT 0 20f
* the test cycle opens at 4.5 us, after two cycles and cycle A
* the capacitor is switched in and out inside resets
vtest test 0 pwl(0 0 4.2u 0 4.202u 1 5.2u 1 5.202u 0)
xsensor EXP EXN IN test 0 mems dcpf={dcpf}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 5.3u
let out = v(xchan.out)
let phr = v(xchan.phr)
let phx = v(xchan.phx)
let stb = v(xchan.stb)
wrdata span_high.txt out phr phx stb test
alterparam msb=0
alterparam lsbs=0
alterparam dcpf=0.064
reset
tran 5n 5.3u
let out = v(xchan.out)
let phr = v(xchan.phr)
let phx = v(xchan.phx)
let stb = v(xchan.stb)
wrdata span_low.txt out phr phx stb test

* code 512 with no mismatch: the channel's own offset, taken from both ends
alterparam msb=1
alterparam dcpf=0
reset
tran 5n 5.3u
let out = v(xchan.out)
let phr = v(xchan.phr)
let phx = v(xchan.phx)
let stb = v(xchan.stb)
wrdata span_mid.txt out phr phx stb test
.endc
.end
