* stage: gain, settling, linear range and rail recovery of the gain stage in the channel

.include ../spice/wicaptrim.spice

* rail sets the coarse MSB in slots 3 and 5 of the first run
.param rail=1

* sensor of mems.spice with a bank of test capacitors on each half
* A control at k volts closes the first k switches of its bank, so 0 to 5 V
* add 0, 2, 5, 10, 15 and 20 fF to that half.
.subckt mems_bank EXP EXN IN TESTP TESTN VSS params: dcpf=0
rp EXP ep 2k
rn EXN en 2k
cp ep IN {1p + dcpf*0.5p}
cn en IN {1p - dcpf*0.5p}
cpad IN VSS 1p

* positive half
sp1 ep tp1 TESTP VSS swbank1
cp1 tp1 IN 2f
sp2 ep tp2 TESTP VSS swbank2
cp2 tp2 IN 3f
sp3 ep tp3 TESTP VSS swbank3
cp3 tp3 IN 5f
sp4 ep tp4 TESTP VSS swbank4
cp4 tp4 IN 5f
sp5 ep tp5 TESTP VSS swbank5
cp5 tp5 IN 5f

* negative half
sn1 en tn1 TESTN VSS swbank1
cn1 tn1 IN 2f
sn2 en tn2 TESTN VSS swbank2
cn2 tn2 IN 3f
sn3 en tn3 TESTN VSS swbank3
cn3 tn3 IN 5f
sn4 en tn4 TESTN VSS swbank4
cn4 tn4 IN 5f
sn5 en tn5 TESTN VSS swbank5
cn5 tn5 IN 5f

.model swbank1 sw vt=0.5 vh=0.1 ron=100 roff=1e12
.model swbank2 sw vt=1.5 vh=0.1 ron=100 roff=1e12
.model swbank3 sw vt=2.5 vh=0.1 ron=100 roff=1e12
.model swbank4 sw vt=3.5 vh=0.1 ron=100 roff=1e12
.model swbank5 sw vt=4.5 vh=0.1 ron=100 roff=1e12
.ends mems_bank

* supply and bias
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup VDD 1
ibias 0 IBIAS pwl(0 0 1u 10u)

* 1 MHz clock, 50 Ohm, 2 ns edges
vclk clks 0 pulse(0 {vdd} 1.5u 2n 2n 498n 1u)
rclk clks CLK 50

.param guard_delay=500n
.include step_guard.spice

* 1 ns breakpoints through the supply ramp, as in the span bench
vramp tramp 0 pulse(0 1m 0 1n 1n 0 2n 500)
rramp tramp 0 1k

* Slot k is the sense half-cycle from the clock rise at k + 0.5 us to its
* strobe at k + 1 us. Codes and test capacitors change 40 ns into the reset
* before it, inside the step guard's window.
*   slots 1 and 2   start-up, every test capacitor precharged in slot 2's reset
*   slot 3          coarse MSB with SIGN low (OUT low, SOUT high) when rail=1
*   slot 4          balanced, the recovery cycle after slot 3
*   slot 5          coarse MSB with SIGN high (OUT high, SOUT low) when rail=1
*   slot 6          balanced, the recovery cycle after slot 5
*   slot 7          balanced
*   slots 8 to 17   +2, -2, +5, -5, +10, -10, +15, -15, +20 and -20 fF

* codes: coarse off but for the MSB, fine at midscale
vzero zero 0 0
vhigh high 0 {vdd}
vmsb msbsrc 0 pwl(0 0 3.04u 0 3.042u {rail*vdd} 4.04u {rail*vdd} 4.042u 0
+ 5.04u 0 5.042u {rail*vdd} 6.04u {rail*vdd} 6.042u 0)
vsign signsrc 0 pwl(0 0 5.04u 0 5.042u {vdd} 6.04u {vdd} 6.042u 0)
rsign signsrc SIGN 1k
rc5 msbsrc C5 1k
rc4 zero C4 1k
rc3 zero C3 1k
rc2 zero C2 1k
rc1 zero C1 1k
rc0 zero C0 1k
rf9 high F9 1k
rf8 zero F8 1k
rf7 zero F7 1k
rf6 zero F6 1k
rf5 zero F5 1k
rf4 zero F4 1k
rf3 zero F3 1k
rf2 zero F2 1k
rf1 zero F1 1k
rf0 zero F0 1k
csck SCK 0 10f
ccmp CMP 0 10f

xchan VDD 0 IBIAS CLK SIGN C5 C4 C3 C2 C1 C0 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 SCK CMP EXP EXN IN SOUT wicaptrim
* readout pin, loaded by the input of the hub's converter buffer
csout SOUT 0 20f

* test steps
* A bank capacitor's free plate floats until its switch first closes. Closing
* every switch once in slot 2's reset sets those plates to the rest level of
* their half, so that no later closing kicks IN.
vtestp testp 0 pwl(0 0 2.04u 0 2.042u 5 2.25u 5 2.252u 0
+ 8.04u 0 8.042u 1 9.04u 1 9.042u 0 10.04u 0 10.042u 2 11.04u 2 11.042u 0
+ 12.04u 0 12.042u 3 13.04u 3 13.042u 0 14.04u 0 14.042u 4 15.04u 4 15.042u 0
+ 16.04u 0 16.042u 5 17.04u 5 17.042u 0)
vtestn testn 0 pwl(0 0 2.04u 0 2.042u 5 2.25u 5 2.252u 0
+ 9.04u 0 9.042u 1 10.04u 1 10.042u 0 11.04u 0 11.042u 2 12.04u 2 12.042u 0
+ 13.04u 0 13.042u 3 14.04u 3 14.042u 0 15.04u 0 15.042u 4 16.04u 4 16.042u 0
+ 17.04u 0 17.042u 5)
xsensor EXP EXN IN testp testn 0 mems_bank dcpf=0

.control
set num_threads=1
save VDD xchan.out SOUT xchan.stb
setplot const
let railed_step = vector(18)*0
let railed_out = vector(18)*0
let railed_sout = vector(18)*0
let sout_step = vector(18)*0
let out_step = vector(18)*0
let strobe_sout = vector(18)*0
let movement = vector(18)*0
let drift = vector(18)*0

* Each slot's step is taken as the comparator sees it, from 1 ns before the
* STB fall, where its hold switch opens, to 1 ns before the strobe.
foreach run 1 0
  alterparam rail=$run
  reset
  if $run = 1
    tran 5n 7.05u
    let last = 6
  else
    tran 5n 18.05u
    let last = 17
  end
  let half = 0.5*v(VDD)[length(v(VDD))-1]
  let k = 1
  while k le last
    let from_hold = (k + 0.3)*1u
    let from_strobe = (k + 0.8)*1u
    meas tran thold when v(xchan.stb)=$&half fall=1 td=$&from_hold
    meas tran tstrobe when v(xchan.stb)=$&half rise=1 td=$&from_strobe
    let at_hold = thold - 1n
    let at_strobe = tstrobe - 1n
    let at_early = tstrobe - 51n
    meas tran sout_hold find v(SOUT) at=$&at_hold
    meas tran sout_strobe find v(SOUT) at=$&at_strobe
    meas tran sout_early find v(SOUT) at=$&at_early
    meas tran out_hold find v(xchan.out) at=$&at_hold
    meas tran out_strobe find v(xchan.out) at=$&at_strobe
    meas tran sout_high max v(SOUT) from=$&at_early to=$&at_strobe
    meas tran sout_low min v(SOUT) from=$&at_early to=$&at_strobe
    if $run = 1
      let const.railed_step[k] = sout_strobe - sout_hold
      let const.railed_out[k] = out_strobe
      let const.railed_sout[k] = sout_strobe
    else
      let const.sout_step[k] = sout_strobe - sout_hold
      let const.out_step[k] = out_strobe - out_hold
      let const.strobe_sout[k] = sout_strobe
      let const.movement[k] = sout_high - sout_low
      let const.drift[k] = sout_strobe - sout_early
    end
    let k = k + 1
  end
  setplot const
end

* gain from the +2 and -2 fF slots against each other, with their mean as the
* zero-signal step of the slots that follow
* The balanced step moves by 0.1 to 0.6 mV from slot to slot with the history
* before it, up to 2 % of a 2 fF step taken against a single balanced slot.
let zero = (sout_step[8] + sout_step[9])/2
let gain = (sout_step[8] - sout_step[9])/4
let out_gain = abs(out_step[8] - out_step[9])/4
let gain_mv_ff = 1e3*gain
let out_gain_mv_ff = 1e3*out_gain

* settling in the +-10 fF slots, also without the part that the balanced slot shares
let settle = movement[12]
if movement[13] gt settle
  let settle = movement[13]
end
let settle_af = 1e3*settle/gain
let settle_balanced_af = 1e3*movement[7]/gain
let settle_signal_af = 1e3*abs(drift[12] - drift[13])/2/gain

* recovery: slots 4 and 6 after the railed slots, against the same slots without them
let recovery_low_af = 1e3*(railed_step[4] - sout_step[4])/gain
let recovery_high_af = 1e3*(railed_step[6] - sout_step[6])/gain
let recovery_af = abs(recovery_low_af)
if abs(recovery_high_af) gt recovery_af
  let recovery_af = abs(recovery_high_af)
end
let rail_out_low_v = railed_out[3]
let rail_sout_high_v = railed_sout[3]
let rail_out_high_v = railed_out[5]
let rail_sout_low_v = railed_sout[5]

* linear range: the largest size up to which every step keeps its gain within 2 %
compose sizes values 2 5 10 15 20
let linear_pos_ff = 0
let linear_neg_ff = 0
let sout_high_v = strobe_sout[7]
let sout_low_v = strobe_sout[7]
let positive_ok = 1
let negative_ok = 1
let i = 0
while i lt 5
  let size = sizes[i]
  let slot_pos = 8 + 2*i
  let slot_neg = 9 + 2*i
  let signal_pos = sout_step[slot_pos] - zero
  let signal_neg = sout_step[slot_neg] - zero
  let signal_pos_mv = 1e3*signal_pos
  let signal_neg_mv = 1e3*signal_neg
  echo "signal_plus_{$&size}ff_mv = $&signal_pos_mv"
  echo "signal_minus_{$&size}ff_mv = $&signal_neg_mv"
  if positive_ok and (abs(signal_pos/(size*gain) - 1) le 0.02)
    let linear_pos_ff = size
    let sout_high_v = strobe_sout[slot_pos]
  else
    let positive_ok = 0
  end
  if negative_ok and (abs(-signal_neg/(size*gain) - 1) le 0.02)
    let linear_neg_ff = size
    let sout_low_v = strobe_sout[slot_neg]
  else
    let negative_ok = 0
  end
  let i = i + 1
end

echo "gain_mv_ff = $&gain_mv_ff"
echo "out_gain_mv_ff = $&out_gain_mv_ff"
echo "settle_af = $&settle_af"
echo "settle_balanced_af = $&settle_balanced_af"
echo "settle_signal_af = $&settle_signal_af"
echo "linear_pos_ff = $&linear_pos_ff"
echo "linear_neg_ff = $&linear_neg_ff"
echo "sout_high_v = $&sout_high_v"
echo "sout_low_v = $&sout_low_v"
echo "recovery_low_af = $&recovery_low_af"
echo "recovery_high_af = $&recovery_high_af"
echo "recovery_af = $&recovery_af"
echo "rail_out_low_v = $&rail_out_low_v"
echo "rail_sout_high_v = $&rail_sout_high_v"
echo "rail_out_high_v = $&rail_out_high_v"
echo "rail_sout_low_v = $&rail_sout_low_v"
.endc
.end
