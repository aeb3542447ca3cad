* ladder: fine ladder output at every one of the 1024 codes, PHX high

vdd VDD 0 {vdd}
vphx phxs 0 {vdd}
rphx phxs PHX 1k
vin IN 0 {0.3*vdd}

* code bits from one swept source, each through 1 kOhm; the half code keeps floor()
* away from the sweep's rounding at every integer
vcode code 0 0
bb9 b9 0 v={vdd}*(floor((v(code)+0.5)/512) - 2*floor((v(code)+0.5)/1024))
bb8 b8 0 v={vdd}*(floor((v(code)+0.5)/256) - 2*floor((v(code)+0.5)/512))
bb7 b7 0 v={vdd}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
bb6 b6 0 v={vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
bb5 b5 0 v={vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bb4 b4 0 v={vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bb3 b3 0 v={vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bb2 b2 0 v={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bb1 b1 0 v={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bb0 b0 0 v={vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
rf9 b9 F9 1k
rf8 b8 F8 1k
rf7 b7 F7 1k
rf6 b6 F6 1k
rf5 b5 F5 1k
rf4 b4 F4 1k
rf3 b3 F3 1k
rf2 b2 F2 1k
rf1 b1 F1 1k
rf0 b0 F0 1k

xdut VDD 0 PHX F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 IN fine

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 1023 1
let ladder_v = v(xdut.n9)
wrdata ladder.txt ladder_v
let codes = length(ladder_v)
print codes
.endc
.end
