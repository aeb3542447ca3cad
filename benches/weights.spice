* weights: fine ladder output against code, at every major transition

.param code=512
.param vin='0.3*vdd'

vdd VDD 0 {vdd}
vphx phxs 0 {vdd}
rphx phxs PHX 1k
vin IN 0 {vin}

* code bits through 1 kOhm each
vb9 b9 0 {vdd*(floor(code/512)-2*floor(code/1024))}
vb8 b8 0 {vdd*(floor(code/256)-2*floor(code/512))}
vb7 b7 0 {vdd*(floor(code/128)-2*floor(code/256))}
vb6 b6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}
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

* the ladder output is what Coff turns into charge; its drive sees IN as a virtual ground
.control
set num_threads=1
* ngspice forgets vectors at each new analysis, so results are kept as variables
alterparam code=0
reset
op
let value = v(xdut.n9)
set v0 = "$&value"
alterparam code=1023
reset
op
let value = (v(xdut.n9) - $v0)/1023
set lsb = "$&value"
let fine_lsb_uv = $lsb*1e6
print fine_lsb_uv
set dnl = 0
let weight = 1
while weight < 1024
  set high = "$&weight"
  let below = weight - 1
  set low = "$&below"
  alterparam code=$high
  reset
  op
  let value = v(xdut.n9)
  set vhigh = "$&value"
  let weight_lsb = ($vhigh - $v0)/$lsb
  print weight_lsb
  alterparam code=$low
  reset
  op
  let step = ($vhigh - v(xdut.n9))/$lsb - 1
  if abs(step) > abs($dnl)
    set dnl = "$&step"
  end
  let weight = $high*2
end
let dnl_lsb = abs($dnl)
print dnl_lsb
.endc
.end
