* charge: charge on IN from each sensor half, each coarse bit and the fine ladder in a sense phase

.param vin='0.3*vdd'
.param window=1u

vdd VDD 0 {vdd}

* three summing nodes held at the reset level: coarse array, fine trim, sensor halves
vin IN 0 {vin}
vinf INF 0 {vin}
vinp INP 0 {vin}
vinn INN 0 {vin}

* PHX high from 0.5 to 1 us of every 1 us window, 2 ns edges, through 1 kOhm
vphx phxs 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rphx phxs PHX 1k

* windows 0 to 6 with SIGN low, 7 to 13 with SIGN high; window 0 and 7 hold code 0,
* window 1 + k and 8 + k bit k alone. Codes move while PHX is low, so only SIGN's
* own move at 7 us shifts the plates, outside every measured window.
vsign signs 0 pwl(0 0 7u 0 7.002u {vdd})
vb0 b0 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0 8u 0 8.002u {vdd} 9u {vdd} 9.002u 0)
vb1 b1 0 pwl(0 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0 9u 0 9.002u {vdd} 10u {vdd} 10.002u 0)
vb2 b2 0 pwl(0 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0 10u 0 10.002u {vdd} 11u {vdd} 11.002u 0)
vb3 b3 0 pwl(0 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0 11u 0 11.002u {vdd} 12u {vdd} 12.002u 0)
vb4 b4 0 pwl(0 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0 12u 0 12.002u {vdd} 13u {vdd} 13.002u 0)
vb5 b5 0 pwl(0 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0 13u 0 13.002u {vdd} 14u {vdd} 14.002u 0)
rsign signs SIGN 1k
rc0 b0 C0 1k
rc1 b1 C1 1k
rc2 b2 C2 1k
rc3 b3 C3 1k
rc4 b4 C4 1k
rc5 b5 C5 1k

* fine code 1023 in windows 0 to 6, code 0 from 7 on; the ladder rests at 512 outside PHX
vfine fines 0 pwl(0 {vdd} 7u {vdd} 7.002u 0)
vf9 f9s 0 pwl(0 {vdd} 7u {vdd} 7.002u 0)
rf9 f9s F9 1k
rf8 fines F8 1k
rf7 fines F7 1k
rf6 fines F6 1k
rf5 fines F5 1k
rf4 fines F4 1k
rf3 fines F3 1k
rf2 fines F2 1k
rf1 fines F1 1k
rf0 fines F0 1k

xcoarse VDD 0 PHX SIGN C5 C4 C3 C2 C1 C0 IN EXP EXN coarse
xfine VDD 0 PHX F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 INF fine

* sensor halves of 1 pF behind their electrode resistance, each on its own node
rp EXP ep 2k
rn EXN en 2k
cp ep INP 1p
cn en INN 1p

* charge meters: each source's current integrated on 1 pF, so a node's volts are the charge
* in pC that its source took. The simulator integrates these with its own method; the
* trapezoid of meas integ over the plates' large switching currents was off by 4 fC.
fqc 0 qc vin 1
fqf 0 qf vinf 1
fqp 0 qp vinp 1
fqn 0 qn vinn 1
cqc qc 0 1p
cqf qf 0 1p
cqp qp 0 1p
cqn qn 0 1p
rqc qc 0 1e15
rqf qf 0 1e15
rqp qp 0 1e15
rqn qn 0 1e15

.control
set num_threads=1
tran 1n 14u

* charge in fC from 10 ns before PHX rises to the strobe, 450 ns after it. Each coarse
* window prints SIGN and the bit (-1 for code 0), then its charge.
let w = 0
while w < 14
  let t0 = w*1u + 0.5u - 10n
  let t1 = w*1u + 0.5u + 450n
  meas tran qc0 find v(qc) at=$&t0
  meas tran qc1 find v(qc) at=$&t1
  let qc_fc = (qc1 - qc0)*1e3
  meas tran qf0 find v(qf) at=$&t0
  meas tran qf1 find v(qf) at=$&t1
  let qf_fc = (qf1 - qf0)*1e3
  meas tran qp0 find v(qp) at=$&t0
  meas tran qp1 find v(qp) at=$&t1
  let qp_fc = (qp1 - qp0)*1e3
  meas tran qn0 find v(qn) at=$&t0
  meas tran qn1 find v(qn) at=$&t1
  let qn_fc = (qn1 - qn0)*1e3
  let side = floor(w/7)
  let bit = w - 7*side - 1
  echo "coarse window $&side $&bit"
  print qc_fc
  if w = 0
    let sensor_p_fc = qp_fc
    let sensor_n_fc = qn_fc
    let fine_high_fc = qf_fc
    meas tran ladder_mid_v find v(xfine.n9) at=$&t0
    meas tran ladder_high_v find v(xfine.n9) at=$&t1
    print sensor_p_fc sensor_n_fc fine_high_fc
  end
  if w = 7
    let fine_low_fc = qf_fc
    meas tran ladder_low_v find v(xfine.n9) at=$&t1
    print fine_low_fc
  end
  let w = w + 1
end

* Coff as the charge per volt of ladder output that reaches IN
let c_off_ff = (fine_high_fc - fine_low_fc)/(ladder_high_v - ladder_low_v)
print c_off_ff
.endc
.end
