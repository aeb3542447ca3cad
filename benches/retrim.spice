* retrim: search rerun by START after the sensor's mismatch moves from +1.5 to -0.6 pF

.include ../spice/wicaptrim.spice
.include mems.spice
.include cal_channel.spice

* START pulsed between SCK edges, once the first search is done and the mismatch has moved
vstart starts 0 pwl(0 0 22.2u 0 22.202u {vdd} 22.7u {vdd} 22.702u 0)
rstart starts start 1k
cstart start 0 10f

* DONE comes at the 19th SCK edge (21.5 us). The mismatch moves inside the reset at 21.7 us,
* START rises at 22.2 us, and DONE rises again at the 20th SCK edge after it (41.5 us); the
* cycle after that is the residual cycle, and the next one the test cycle with 10 fF added.
vmove move 0 pwl(0 0 21.7u 0 21.702u 1)
vtest test 0 pwl(0 0 42.7u 0 42.702u 1 43.7u 1 43.702u 0)
xsensor EXP EXN IN test move 0 mems_step

* XSPICE bridges drop trtol to 1 and triple the time points; the analog LTE check
* is what sets the step here, so the usual 7 is restored
.option xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save VDD SCK start done test
save sign_s c5_s c4_s c3_s c2_s c1_s c0_s f9_s f8_s f7_s f6_s f5_s f4_s f3_s f2_s f1_s f0_s
save xchan.out SOUT xchan.phr xchan.phx xchan.stb
tran 5n 43.8u

* codes of both searches, each read in the cycle after its DONE
let half = v(VDD)/2
let sign_bit = v(sign_s) gt half
let coarse_code = 32*(v(c5_s) gt half) + 16*(v(c4_s) gt half) + 8*(v(c3_s) gt half) + 4*(v(c2_s) gt half) + 2*(v(c1_s) gt half) + (v(c0_s) gt half)
let fine_code = 512*(v(f9_s) gt half) + 256*(v(f8_s) gt half) + 128*(v(f7_s) gt half) + 64*(v(f6_s) gt half) + 32*(v(f5_s) gt half) + 16*(v(f4_s) gt half) + 8*(v(f3_s) gt half) + 4*(v(f2_s) gt half) + 2*(v(f1_s) gt half) + (v(f0_s) gt half)
meas tran first_sign find sign_bit at=21.65u
meas tran first_coarse find coarse_code at=21.65u
meas tran first_fine find fine_code at=21.65u
meas tran code_sign find sign_bit at=42.3u
meas tran code_coarse find coarse_code at=42.3u
meas tran code_fine find fine_code at=42.3u
let out = v(xchan.out)
let sout = v(SOUT)
let phr = v(xchan.phr)
let phx = v(xchan.phx)
let stb = v(xchan.stb)
let sck = v(SCK)
wrdata retrim.txt out sout phr phx stb test sck start done
.endc
.end
