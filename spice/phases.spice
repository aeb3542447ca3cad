* phases: reset, sense, strobe and logic clock from CLK, kit cells only

.subckt phases VDD VSS CLK PHR PHRB PHX STB SCK PHS PHSB ITIM

* input buffer and strobe
xckbuf ck CLK VDD VSS sg13g2_buf_1
xstb STB ck VDD VSS sg13g2_inv_2

* td taps: three delay cells, each loaded with about 800 fF of MIM, then a buffer
* that sharpens the tap. td is 5.4 ns at ff_hot, 8.3 ns at tt and 15 ns at ss_cold.
* Loading three cells costs far fewer devices than the eighteen bare cells that the
* same td would need, and the channel's transient time goes with the device count.
xdly1_1 t1_1 ck VDD VSS sg13g2_dlygate4sd3_1
xcd1_1 t1_1 VSS cap_cmim w=23u l=23u
xdly1_2 t1_2 t1_1 VDD VSS sg13g2_dlygate4sd3_1
xcd1_2 t1_2 VSS cap_cmim w=23u l=23u
xdly1_3 t1_3 t1_2 VDD VSS sg13g2_dlygate4sd3_1
xcd1_3 t1_3 VSS cap_cmim w=23u l=23u
xtap1 d1 t1_3 VDD VSS sg13g2_buf_1

xdly2_1 t2_1 d1 VDD VSS sg13g2_dlygate4sd3_1
xcd2_1 t2_1 VSS cap_cmim w=23u l=23u
xdly2_2 t2_2 t2_1 VDD VSS sg13g2_dlygate4sd3_1
xcd2_2 t2_2 VSS cap_cmim w=23u l=23u
xdly2_3 t2_3 t2_2 VDD VSS sg13g2_dlygate4sd3_1
xcd2_3 t2_3 VSS cap_cmim w=23u l=23u
xtap2 d2 t2_3 VDD VSS sg13g2_buf_1

xdly3_1 t3_1 d2 VDD VSS sg13g2_dlygate4sd3_1
xcd3_1 t3_1 VSS cap_cmim w=23u l=23u
xdly3_2 t3_2 t3_1 VDD VSS sg13g2_dlygate4sd3_1
xcd3_2 t3_2 VSS cap_cmim w=23u l=23u
xdly3_3 t3_3 t3_2 VDD VSS sg13g2_dlygate4sd3_1
xcd3_3 t3_3 VSS cap_cmim w=23u l=23u
xtap3 d3 t3_3 VDD VSS sg13g2_buf_1

* reset phase and its complement
xphr PHR d1 VDD VSS sg13g2_inv_2
xphrb PHRB d1 VDD VSS sg13g2_buf_2

* reference timer, from rise + td
* The gain stage takes its reference when the charge that the reset froze on IN
* has reached OUT, about three sense time constants after PHR falls. A 5 uA copy
* of the bias current charges 1.2 pF up to an inverter's threshold, about VDD/2,
* in about 140 ns. Supply and MIM spread cancel at ss_cold and ff_hot, where a
* chain of td taps would spread 2.8 times.
xmtref ITIM ITIM VDD VDD sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmtsrc trc ITIM VDD VDD sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xct trc VSS cap_cmim w=28.2u l=28.2u
xtdis tdis PHRB d2 VDD VSS sg13g2_nor2_1
xmtdis trc tdis VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrip1 trn trc VDD VSS sg13g2_inv_1
xtrip2 trip trn VDD VSS sg13g2_inv_1

* stage reset, fall + 2 td to the trip
* The timer is cleared from fall + 2 td, not from PHR's rise, so that PHX keeps
* its fall at fall + 2 td, after the reset has closed.
xphs PHS trip VDD VSS sg13g2_inv_2
xphsb PHSB trip VDD VSS sg13g2_buf_2

* sense phase, two delay cells after the trip to fall + 2 td
* The delay keeps the plates still until the stage's switch has opened.
xtripd1 tripd1 trip VDD VSS sg13g2_dlygate4sd3_1
xtripd2 tripd tripd1 VDD VSS sg13g2_dlygate4sd3_1
xphx PHX d2 tripd VDD VSS sg13g2_and2_2

* logic clock
xsck SCK d3 VDD VSS sg13g2_inv_2

.ends phases
