* stab: charge amplifier loop gain in sense and in reset

.include ../spice/chargeamp.spice
.include ../spice/coarse.spice
.include ../spice/fine.spice
.include ../spice/comparator.spice
.include ../spice/cdsstage.spice
.include ../spice/phases.spice
.include mems.spice

* ckdc sets CLK for the operating point: 1 holds the channel in sense, 0 in reset
.param ckdc=0
.param dcpf=0

* supply and bias as plain dc, so that every operating point is taken at full supply
vsup vsup 0 dc {vdd}
rsup vsup VDD 1
* bias current as a copy of a voltage-defined one
* In optran a plain current source ends at an arbitrary fraction of its value
* (half of it at 3.5 us with a 1 us ramp), which left the sense operating point at
* half bias. A controlled copy ramps with the voltage sources.
vbiasref biasref 0 dc 1
rbiasref biasref 0 100k noisy=0
fbias 0 IBIAS vbiasref -1

* clock held at ckdc, 50 Ohm
* In sense, IN, the held VCM and the comparator's hold node have no DC path, so
* the sense operating point is the end of a transient from power-up (optran).
* cramp slows CLK to a 3 us rise, so that transient spends its first 2 us in
* reset and then opens the switches as a real cycle does.
vclk clks 0 dc {ckdc*vdd}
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

* loop broken between IN and the amplifier's inverting gate (Tian's method).
* The injection source is 0 V at DC, so every DC path of the loop stays and
* the operating point is that of the closed amplifier.
xamp VDD 0 IBIAS IN gate OUT PHR PHRB IBCMP vref IBTIM chargeamp_open
vinj gate IN dc 0 ac 0
iinj 0 IN dc 0 ac 0

* loads on IN: sensor and pad, coarse array, fine ladder's Coff
xsensor EXP EXN IN low 0 mems dcpf={dcpf}
xcoarse VDD 0 PHX SIGN C5 C4 C3 C2 C1 C0 IN EXP EXN coarse
xfine VDD 0 PHX F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 IN fine

* load on OUT: the gain stage, and the comparator on its output
xstage VDD 0 IBIAS vref OUT PHS PHSB SOUT cdsstage
xcmp VDD 0 IBCMP SOUT PHR PHRB STB CMP comparator

* estimated wire loads between the blocks
CwIN IN 0 50f
CwOUT OUT 0 20f
CwSOUT SOUT 0 20f

.control
set num_threads=1

* loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(IN)/v(gate) with the
* voltage injected and Ti = -i(IN side)/i(gate side) with the current injected
foreach mode 1 0
  alterparam ckdc=$mode
  reset

  * optran 0 0 0 skips the DC solution, which has no answer in sense; every
  * analysis below repeats the 3.5 us transient for its own operating point.
  * The supplies ramp over its first 1 us: from a full-supply step at zero time
  * the transient stopped at ss with 1.32 V and -40 C. Its steps stay at 1 ns,
  * because a longer trial step across the phases' switching cascade can end in
  * a NaN iterate.
  if $mode = 1
    set label = sense
    optran 0 0 0 1n 3.5u 1u
  else
    set label = reset
    optran 1 1 1 5n 3.5u 0
  end

  * phases and the held VCM must be those of the mode
  op
  let vdd_op = v(vsup)
  let vcm_error = abs(v(xamp.VCM) - v(vref))
  if $mode = 1
    let state_ok = (v(PHR) lt 0.1*vdd_op) and (v(PHX) gt 0.9*vdd_op) and (vcm_error lt 5m)
  else
    let state_ok = (v(PHR) gt 0.9*vdd_op) and (v(PHX) lt 0.1*vdd_op) and (vcm_error lt 5m)
  end
  let in_op = v(IN)
  let out_op = v(OUT)
  let vcm_op = v(xamp.VCM)
  let hold_op = v(xcmp.hold)
  echo "$label: IN $&in_op OUT $&out_op VCM $&vcm_op hold $&hold_op"
  if state_ok = 0
    echo "$label: operating point not in $label, no figures"
    continue
  end

  alter vinj acmag=1
  alter iinj acmag=0
  ac dec 40 1k 10g
  let tv = -v(IN)/v(gate)
  set tvplot = $curplot
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 1k 10g
  let ti = -(1 + i(vinj))/i(vinj)
  let tv = {$tvplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac fc_$label when loop_db=0 fall=1
  meas ac phase_$label find loop_deg at=fc_$label
  let pm = 180 + phase_$label
  let fc_mhz = fc_$label/1e6
  set pm_$label = "$&pm"
  set fc_$label = "$&fc_mhz"
end

* figures only when both modes gave a margin
if $?pm_sense & $?pm_reset
  let pm_sense_deg = $pm_sense
  let pm_reset_deg = $pm_reset
  let fc_sense_mhz = $fc_sense
  let fc_reset_mhz = $fc_reset
  let pm_deg = pm_sense_deg
  if pm_reset_deg lt pm_sense_deg
    let pm_deg = pm_reset_deg
  end
  print pm_deg pm_sense_deg pm_reset_deg fc_sense_mhz fc_reset_mhz
end
.endc
.end
