* noise: one decision's input-referred noise at SOUT, source by source, from .noise in reset and in sense

.include ../spice/chargeamp.spice
.include ../spice/coarse.spice
.include ../spice/fine.spice
.include ../spice/comparator.spice
.include ../spice/cdsstage.spice
.include ../spice/phases.spice
.include mems.spice

* ckdc sets CLK for the operating point: 1 holds the channel in sense, 0 in reset.
* sreset closes the gain stage's switch at the operating point.
* run=1 clocks the channel instead, for the test cycles that give the gains and the
* cancellation.
.param ckdc=0
.param sreset=0
.param run=0
.param dcpf=0

* frozen-charge weights, set before the stage and reset runs from the sense run's figures
.param out_per_in=40
.param stage_per_out=4

* charge of each cancellation test pulse
.param qpulse=1f

* supply and bias as plain dc, so that every operating point is taken at full supply
vsup vsup 0 dc {vdd}
rsup vsup VDD 1
* bias current as a copy of a voltage-defined one
* In optran a plain current source ends at an arbitrary fraction of its value
* (half of it at 3.5 us with a 1 us ramp, none at 2 us), which left the sense
* operating point at half bias. A controlled copy ramps with the voltage sources.
vbiasref biasref 0 dc 1
rbiasref biasref 0 100k noisy=0
fbias 0 IBIAS vbiasref -1

* clock held at ckdc, 50 Ohm
* cramp slows CLK to a 3 us rise for the sense operating point's transient, which
* then spends its first 2 us in reset. With run=1 the clock runs at 1 MHz from 1 us
* and cramp is a plain pin load.
vclk clks clkrun dc {ckdc*vdd}
vrun clkrun 0 pulse(0 {run*vdd} 1u 2n 2n 498n 1u)
rclk clks CLK 50
cramp CLK 0 {run > 0.5 ? 10f : 60n}
xph VDD 0 CLK PHR PHRB PHX STB SCK PHS PHSB IBTIM phases
.param guard_delay=0
.include step_guard.spice

* gain stage's switch drive
* A copy of the phases block's PHS and PHSB, or closed with sreset=1, so that the
* stage can be held in reset while the rest of the channel is in sense (bench
* stimulus only). The copy also runs through the sense operating point's transient,
* because the summing node keeps the charge of the stage's last reset. Held open
* from power-up, leakage against 1 TOhm left SOUT 170 mV low.
* Keep the parentheses, since ngspice pastes a braced expression in as text.
bphs sphs 0 v = (1 - {sreset})*v(PHS) + {sreset}*v(VDD)
bphsb sphsb 0 v = (1 - {sreset})*v(PHSB)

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
xamp VDD 0 IBIAS IN gate OUT PHR PHRB IBCMP VREF IBTIM chargeamp_open
vinj gate IN dc 0 ac 0
iinj 0 IN dc 0 ac 0

* cancellation test pulses
* 1 fC in 4 ns into IN in cycle C and into the held VCM in cycle D, each 20 ns
* after the clock's rise. That is after PHR has fallen at every corner (td is
* 15 ns at ss_cold), so the pulse stands for charge frozen a little late.
ipin 0 IN pwl(0 0 3020n 0 3021n {run*qpulse/4n} 3024n {run*qpulse/4n} 3025n 0)
ipvcm 0 xamp.VCM pwl(0 0 4020n 0 4021n {run*qpulse/4n} 4024n {run*qpulse/4n} 4025n 0)

* loads on IN: sensor and pad, coarse array, fine ladder's Coff
* The test capacitor adds 10 fF to the positive half in the second clocked cycle.
vtest test 0 pwl(0 0 1.7u 0 1.702u {run} 2.7u {run} 2.702u 0)
xsensor EXP EXN IN test 0 mems dcpf={dcpf}
xcoarse VDD 0 PHX SIGN C5 C4 C3 C2 C1 C0 IN EXP EXN coarse
xfine VDD 0 PHX F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 IN fine

* load on OUT: the gain stage, and the comparator on its output
xstage VDD 0 IBIAS VREF OUT sphs sphsb SOUT cdsstage
xcmp VDD 0 IBCMP SOUT PHR PHRB STB CMP comparator

* estimated wire loads between the blocks
CwIN IN 0 50f
CwOUT OUT 0 20f
CwSOUT SOUT 0 20f

* readout pin, loaded by the input of the hub's converter buffer
csout SOUT 0 20f

* DC paths for the sense operating point, 1 TOhm each (a corner near 1 Hz across
* the 160 fF feedback capacitor). Without them IN, the held VCM, the stage's
* summing node and the hold node float in sense, and their DC levels come from
* leakage, which leaves the pair unbalanced and OUT far from its reset level. With
* them the sense operating point is that of a cycle near balance.
rdcfb IN OUT 1T
rdcvcm xamp.VCM VREF 1T
rdcsin xstage.sin SOUT 1T
rdchold xcmp.hold SOUT 1T

* Frozen charge, referred to OUT. When the reset opens, IN keeps its charge, which is
* IN against VCM over the whole input capacitance less what the plates behind that
* capacitance carry. The weights are the nominal capacitors over the nominal 6.8 pF
* at IN.
bfrozen frozen 0 v = {out_per_in}*(v(xamp.VCM) - v(IN)
+ + (50f*v(xcoarse.p0) + 100f*v(xcoarse.p1) + 200f*v(xcoarse.p2) + 400f*v(xcoarse.p3)
+ + 800f*v(xcoarse.p4) + 1.6p*v(xcoarse.p5) + 240f*v(xfine.n9)
+ + 1p*v(xsensor.ep) + 1p*v(xsensor.en))/6.8p)

* Stage reference, referred to SOUT. When the stage's switch opens, its summing node
* keeps the charge on Cs and Cfs (50.5 fF and 12.6 fF), which reaches SOUT as a
* signal on OUT does. It is scaled by the stage's measured gain rather than Cs/Cfs,
* because the OTA's finite gain shrinks both alike, and the two samples must cancel
* for a slow source on OUT.
bstage stageref 0 v = -{stage_per_out}*(v(OUT) - v(xstage.sin) + 12.6f/50.5f*(v(SOUT) - v(xstage.sin)))

.control
set num_threads=1
set filetype=binary

* Sense run first, since the frozen charge's weight comes from its gains. The logic
* and the latch keep a plain operating point from converging, so it is the end of a
* transient that ramps the supplies over 1 us and passes through a reset. Its steps
* stay at 1 ns, because a longer trial step across the phases' switching cascade can
* end in a NaN iterate.
alterparam ckdc=1
alterparam sreset=0
reset
setplot const
let vdd_op = 0
optran 0 0 0 1n 3.5u 1u
op
let vdd_op = v(vsup)
if vdd_op < 0.5
  echo "sense: no operating point, no figures"
  quit
end
let vcm_error = abs(v(xamp.VCM) - v(VREF))
let state_ok = (v(PHR) lt 0.1*vdd_op) and (v(PHX) gt 0.9*vdd_op) and (v(PHS) lt 0.1*vdd_op)
let state_ok = state_ok and (v(sphs) lt 0.1*vdd_op) and (vcm_error lt 5m)
if state_ok = 0
  echo "sense: operating point not in sense, no figures"
  quit
end
let excitation = v(xcoarse.VSH) - v(xcoarse.VSL)
let out_offset = v(OUT) - v(xamp.VCM)
let sout_offset = v(SOUT) - v(xcmp.hold)
let pair_gm = @n.xamp.xm2.nsg13_lv_pmos[gm]
let pair_current = @n.xamp.xm2.nsg13_lv_pmos[ids]
set excitation = "$&excitation"
set out_offset = "$&out_offset"
set sout_offset = "$&sout_offset"
set pair_gm = "$&pair_gm"
set pair_current = "$&pair_current"

* charge gain: 1 A into IN, OUT at 10 kHz, where the loop gain is flat
alter vinj acmag=0
alter iinj acmag=1
ac dec 10 1k 100k
meas ac out_per_amp find vm(OUT) at=10k
let charge_gain = out_per_amp*2*pi*10k
set charge_gain = "$&charge_gain"

* 1 V in series with the gate moves OUT by the input over the feedback capacitance
* (out_per_volt), and SOUT by the stage's gain on top; the preamp's output follows
* SOUT by its own gain. The closed loop's -3 dB frequency at OUT gives the sense
* time constant.
alter iinj acmag=0
alter vinj acmag=1
ac dec 20 1k 1g
meas ac out_per_volt find vm(OUT) at=10k
meas ac sout_per_volt find vm(SOUT) at=10k
let preamp_diff = mag(v(xcmp.pa) - v(xcmp.pb))
meas ac preamp_out find preamp_diff at=10k
let out_3db = out_per_volt/sqrt(2)
meas ac sense_f3db when vm(OUT)=out_3db fall=1
let sout_3db = sout_per_volt/sqrt(2)
meas ac stage_f3db when vm(SOUT)=sout_3db fall=1
set out_per_volt = "$&out_per_volt"
let stage_gain_ac = sout_per_volt/out_per_volt
set stage_gain_ac = "$&stage_gain_ac"
let preamp_gain = preamp_out/sout_per_volt
set preamp_gain = "$&preamp_gain"
set sense_f3db = "$&sense_f3db"
set stage_f3db = "$&stage_f3db"

* The strobe sees SOUT through the preamp, whose outputs settle with about 10 ns, so
* SOUT's noise in sense is weighted by the preamp's response against its gain at 10 kHz.
ac dec 10 1k 10g
let strobe_weight = (mag(v(xcmp.pa) - v(xcmp.pb))/mag(v(SOUT))/$preamp_gain)^2
set wr_singlescale
set wr_vecnames
wrdata noise_strobe.txt strobe_weight

alter vinj acmag=0
noise v(SOUT) vinj dec 10 1k 10g 1
setplot previous
write noise_sense.raw
noise v(xcmp.pa, xcmp.pb) vinj dec 10 1k 10g 1
setplot previous
write noise_preamp.raw

* stage run: the channel in sense, the stage's switch closed
alterparam sreset=1
alterparam stage_per_out = $stage_gain_ac
reset
setplot const
let vdd_op = 0
optran 0 0 0 1n 3.5u 1u
op
let vdd_op = v(vsup)
if vdd_op < 0.5
  echo "stage: no operating point, no figures"
  quit
end
let vcm_error = abs(v(xamp.VCM) - v(VREF))
let state_ok = (v(PHR) lt 0.1*vdd_op) and (v(PHX) gt 0.9*vdd_op) and (v(sphs) gt 0.9*vdd_op)
let state_ok = state_ok and (v(sphsb) lt 0.1*vdd_op) and (vcm_error lt 5m)
if state_ok = 0
  echo "stage: operating point not in sense with the stage in reset, no figures"
  quit
end
noise v(stageref) vinj dec 10 1k 10g 1
setplot previous
write noise_stage.raw

* reset run: plain DC operating point, the stage in reset too
alterparam ckdc=0
alterparam out_per_in = $out_per_volt
reset
setplot const
let vdd_op = 0
optran 1 1 1 5n 3.5u 0
op
let vdd_op = v(vsup)
if vdd_op < 0.5
  echo "reset: no operating point, no figures"
  quit
end
let vcm_error = abs(v(xamp.VCM) - v(VREF))
let state_ok = (v(PHR) gt 0.9*vdd_op) and (v(PHX) lt 0.1*vdd_op) and (vcm_error lt 5m)
if state_ok = 0
  echo "reset: operating point not in reset, no figures"
  quit
end
noise v(frozen) vinj dec 10 1k 10g 1
setplot previous
write noise_reset.raw

* Clocked cycles from the reset state, codes fixed: A at 1 us as it is, B at 2 us
* with 10 fF added, C and D with the pulses into IN and the held VCM, E as A. Each
* step is a node 1 ns before the strobe less the same 1 ns before the clock's rise,
* where the comparator's hold opens.
alterparam run=1
alterparam sreset=0
reset
save OUT SOUT CLK PHR PHS
tran 2n 5.6u
meas tran out_hold_a find v(OUT) at=0.999u
meas tran out_strobe_a find v(OUT) at=1.499u
meas tran out_hold_b find v(OUT) at=1.999u
meas tran out_strobe_b find v(OUT) at=2.499u
meas tran out_hold_c find v(OUT) at=2.999u
meas tran out_strobe_c find v(OUT) at=3.499u
meas tran out_hold_d find v(OUT) at=3.999u
meas tran out_strobe_d find v(OUT) at=4.499u
meas tran out_hold_e find v(OUT) at=4.999u
meas tran out_strobe_e find v(OUT) at=5.499u
meas tran sout_hold_a find v(SOUT) at=0.999u
meas tran sout_strobe_a find v(SOUT) at=1.499u
meas tran sout_hold_b find v(SOUT) at=1.999u
meas tran sout_strobe_b find v(SOUT) at=2.499u
meas tran sout_hold_c find v(SOUT) at=2.999u
meas tran sout_strobe_c find v(SOUT) at=3.499u
meas tran sout_hold_d find v(SOUT) at=3.999u
meas tran sout_strobe_d find v(SOUT) at=4.499u
meas tran sout_hold_e find v(SOUT) at=4.999u
meas tran sout_strobe_e find v(SOUT) at=5.499u
meas tran reset_delay trig v(CLK) val=0.6 rise=1 targ v(PHR) val=0.6 fall=1
meas tran reference_delay trig v(CLK) val=0.6 rise=1 targ v(PHS) val=0.6 td=1u fall=1

* gains from the test cycle
* The test capacitor moves OUT down and, through the inverting stage, SOUT up.
let step_a = out_strobe_a - out_hold_a
let step_b = out_strobe_b - out_hold_b
let decision_a = sout_strobe_a - sout_hold_a
let decision_b = sout_strobe_b - sout_hold_b
let gain_cal = abs(step_b - step_a)/10f
let gain_sout = (decision_b - decision_a)/10f
let stage_gain = -(decision_b - decision_a)/(step_b - step_a)

* Cancellation: each pulse's change of the decision against its full effect, which
* is its change of OUT at the strobe through the stage's gain. The baseline is the
* mean of the clean cycles A and E.
let step_clean = (step_a + out_strobe_e - out_hold_e)/2
let decision_clean = (decision_a + sout_strobe_e - sout_hold_e)/2
let full_in = -stage_gain*(out_strobe_c - out_hold_c - step_clean)
let full_vcm = -stage_gain*(out_strobe_d - out_hold_d - step_clean)
let eps_in = (sout_strobe_c - sout_hold_c - decision_clean)/full_in
let eps_vcm = (sout_strobe_d - sout_hold_d - decision_clean)/full_vcm

let cin = $out_per_volt/$charge_gain
let cin_pf = cin*1e12
let charge_gain_v_per_fc = $charge_gain*1e-15
let charge_gain_cal_v_per_fc = gain_cal/$excitation*1e-15
let charge_gain_sout_v_per_fc = gain_sout/$excitation*1e-15
let gain_ac_mv_per_ff = $excitation*$charge_gain*1e-12
let gain_cal_mv_per_ff = gain_cal*1e-12
let gain_sout_mv_per_ff = gain_sout*1e-12
let stage_gain_ac = $stage_gain_ac
let step_a_mv = step_a*1e3
let decision_a_mv = decision_a*1e3
let decision_repeat_mv = (sout_strobe_e - sout_hold_e - decision_a)*1e3
let out_offset_mv = $out_offset*1e3
let sout_offset_mv = $sout_offset*1e3
let excitation_v = $excitation
let preamp_gain = $preamp_gain
let sense_f3db_hz = $sense_f3db
let stage_f3db_hz = $stage_f3db
let pair_gm_us = $pair_gm*1e6
let pair_current_ua = $pair_current*1e6
let frozen_per_in = $out_per_volt
let frozen_time_ns = (500n - reset_delay)*1e9
let reference_time_ns = (500n - reference_delay)*1e9
let stage_open_ns = (reference_delay - reset_delay)*1e9
let full_in_mv = full_in*1e3
let full_vcm_mv = full_vcm*1e3
let eps_in_signed_pct = eps_in*100
let eps_vcm_signed_pct = eps_vcm*100
let eps_in_pct = abs(eps_in)*100
let eps_vcm_pct = abs(eps_vcm)*100
print cin_pf charge_gain_v_per_fc charge_gain_cal_v_per_fc charge_gain_sout_v_per_fc gain_ac_mv_per_ff gain_cal_mv_per_ff gain_sout_mv_per_ff
print stage_gain stage_gain_ac step_a_mv decision_a_mv decision_repeat_mv out_offset_mv sout_offset_mv
print excitation_v preamp_gain sense_f3db_hz stage_f3db_hz pair_gm_us pair_current_ua frozen_per_in
print frozen_time_ns reference_time_ns stage_open_ns full_in_mv full_vcm_mv eps_in_signed_pct eps_vcm_signed_pct eps_in_pct eps_vcm_pct
print cin_pf charge_gain_v_per_fc charge_gain_cal_v_per_fc charge_gain_sout_v_per_fc gain_ac_mv_per_ff gain_cal_mv_per_ff gain_sout_mv_per_ff stage_gain stage_gain_ac step_a_mv decision_a_mv decision_repeat_mv out_offset_mv sout_offset_mv excitation_v preamp_gain sense_f3db_hz stage_f3db_hz pair_gm_us pair_current_ua frozen_per_in frozen_time_ns reference_time_ns stage_open_ns full_in_mv full_vcm_mv eps_in_signed_pct eps_vcm_signed_pct eps_in_pct eps_vcm_pct > noise_figures.txt
.endc
.end
