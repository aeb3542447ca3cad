* stage_stab: gain stage loop gain with its switch closed and open

.include ../spice/chargeamp.spice
.include ../spice/coarse.spice
.include ../spice/fine.spice
.include ../spice/comparator.spice
.include ../spice/cdsstage.spice
.include ../spice/phases.spice
.include mems.spice

* ckdc sets CLK for the operating point: 1 holds the channel in sense with the
* stage amplifying, 0 holds both in reset
.param ckdc=0
.param dcpf=0

* supply and bias as plain dc, so that every operating point is taken at full supply
vsup vsup 0 dc {vdd}
rsup vsup VDD 1
* A plain current source ends optran at a fraction of its value, so the bias
* is a copy of a voltage-defined current that ramps with the voltage sources.
vbiasref biasref 0 dc 1
rbiasref biasref 0 100k noisy=0
fbias 0 IBIAS vbiasref -1

* clock held at ckdc, 50 Ohm
* With the switch open, the stage's summing node has no DC path, so that
* operating point is the end of a transient from power-up (optran). cramp
* slows CLK to a 3 us rise, so the stage leaves its reset at the timer's trip
* as in a real cycle.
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

* charge amplifier and its loads on IN
xamp VDD 0 IBIAS IN OUT PHR PHRB IBCMP vref IBTIM chargeamp
xsensor EXP EXN IN low 0 mems dcpf={dcpf}
xcoarse VDD 0 PHX SIGN C5 C4 C3 C2 C1 C0 IN EXP EXN coarse
xfine VDD 0 PHX F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 IN fine

* loop broken between the summing node and the OTA's inverting gate (Tian's method)
* The injection source is 0 V at DC, so the operating point is that of the
* closed stage.
xstage VDD 0 IBIAS vref OUT PHS PHSB SOUT sin gate cdsstage_open
vinj gate sin dc 0 ac 0
iinj 0 sin dc 0 ac 0

* comparator on SOUT
xcmp VDD 0 IBCMP SOUT PHR PHRB STB CMP comparator

* estimated wire loads between the blocks
CwIN IN 0 50f
CwOUT OUT 0 20f
CwSOUT SOUT 0 20f

* readout pin, loaded by the input of the hub's converter buffer
csout SOUT 0 20f

.control
set num_threads=1

* loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(sin)/v(gate) with the
* voltage injected and Ti = i(sin side)/i(gate side) with the current injected
* Both currents of Ti flow from the injection node into their side, so Ti is
* positive for a gate that only loads the node. The current into the gate side
* is -i(vinj), and the one into the sin side is 1 + i(vinj).
foreach mode 1 0
  alterparam ckdc=$mode
  reset

  * optran 0 0 0 skips the DC solution, which has no answer with the switch
  * open, and every analysis below repeats the transient. Its steps stay at
  * 1 ns, because a longer trial step across the phases' switching cascade
  * can end in a NaN iterate.
  if $mode = 1
    set label = amplify
    optran 0 0 0 1n 3.5u 1u
  else
    set label = reset
    optran 1 1 1 5n 3.5u 0
  end

  * phases, the held VCM and SOUT must be those of the mode
  op
  let vdd_op = v(vsup)
  let vcm_error = abs(v(xamp.xcore.VCM) - v(vref))
  let sout_ok = (v(SOUT) gt 0.15) and (v(SOUT) lt vdd_op - 0.3)
  if $mode = 1
    let state_ok = (v(PHR) lt 0.1*vdd_op) and (v(PHX) gt 0.9*vdd_op) and (v(PHS) lt 0.1*vdd_op) and (vcm_error lt 5m) and sout_ok
  else
    let state_ok = (v(PHR) gt 0.9*vdd_op) and (v(PHX) lt 0.1*vdd_op) and (v(PHS) gt 0.9*vdd_op) and (vcm_error lt 5m) and sout_ok
  end
  let out_op = v(OUT)
  let sin_op = v(sin)
  let sout_op = v(SOUT)
  let ref_op = v(xstage.ref)
  echo "$label: OUT $&out_op sin $&sin_op SOUT $&sout_op ref $&ref_op"
  if state_ok = 0
    echo "$label: operating point not in $label, no figures"
    continue
  end

  alter vinj acmag=1
  alter iinj acmag=0
  ac dec 40 1k 10g
  let tv = -v(sin)/v(gate)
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
  let low_db = loop_db[0]
  set pm_$label = "$&pm"
  set fc_$label = "$&fc_mhz"
  set dc_$label = "$&low_db"
end

* figures only when both modes gave a margin
if $?pm_amplify & $?pm_reset
  let pm_amplify_deg = $pm_amplify
  let pm_reset_deg = $pm_reset
  let fc_amplify_mhz = $fc_amplify
  let fc_reset_mhz = $fc_reset
  let loop_amplify_db = $dc_amplify
  let loop_reset_db = $dc_reset
  print pm_amplify_deg pm_reset_deg fc_amplify_mhz fc_reset_mhz loop_amplify_db loop_reset_db
end
.endc
.end
