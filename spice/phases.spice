* phases: reset, sense, strobe and logic clock from CLK, kit cells only

.subckt phases VDD VSS CLK PHR PHRB PHX STB SCK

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

* sense phase, rise + 3 td to fall + 2 td
xphx PHX d2 d3 VDD VSS sg13g2_and2_2

* logic clock
xsck SCK d3 VDD VSS sg13g2_inv_2

.ends phases
