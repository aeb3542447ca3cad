* channel with the SAR logic, supply, clock and reset, for the calibration decks

* supply and bias
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup VDD 1
ibias 0 IBIAS pwl(0 0 1u 10u)

* 1 MHz clock, 50 Ohm, 2 ns edges, starting once the supply ramp is over
* Each edge is four straight pieces, the same waveform as a pulse, so that every
* quarter of an edge is a breakpoint. The time step then restarts small as CLK
* crosses the input buffer's threshold, so Newton is not asked to take the whole
* strobe cascade in one long step, which is where the cal runs stopped.
vclk clks 0 pwl(0 0 1u 0 1.0005u {0.25*vdd} 1.001u {0.5*vdd} 1.0015u {0.75*vdd} 1.002u {vdd}
+ 1.5u {vdd} 1.5005u {0.75*vdd} 1.501u {0.5*vdd} 1.5015u {0.25*vdd} 1.502u 0 2u 0) r=1u
rclk clks CLK 50

.param guard_delay=0
.include step_guard.spice

* reset released between clock edges, after two resets at full supply
vrst rsts 0 pwl(0 0 2.8u 0 2.802u {vdd})
rrst rsts rstn 1k
crst rstn 0 10f

* SAR logic from its Verilator build; logic outputs reach the pins through 1 kOhm
.model sar d_cosim simulation="$ROOT/build/sim/sar_cosim.so"
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
abridge_in [SCK rstn start CMP] [sck_d rstn_d start_d cmp_d] to_logic
asar [sck_d rstn_d start_d cmp_d]
+ [done_d sat_d sign_d c5_d c4_d c3_d c2_d c1_d c0_d f9_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d] sar
abridge_out [done_d sat_d sign_d c5_d c4_d c3_d c2_d c1_d c0_d f9_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d]
+ [done sat sign_s c5_s c4_s c3_s c2_s c1_s c0_s f9_s f8_s f7_s f6_s f5_s f4_s f3_s f2_s f1_s f0_s] to_analog
rsign sign_s SIGN 1k
rc5 c5_s C5 1k
rc4 c4_s C4 1k
rc3 c3_s C3 1k
rc2 c2_s C2 1k
rc1 c1_s C1 1k
rc0 c0_s C0 1k
rf9 f9_s F9 1k
rf8 f8_s F8 1k
rf7 f7_s F7 1k
rf6 f6_s F6 1k
rf5 f5_s F5 1k
rf4 f4_s F4 1k
rf3 f3_s F3 1k
rf2 f2_s F2 1k
rf1 f1_s F1 1k
rf0 f0_s F0 1k
cdone done 0 10f
csat sat 0 10f

* logic inputs that the pins drive: the SAR's clock tree on SCK, one flop on CMP
csck SCK 0 20f
ccmp CMP 0 10f

xchan VDD 0 IBIAS CLK SIGN C5 C4 C3 C2 C1 C0 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 SCK CMP EXP EXN IN SOUT wicaptrim
* readout pin, loaded by the input of the hub's converter buffer
csout SOUT 0 20f
