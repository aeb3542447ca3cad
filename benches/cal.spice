* cal: whole channel calibrating from reset, SAR logic through d_cosim

.include ../spice/wicaptrim.spice
.include mems.spice

.param mismatch_pf=0.6

.include cal_channel.spice

* START held low
vstart starts 0 0
rstart starts start 1k
cstart start 0 10f

* DONE comes at the 19th SCK edge (21.5 us); the cycle after it is the residual
* cycle, and the next one is the test cycle with 10 fF added
vtest test 0 pwl(0 0 22.7u 0 22.702u 1 23.7u 1 23.702u 0)
xsensor EXP EXN IN test 0 mems dcpf={mismatch_pf}

* XSPICE bridges drop trtol to 1 and triple the time points; the analog LTE check
* is what sets the step here, so the usual 7 is restored
.option xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsup) VDD IN SCK rstn done test
save sign_s c5_s c4_s c3_s c2_s c1_s c0_s f9_s f8_s f7_s f6_s f5_s f4_s f3_s f2_s f1_s f0_s
save xchan.out SOUT xchan.phr xchan.phx xchan.stb xchan.xamp.xcore.VCM
tran 5n 23.8u
meas tran isup avg i(vsup) from=2.8u to=21.5u
let idd_ua = -isup*1e6
print idd_ua

* final codes, read in the residual cycle
let half = v(VDD)/2
let sign_bit = v(sign_s) gt half
let coarse_code = 32*(v(c5_s) gt half) + 16*(v(c4_s) gt half) + 8*(v(c3_s) gt half) + 4*(v(c2_s) gt half) + 2*(v(c1_s) gt half) + (v(c0_s) gt half)
let fine_code = 512*(v(f9_s) gt half) + 256*(v(f8_s) gt half) + 128*(v(f7_s) gt half) + 64*(v(f6_s) gt half) + 32*(v(f5_s) gt half) + 16*(v(f4_s) gt half) + 8*(v(f3_s) gt half) + 4*(v(f2_s) gt half) + 2*(v(f1_s) gt half) + (v(f0_s) gt half)
meas tran code_sign find sign_bit at=22.3u
meas tran code_coarse find coarse_code at=22.3u
meas tran code_fine find fine_code at=22.3u
let out = v(xchan.out)
let sout = v(SOUT)
let phr = v(xchan.phr)
let phx = v(xchan.phx)
let stb = v(xchan.stb)
let sck = v(SCK)
* IN is judged against the held VCM, since that difference is what the reset freezes
let vcm = v(xchan.xamp.xcore.VCM)
let in = v(IN) - vcm
wrdata cal.txt out sout phr phx stb test sck rstn done in vcm
.endc
.end
