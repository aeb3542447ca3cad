* noise_check: the channel at a fixed trim with seeded drain noise on the amplifier's main devices

.include ../spice/wicaptrim.spice
.include mems.spice

* decisions after the three warm-up cycles, and the test cycles that give the gain
.param decisions=32
.param test_a=10
.param test_b=21
.csparam stop_time = {decisions*1u + 4.1u}

* trrandom draws from the seed that setseed gives just before the transient, because
* the header's own .option seed comes first and a second one is ignored
.param noise_seed=1
.csparam seed_number = {noise_seed}

* supply and bias
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup VDD 1
ibias 0 IBIAS pwl(0 0 1u 10u)

* 1 MHz clock, 50 Ohm, 2 ns edges
* The holds are at 1.5, 2.5 and 3.5 us during warm-up. Counted decision k holds at
* 4.5 + k us and is strobed 500 ns later.
vclk clks 0 pulse(0 {vdd} 1.5u 2n 2n 498n 1u)
rclk clks CLK 50

* time-step guard
.param guard_delay=500n
.include step_guard.spice

* codes held: SIGN 0, coarse 0, fine 512
vzero zero 0 0
vhigh high 0 dc {vdd}
rsign zero SIGN 1k
rc5 zero C5 1k
rc4 zero C4 1k
rc3 zero C3 1k
rc2 zero C2 1k
rc1 zero C1 1k
rc0 zero C0 1k
rf9 high F9 1k
rf8 zero F8 1k
rf7 zero F7 1k
rf6 zero F6 1k
rf5 zero F5 1k
rf4 zero F4 1k
rf3 zero F3 1k
rf2 zero F2 1k
rf1 zero F1 1k
rf0 zero F0 1k
csck SCK 0 10f
ccmp CMP 0 10f

xchan VDD 0 IBIAS CLK SIGN C5 C4 C3 C2 C1 C0 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 SCK CMP EXP EXN IN SOUT wicaptrim
* readout pin, loaded by the input of the hub's converter buffer
csout SOUT 0 20f

* sensor with no mismatch, its 10 fF test capacitor switched in and out inside the
* resets around counted decisions test_a and test_b
vtest test 0 pwl(0 0 {test_a*1u + 4.2u} 0 {test_a*1u + 4.202u} 1 {test_a*1u + 5.2u} 1 {test_a*1u + 5.202u} 0
+ {test_b*1u + 4.2u} 0 {test_b*1u + 4.202u} 1 {test_b*1u + 5.2u} 1 {test_b*1u + 5.202u} 0)
xsensor EXP EXN IN test 0 mems dcpf=0

* scripts/noise_check.tcl places the seeded noise sources here, one across each device's drain and source.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xchan.out SOUT xchan.phr xchan.phs xchan.stb test
let stop = stop_time
setseed $&seed_number
tran 5n $&stop
rusage time
let out = v(xchan.out)
let sout = v(SOUT)
let phr = v(xchan.phr)
let phs = v(xchan.phs)
let stb = v(xchan.stb)
wrdata noise_check.txt sout out phr phs stb test
.endc
.end
