* cal: whole channel calibrating from reset, SAR logic through d_cosim

.include ../spice/wicaptrim.spice
.include mems.spice

.param mismatch_pf=0.6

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

* time-step guard: breakpoints every 1 ns for 60 ns after each clock edge
* Every phase edge, code change and strobe falls in these windows at every corner
* (3 td is 45 ns at ss_cold). A breakpoint restarts the step at a tenth of the
* gap, so steps there stay near 0.4 ns or shorter. The source drives only its
* own resistor.
vstep tstep 0 pwl(0 0 1000n 0m 1001n 1m 1002n 0m 1003n 1m 1004n 0m 1005n 1m 1006n 0m 1007n 1m
+ 1008n 0m 1009n 1m 1010n 0m 1011n 1m 1012n 0m 1013n 1m 1014n 0m 1015n 1m 1016n 0m 1017n 1m 1018n 0m
+ 1019n 1m 1020n 0m 1021n 1m 1022n 0m 1023n 1m 1024n 0m 1025n 1m 1026n 0m 1027n 1m 1028n 0m 1029n 1m
+ 1030n 0m 1031n 1m 1032n 0m 1033n 1m 1034n 0m 1035n 1m 1036n 0m 1037n 1m 1038n 0m 1039n 1m 1040n 0m
+ 1041n 1m 1042n 0m 1043n 1m 1044n 0m 1045n 1m 1046n 0m 1047n 1m 1048n 0m 1049n 1m 1050n 0m 1051n 1m
+ 1052n 0m 1053n 1m 1054n 0m 1055n 1m 1056n 0m 1057n 1m 1058n 0m 1059n 1m 1060n 0m 1500n 0m 1501n 1m
+ 1502n 0m 1503n 1m 1504n 0m 1505n 1m 1506n 0m 1507n 1m 1508n 0m 1509n 1m 1510n 0m 1511n 1m 1512n 0m
+ 1513n 1m 1514n 0m 1515n 1m 1516n 0m 1517n 1m 1518n 0m 1519n 1m 1520n 0m 1521n 1m 1522n 0m 1523n 1m
+ 1524n 0m 1525n 1m 1526n 0m 1527n 1m 1528n 0m 1529n 1m 1530n 0m 1531n 1m 1532n 0m 1533n 1m 1534n 0m
+ 1535n 1m 1536n 0m 1537n 1m 1538n 0m 1539n 1m 1540n 0m 1541n 1m 1542n 0m 1543n 1m 1544n 0m 1545n 1m
+ 1546n 0m 1547n 1m 1548n 0m 1549n 1m 1550n 0m 1551n 1m 1552n 0m 1553n 1m 1554n 0m 1555n 1m 1556n 0m
+ 1557n 1m 1558n 0m 1559n 1m 1560n 0m 2000n 0m) r=1000n
rstep tstep 0 1k

* reset released between clock edges, after two resets at full supply; START held low
vrst rsts 0 pwl(0 0 2.8u 0 2.802u {vdd})
rrst rsts rstn 1k
crst rstn 0 10f
vstart starts 0 0
rstart starts start 1k
cstart start 0 10f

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

xchan VDD 0 IBIAS CLK SIGN C5 C4 C3 C2 C1 C0 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 SCK CMP EXP EXN IN wicaptrim

* DONE comes at the 19th SCK edge (21.5 us); the cycle after it is the residual
* cycle, and the next one is the test cycle with 10 fF added
vtest test 0 pwl(0 0 22.7u 0 22.702u 1 23.7u 1 23.702u 0)
xsensor EXP EXN IN test 0 mems dcpf={mismatch_pf}

* XSPICE bridges drop trtol to 1 and triple the time points; the analog LTE check
* is what sets the step here, so the usual 7 is restored
.option xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsup) VDD IN SCK rstn done test
save sign_s c5_s c4_s c3_s c2_s c1_s c0_s f9_s f8_s f7_s f6_s f5_s f4_s f3_s f2_s f1_s f0_s
save xchan.out xchan.phr xchan.phx xchan.stb xchan.xamp.xcore.VCM
tran 5n 23.8u
meas tran isup avg i(vsup) from=2.8u to=21.5u
let idd_ua = -isup*1e6
print idd_ua

* final codes, read in the residual cycle
let half = v(VDD)/2
let sign_bit = v(sign_s) gt half
let coarse_code = 32*(v(c5_s) gt half) + 16*(v(c4_s) gt half) + 8*(v(c3_s) gt half) + 4*(v(c2_s) gt half) + 2*(v(c1_s) gt half) + (v(c0_s) gt half)
let fine_code = 512*(v(f9_s) gt half) + 256*(v(f8_s) gt half) + 128*(v(f7_s) gt half) + 64*(v(f6_s) gt half) + 32*(v(f5_s) gt half) + 16*(v(f4_s) gt half) + 8*(v(f3_s) gt half) + 4*(v(f2_s) gt half) + 2*(v(f1_s) gt half) + (v(f0_s) gt half)
meas tran code_sign find sign_bit at=22.3u
meas tran code_coarse find coarse_code at=22.3u
meas tran code_fine find fine_code at=22.3u
let out = v(xchan.out)
let phr = v(xchan.phr)
let phx = v(xchan.phx)
let stb = v(xchan.stb)
let sck = v(SCK)
* IN is judged against the held VCM, since that difference is what the reset freezes
let vcm = v(xchan.xamp.xcore.VCM)
let in = v(IN) - vcm
wrdata cal.txt out phr phx stb test sck rstn done in vcm
.endc
.end
