* noise_sizing: drain noise of the amplifier's main devices in sense, for the noise check's sources

.include ../spice/chargeamp.spice
.include ../spice/coarse.spice
.include ../spice/fine.spice
.include ../spice/comparator.spice
.include ../spice/cdsstage.spice
.include ../spice/phases.spice
.include mems.spice

* supply and bias as plain dc
vsup vsup 0 dc {vdd}
rsup vsup VDD 1
ibias 0 IBIAS dc 10u

* clock held high, 50 Ohm
* In sense, IN, the held VCM, the stage's summing node and the comparator's hold
* node have no DC path, so the operating point is the end of a transient from
* power-up (optran). cramp slows CLK to a 3 us rise, so that transient passes
* through a reset as a real cycle does.
vclk clks 0 dc {vdd}
rclk clks CLK 50
cramp CLK 0 60n
xph VDD 0 CLK PHR PHRB PHX STB SCK PHS PHSB IBTIM phases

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

* amplifier with a 0 V source in series with its inverting gate, the noise input
xamp VDD 0 IBIAS IN gate OUT PHR PHRB IBCMP VREF IBTIM chargeamp_open
vinj gate IN dc 0 ac 0

* loads on IN and OUT, no mismatch
xsensor EXP EXN IN low 0 mems dcpf=0
xcoarse VDD 0 PHX SIGN C5 C4 C3 C2 C1 C0 IN EXP EXN coarse
xfine VDD 0 PHX F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 IN fine
xstage VDD 0 IBIAS VREF OUT PHS PHSB SOUT cdsstage
xcmp VDD 0 IBCMP SOUT PHR PHRB STB CMP comparator

* estimated wire loads between the blocks
CwIN IN 0 50f
CwOUT OUT 0 20f
CwSOUT SOUT 0 20f

* scripts/noise_check.tcl places a 1 A probe here across each source device's drain and source.

.control
set num_threads=1

* sense operating point, supplies ramped over the first 1 us
optran 0 0 0 5n 3.5u 1u
op
let vdd_op = v(vsup)
let vcm_error = abs(v(xamp.VCM) - v(VREF))
let state_ok = (v(PHR) lt 0.1*vdd_op) and (v(PHX) gt 0.9*vdd_op) and (vcm_error lt 5m)
if state_ok = 0
  echo "sense: operating point not in sense, no figures"
  quit
end

* Frequencies are read by index: dec 10 from 1 kHz puts 100 kHz, 1 MHz and 10 MHz at 20, 30 and 40.
noise v(OUT) vinj dec 10 1k 10g 1
setplot noise1
let frequency_check = frequency[30]
print frequency_check

* scripts/noise_check.tcl adds each device's contribution and transimpedance here.
.endc
.end
