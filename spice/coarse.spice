* coarse: excitation and sensor strings, sensor drivers and sign-steered 6-bit MIM array

* excitation string: R, 4R, R gives HIGH = 5/6 VDD and LOW = 1/6 VDD
* unit 4.8 kOhm, so each tap sees 4 kOhm and the string draws 42 uA at 1.2 V
.subckt exstring VDD VSS HIGH LOW
xrtop VDD HIGH VSS rppd w=1u l=18u
xrmid1 HIGH m1 VSS rppd w=1u l=18u
xrmid2 m1 m2 VSS rppd w=1u l=18u
xrmid3 m2 m3 VSS rppd w=1u l=18u
xrmid4 m3 LOW VSS rppd w=1u l=18u
xrbot LOW VSS VSS rppd w=1u l=18u
* estimated wire loads of the two rails
CwHIGH HIGH VSS 20f
CwLOW LOW VSS 20f
.ends exstring

.subckt coarse VDD VSS PHX SIGN C5 C4 C3 C2 C1 C0 IN EXP EXN

* rails of the coarse plates
xexc VDD VSS VEXH VEXL exstring

* rails of the sensor drivers
* The sensor drivers take their own string. On shared rails the 0.7 pC that
* each half draws at PHX's rise moved VEXL by 0.15 V under the idle coarse
* plates, which carried it onto IN and railed OUT for tens of nanoseconds.
xsens VDD VSS VSH VSL exstring

* sensor drivers: EXP rests at VSL and EXN at VSH, both swap in PHX
xphxn phxn PHX VDD VSS sg13g2_inv_1
xphxb phxb PHX VDD VSS sg13g2_buf_1
* 1 pF half behind 2 kOhm: 200 Ohm or less keeps the driver out of the settling
xmpexp EXP phxn VSH VSH sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmnexp EXP phxn VSL VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpexn EXN phxb VSH VSH sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmnexn EXN phxb VSL VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* plate level = SIGN xor (PHX and bit); the driver inverts, so its input is the xnor
xsel5 g5 PHX C5 VDD VSS sg13g2_nand2_1
xsel4 g4 PHX C4 VDD VSS sg13g2_nand2_1
xsel3 g3 PHX C3 VDD VSS sg13g2_nand2_1
xsel2 g2 PHX C2 VDD VSS sg13g2_nand2_1
xsel1 g1 PHX C1 VDD VSS sg13g2_nand2_1
xsel0 g0 PHX C0 VDD VSS sg13g2_nand2_1
xpol5 d5 SIGN g5 VDD VSS sg13g2_xor2_1
xpol4 d4 SIGN g4 VDD VSS sg13g2_xor2_1
xpol3 d3 SIGN g3 VDD VSS sg13g2_xor2_1
xpol2 d2 SIGN g2 VDD VSS sg13g2_xor2_1
xpol1 d1 SIGN g1 VDD VSS sg13g2_xor2_1
xpol0 d0 SIGN g0 VDD VSS sg13g2_xor2_1

* plate drivers on the rails; NMOS bulks stay on VSS, PMOS wells sit on VEXH
* one size for all bits, since even 1.6 pF settles in under 1 ns
xmp5 p5 d5 VEXH VEXH sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn5 p5 d5 VEXL VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp4 p4 d4 VEXH VEXH sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn4 p4 d4 VEXL VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp3 p3 d3 VEXH VEXH sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn3 p3 d3 VEXL VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp2 p2 d2 VEXH VEXH sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn2 p2 d2 VEXL VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp1 p1 d1 VEXH VEXH sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn1 p1 d1 VEXL VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp0 p0 d0 VEXH VEXH sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn0 p0 d0 VEXL VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* unit capacitors, 50 fF each (5.72 um square, area and edge), top plates on IN
* bit k is 2^k units; the layout adds a ring of grounded dummies
xu5_0 IN p5 cap_cmim w=5.72u l=5.72u
xu5_1 IN p5 cap_cmim w=5.72u l=5.72u
xu5_2 IN p5 cap_cmim w=5.72u l=5.72u
xu5_3 IN p5 cap_cmim w=5.72u l=5.72u
xu5_4 IN p5 cap_cmim w=5.72u l=5.72u
xu5_5 IN p5 cap_cmim w=5.72u l=5.72u
xu5_6 IN p5 cap_cmim w=5.72u l=5.72u
xu5_7 IN p5 cap_cmim w=5.72u l=5.72u
xu5_8 IN p5 cap_cmim w=5.72u l=5.72u
xu5_9 IN p5 cap_cmim w=5.72u l=5.72u
xu5_10 IN p5 cap_cmim w=5.72u l=5.72u
xu5_11 IN p5 cap_cmim w=5.72u l=5.72u
xu5_12 IN p5 cap_cmim w=5.72u l=5.72u
xu5_13 IN p5 cap_cmim w=5.72u l=5.72u
xu5_14 IN p5 cap_cmim w=5.72u l=5.72u
xu5_15 IN p5 cap_cmim w=5.72u l=5.72u
xu5_16 IN p5 cap_cmim w=5.72u l=5.72u
xu5_17 IN p5 cap_cmim w=5.72u l=5.72u
xu5_18 IN p5 cap_cmim w=5.72u l=5.72u
xu5_19 IN p5 cap_cmim w=5.72u l=5.72u
xu5_20 IN p5 cap_cmim w=5.72u l=5.72u
xu5_21 IN p5 cap_cmim w=5.72u l=5.72u
xu5_22 IN p5 cap_cmim w=5.72u l=5.72u
xu5_23 IN p5 cap_cmim w=5.72u l=5.72u
xu5_24 IN p5 cap_cmim w=5.72u l=5.72u
xu5_25 IN p5 cap_cmim w=5.72u l=5.72u
xu5_26 IN p5 cap_cmim w=5.72u l=5.72u
xu5_27 IN p5 cap_cmim w=5.72u l=5.72u
xu5_28 IN p5 cap_cmim w=5.72u l=5.72u
xu5_29 IN p5 cap_cmim w=5.72u l=5.72u
xu5_30 IN p5 cap_cmim w=5.72u l=5.72u
xu5_31 IN p5 cap_cmim w=5.72u l=5.72u
xu4_0 IN p4 cap_cmim w=5.72u l=5.72u
xu4_1 IN p4 cap_cmim w=5.72u l=5.72u
xu4_2 IN p4 cap_cmim w=5.72u l=5.72u
xu4_3 IN p4 cap_cmim w=5.72u l=5.72u
xu4_4 IN p4 cap_cmim w=5.72u l=5.72u
xu4_5 IN p4 cap_cmim w=5.72u l=5.72u
xu4_6 IN p4 cap_cmim w=5.72u l=5.72u
xu4_7 IN p4 cap_cmim w=5.72u l=5.72u
xu4_8 IN p4 cap_cmim w=5.72u l=5.72u
xu4_9 IN p4 cap_cmim w=5.72u l=5.72u
xu4_10 IN p4 cap_cmim w=5.72u l=5.72u
xu4_11 IN p4 cap_cmim w=5.72u l=5.72u
xu4_12 IN p4 cap_cmim w=5.72u l=5.72u
xu4_13 IN p4 cap_cmim w=5.72u l=5.72u
xu4_14 IN p4 cap_cmim w=5.72u l=5.72u
xu4_15 IN p4 cap_cmim w=5.72u l=5.72u
xu3_0 IN p3 cap_cmim w=5.72u l=5.72u
xu3_1 IN p3 cap_cmim w=5.72u l=5.72u
xu3_2 IN p3 cap_cmim w=5.72u l=5.72u
xu3_3 IN p3 cap_cmim w=5.72u l=5.72u
xu3_4 IN p3 cap_cmim w=5.72u l=5.72u
xu3_5 IN p3 cap_cmim w=5.72u l=5.72u
xu3_6 IN p3 cap_cmim w=5.72u l=5.72u
xu3_7 IN p3 cap_cmim w=5.72u l=5.72u
xu2_0 IN p2 cap_cmim w=5.72u l=5.72u
xu2_1 IN p2 cap_cmim w=5.72u l=5.72u
xu2_2 IN p2 cap_cmim w=5.72u l=5.72u
xu2_3 IN p2 cap_cmim w=5.72u l=5.72u
xu1_0 IN p1 cap_cmim w=5.72u l=5.72u
xu1_1 IN p1 cap_cmim w=5.72u l=5.72u
xu0_0 IN p0 cap_cmim w=5.72u l=5.72u

.ends coarse
