* cal: whole channel calibrating from reset, SAR logic through d_cosim

.include ../spice/wicaptrim.spice
.include mems.spice

.param mismatch_pf=0.6

* supply and bias
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup VDD 1
ibias 0 IBIAS pwl(0 0 1u 10u)

* 1 MHz clock, 50 Ohm, 2 ns edges
* the clock starts during the supply ramp, so VCM has four resets before the release
vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clks CLK 50

* reset released between clock edges, START held low
vrst rsts 0 pwl(0 0 4.3u 0 4.302u {vdd})
rrst rsts rstn 1k
crst rstn 0 10f
vstart starts 0 0
rstart starts start 1k
cstart start 0 10f

* SAR logic from its Verilator build; logic outputs reach the pins through 1 kOhm
.model sar d_cosim simulation="$ROOT/build/sim/sar_cosim.so"
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
abridge_in [SCK rstn start CMP] [sck_d rstn_d start_d cmp_d] to_logic
asar [sck_d rstn_d start_d cmp_d]
+ [done_d sat_d sign_d c5_d c4_d c3_d c2_d c1_d c0_d f9_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d] sar
abridge_out [done_d sat_d sign_d c5_d c4_d c3_d c2_d c1_d c0_d f9_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d]
+ [done sat sign_s c5_s c4_s c3_s c2_s c1_s c0_s f9_s f8_s f7_s f6_s f5_s f4_s f3_s f2_s f1_s f0_s] to_analog
rsign sign_s SIGN 1k
rc5 c5_s C5 1k
rc4 c4_s C4 1k
rc3 c3_s C3 1k
rc2 c2_s C2 1k
rc1 c1_s C1 1k
rc0 c0_s C0 1k
rf9 f9_s F9 1k
rf8 f8_s F8 1k
rf7 f7_s F7 1k
rf6 f6_s F6 1k
rf5 f5_s F5 1k
rf4 f4_s F4 1k
rf3 f3_s F3 1k
rf2 f2_s F2 1k
rf1 f1_s F1 1k
rf0 f0_s F0 1k
cdone done 0 10f
csat sat 0 10f

xchan VDD 0 IBIAS CLK SIGN C5 C4 C3 C2 C1 C0 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 SCK CMP EXP EXN IN wicaptrim

* DONE comes at the 19th SCK edge (23 us); the cycle after it is the residual
* cycle, and the next one is the test cycle with 10 fF added
vtest test 0 pwl(0 0 24.2u 0 24.202u 1 25.2u 1 25.202u 0)
xsensor EXP EXN IN test 0 mems dcpf={mismatch_pf}

* XSPICE bridges drop trtol to 1 and triple the time points; the analog LTE check
* is what sets the step here, so the usual 7 is restored
.option xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 25.3u
meas tran isup avg i(vsup) from=4.3u to=23u
let idd_ua = -isup*1e6
print idd_ua

* final codes, read in the residual cycle
let half = v(VDD)/2
let sign_bit = v(sign_s) gt half
let coarse_code = 32*(v(c5_s) gt half) + 16*(v(c4_s) gt half) + 8*(v(c3_s) gt half) + 4*(v(c2_s) gt half) + 2*(v(c1_s) gt half) + (v(c0_s) gt half)
let fine_code = 512*(v(f9_s) gt half) + 256*(v(f8_s) gt half) + 128*(v(f7_s) gt half) + 64*(v(f6_s) gt half) + 32*(v(f5_s) gt half) + 16*(v(f4_s) gt half) + 8*(v(f3_s) gt half) + 4*(v(f2_s) gt half) + 2*(v(f1_s) gt half) + (v(f0_s) gt half)
meas tran code_sign find sign_bit at=23.8u
meas tran code_coarse find coarse_code at=23.8u
meas tran code_fine find fine_code at=23.8u
let out = v(xchan.out)
let phr = v(xchan.phr)
let phx = v(xchan.phx)
let stb = v(xchan.stb)
let sck = v(SCK)
* IN is judged against the held VCM, since that difference is what the reset freezes
let vcm = v(xchan.xamp.xcore.VCM)
let in = v(IN) - vcm
wrdata cal.txt out phr phx stb test sck rstn done in vcm
.endc
.end
