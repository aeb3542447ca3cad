* readout: channel calibrated from reset, then signal steps on the sensor

.include ../spice/wicaptrim.spice
.include mems.spice

.param mismatch_pf=0.6

.include cal_channel.spice

* START held low
vstart starts 0 0
rstart starts start 1k
cstart start 0 10f

* After DONE (21.5 us) come the residual cycle at 22 us, the test cycle at 23 us and eight signal
* cycles from 24 us: +2, +10, +20, +30, -2, -10, -20 and -30 fF. Each capacitor switches in the
* reset before its cycle.
vtest test 0 pwl(0 0 22.7u 0 22.702u 1 23.7u 1 23.702u 0)
vpb1 pb1 0 pwl(0 0 23.7u 0 23.702u 1 25.7u 1 25.702u 0 26.7u 0 26.702u 1 27.7u 1 27.702u 0)
vpb2 pb2 0 pwl(0 0 25.7u 0 25.702u 1 27.7u 1 27.702u 0)
vpb3 pb3 0 pwl(0 0 24.7u 0 24.702u 1 25.7u 1 25.702u 0 26.7u 0 26.702u 1 27.7u 1 27.702u 0)
vpb4 pb4 0 pwl(0 0 25.7u 0 25.702u 1 27.7u 1 27.702u 0)
vnb1 nb1 0 pwl(0 0 27.7u 0 27.702u 1 29.7u 1 29.702u 0 30.7u 0 30.702u 1 31.7u 1 31.702u 0)
vnb2 nb2 0 pwl(0 0 29.7u 0 29.702u 1 31.7u 1 31.702u 0)
vnb3 nb3 0 pwl(0 0 28.7u 0 28.702u 1 29.7u 1 29.702u 0 30.7u 0 30.702u 1 31.7u 1 31.702u 0)
vnb4 nb4 0 pwl(0 0 29.7u 0 29.702u 1 31.7u 1 31.702u 0)
xsensor EXP EXN IN test pb1 pb2 pb3 pb4 nb1 nb2 nb3 nb4 0 mems_signal dcpf={mismatch_pf}

.option xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save SCK rstn done test xchan.out SOUT xchan.phr xchan.phx xchan.stb
tran 5n 31.8u
let out = v(xchan.out)
let sout = v(SOUT)
let phr = v(xchan.phr)
let phx = v(xchan.phx)
let stb = v(xchan.stb)
let sck = v(SCK)
wrdata readout.txt out sout phr phx stb test sck rstn done
.endc
.end
