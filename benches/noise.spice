* noise: input-referred noise of one decision, estimated from .noise in reset and in sense

.include ../spice/chargeamp.spice
.include ../spice/coarse.spice
.include ../spice/fine.spice
.include ../spice/comparator.spice
.include ../spice/phases.spice
.include mems.spice

* ckdc sets CLK for the operating point: 1 holds the channel in sense, 0 in reset
.param ckdc=0
.param dcpf=0

* supply and bias as plain dc, so that every operating point is taken at full supply
vsup vsup 0 dc {vdd}
rsup vsup VDD 1
ibias 0 IBIAS dc 10u

* clock held at ckdc, 50 Ohm
* In sense, IN, the held VCM and the comparator's hold node have no DC path, so
* the sense operating point is the end of a transient from power-up (optran).
* cramp slows CLK to a 3 us rise, so that transient spends its first 2 us in
* reset and then opens the switches as a real cycle does.
vclk clks 0 dc {ckdc*vdd}
rclk clks CLK 50
cramp CLK 0 60n
xph VDD 0 CLK PHR PHRB PHX STB SCK phases

* SIGN flop held in reset
vrst rsts 0 dc 0
rrst rsts rstn 1k
xsign sign_q sign_qn SCK sign_qn rstn VDD 0 sg13g2_dfrbp_1
rsign sign_q SIGN 1k

* coarse code 0, fine code 512
vlow low 0 0
vhigh high 0 dc {vdd}
rc5 low C5 1k
rc4 low C4 1k
rc3 low C3 1k
rc2 low C2 1k
rc1 low C1 1k
rc0 low C0 1k
rf9 high F9 1k
rf8 low F8 1k
rf7 low F7 1k
rf6 low F6 1k
rf5 low F5 1k
rf4 low F4 1k
rf3 low F3 1k
rf2 low F2 1k
rf1 low F1 1k
rf0 low F0 1k

* amplifier with a 0 V source in series with its inverting gate, for the gain runs
xamp VDD 0 IBIAS IN gate OUT PHR PHRB IBCMP chargeamp_open
vinj gate IN dc 0 ac 0
iinj 0 IN dc 0 ac 0

* loads on IN: sensor and pad, coarse array, fine ladder's Coff
xsensor EXP EXN IN low 0 mems dcpf={dcpf}
xcoarse VDD 0 PHX SIGN C5 C4 C3 C2 C1 C0 IN EXP EXN coarse
xfine VDD 0 PHX F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 IN fine

* load on OUT: comparator hold switch and preamp
xcmp VDD 0 IBCMP OUT PHR PHRB STB CMP comparator

* estimated wire loads between the blocks
CwIN IN 0 50f
CwOUT OUT 0 20f

.control
set num_threads=1

* ngspice has no periodic noise analysis, so one decision is estimated from
* two .noise runs. Reset part: the noise of IN against the held VCM, which the
* reset's opening freezes. Sense part: the noise on OUT at the strobe. Both are
* integrated from 1 kHz to 10 GHz and added as uncorrelated.
* Left out: the hold's double sampling, which removes much of the flicker
* noise below the clock rate (so the estimate errs high); the correlation
* between the hold sample and the strobe sample of OUT; and the hold
* capacitor's own kT/C, about 30 aF.

* reset: plain DC operating point
alterparam ckdc=0
reset
optran 1 1 1 5n 3.5u 0
op
let vdd_op = v(vsup)
let vcm_error = abs(v(xamp.VCM) - v(xamp.vcmt))
let state_ok = (v(PHR) gt 0.9*vdd_op) and (v(PHX) lt 0.1*vdd_op) and (vcm_error lt 5m)
if state_ok = 0
  echo "reset: operating point not in reset, no figures"
  quit
end
noise v(IN, xamp.VCM) vinj dec 20 1k 10g
let dv_reset = onoise_total
set dv_reset = "$&dv_reset"

* sense: the operating point is the end of a transient that passes through a
* reset, since IN, VCM and the comparator's hold node have no DC path in sense.
* The supplies ramp over its first 1 us, as in the stab bench.
alterparam ckdc=1
reset
optran 0 0 0 5n 3.5u 1u
op
let vdd_op = v(vsup)
let vcm_error = abs(v(xamp.VCM) - v(xamp.vcmt))
let state_ok = (v(PHR) lt 0.1*vdd_op) and (v(PHX) gt 0.9*vdd_op) and (vcm_error lt 5m)
if state_ok = 0
  echo "sense: operating point not in sense, no figures"
  quit
end
let excitation = v(xcoarse.VEXH) - v(xcoarse.VEXL)
set excitation = "$&excitation"

* charge gain: 1 A into IN, OUT at 10 kHz, where the loop gain is flat
alter vinj acmag=0
alter iinj acmag=1
ac dec 10 1k 100k
meas ac out_per_amp find vm(OUT) at=10k
let charge_gain = out_per_amp*2*pi*10k
set charge_gain = "$&charge_gain"

* Cin: 1 V in series with the gate moves OUT by Cin/Cf times the same
* finite-gain factor as the charge gain, so the ratio of the two is Cin
alter iinj acmag=0
alter vinj acmag=1
ac dec 10 1k 100k
meas ac out_per_volt find vm(OUT) at=10k
set out_per_volt = "$&out_per_volt"

alter vinj acmag=0
noise v(OUT) vinj dec 20 1k 10g
let out_sense = onoise_total

* a 1 fF mismatch moves OUT by excitation times charge_gain times 1 fF
let gain = $excitation*$charge_gain
let cin = $out_per_volt/$charge_gain
let cin_pf = cin*1e12
let charge_gain_v_per_fc = $charge_gain*1e-15
let gain_mv_per_ff = gain*1e-12
let reset_noise_af = $dv_reset*cin/$excitation*1e18
let sense_noise_af = out_sense/gain*1e18
let input_noise_af = sqrt(reset_noise_af^2 + sense_noise_af^2)
print cin_pf charge_gain_v_per_fc gain_mv_per_ff reset_noise_af sense_noise_af input_noise_af
echo "note: input_noise_af is an estimate from .noise, without the double sampling or the correlation of the two samples"
.endc
.end
