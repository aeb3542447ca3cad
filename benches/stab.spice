* stab: charge amplifier loop gain in sense and in reset, and recovery in reset

.include ../spice/chargeamp.spice
.include ../spice/coarse.spice
.include ../spice/fine.spice
.include ../spice/comparator.spice
.include ../spice/phases.spice
.include mems.spice

* ckdc sets CLK for the operating point: 1 holds the channel in sense, 0 in reset
.param ckdc=0
.param dcpf=0.5

* supply and bias; the dc values serve the AC runs, the ramps the transient
vsup vsup 0 dc {vdd} pwl(0 0 1u {vdd})
rsup vsup VDD 1
ibias 0 IBIAS dc 10u pwl(0 0 1u 10u)

* 1 MHz clock, 50 Ohm, 2 ns edges
vclk clks 0 dc {ckdc*vdd} pulse(0 {vdd} 1.5u 2n 2n 498n 1u)
rclk clks CLK 50
xph VDD 0 CLK PHR PHRB PHX STB SCK phases

* SIGN toggles on every SCK edge once released, so each reset from 4 us on
* absorbs the 2.5 pC of all 63 plates changing level, in both directions
vrst rsts 0 dc 0 pwl(0 0 3.7u 0 3.702u {vdd})
rrst rsts rstn 1k
xsign sign_q sign_qn SCK sign_qn rstn VDD 0 sg13g2_dfrbp_1
rsign sign_q SIGN 1k

* coarse code 0, fine code 512
vlow low 0 0
vhigh high 0 dc {vdd} pwl(0 0 1u {vdd})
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
* the operating point is that of the closed amplifier; the gate side is
* about 0.1 pF against 6.6 pF at IN, and the current run corrects what is left.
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

* loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(IN)/v(gate) with the
* voltage injected and Ti = -i(IN side)/i(gate side) with the current injected
foreach mode 1 0
  alterparam ckdc=$mode
  reset
  alter vinj acmag=1
  alter iinj acmag=0
  ac dec 40 1k 10g
  let tv = -v(IN)/v(gate)
  set tvplot = $curplot
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 1k 10g
  let ti = (1 + i(vinj))/i(vinj)
  let tv = {$tvplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac fc when loop_db=0 fall=1
  meas ac phase_c find loop_deg at=fc
  let pm_deg = 180 + phase_c
  let fc_mhz = fc/1e6
  let dc_gain_db = loop_db[0]
  if $mode = 1
    echo "mode sense"
  else
    echo "mode reset"
  end
  print pm_deg fc_mhz dc_gain_db
end
.endc
.end
