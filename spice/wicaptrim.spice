* wicaptrim: capacitive MEMS readout channel with start-up mismatch trim

.subckt wicaptrim VDD VSS IBIAS CLK SIGN C5 C4 C3 C2 C1 C0 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 SCK CMP EXP EXN IN SOUT

* logic inputs
xbclk clk_i CLK VDD VSS sg13g2_buf_1
xbsign sign_i SIGN VDD VSS sg13g2_buf_1
xbc5 c5_i C5 VDD VSS sg13g2_buf_1
xbc4 c4_i C4 VDD VSS sg13g2_buf_1
xbc3 c3_i C3 VDD VSS sg13g2_buf_1
xbc2 c2_i C2 VDD VSS sg13g2_buf_1
xbc1 c1_i C1 VDD VSS sg13g2_buf_1
xbc0 c0_i C0 VDD VSS sg13g2_buf_1
xbf9 f9_i F9 VDD VSS sg13g2_buf_1
xbf8 f8_i F8 VDD VSS sg13g2_buf_1
xbf7 f7_i F7 VDD VSS sg13g2_buf_1
xbf6 f6_i F6 VDD VSS sg13g2_buf_1
xbf5 f5_i F5 VDD VSS sg13g2_buf_1
xbf4 f4_i F4 VDD VSS sg13g2_buf_1
xbf3 f3_i F3 VDD VSS sg13g2_buf_1
xbf2 f2_i F2 VDD VSS sg13g2_buf_1
xbf1 f1_i F1 VDD VSS sg13g2_buf_1
xbf0 f0_i F0 VDD VSS sg13g2_buf_1

* logic outputs
xbsck SCK sck_i VDD VSS sg13g2_buf_2
* the gain stage inverts, so CMP is taken from the comparator through an inverter
xbcmp CMP cmp_i VDD VSS sg13g2_inv_2

* channel
xph VDD VSS clk_i PHR PHRB PHX STB sck_i PHS PHSB IBTIM phases
xamp VDD VSS IBIAS IN OUT PHR PHRB IBCMP VREF IBTIM chargeamp
xcoarse VDD VSS PHX sign_i c5_i c4_i c3_i c2_i c1_i c0_i IN EXP EXN coarse
xfine VDD VSS PHX f9_i f8_i f7_i f6_i f5_i f4_i f3_i f2_i f1_i f0_i IN fine
xstage VDD VSS IBIAS VREF OUT PHS PHSB SOUT cdsstage
xcmp VDD VSS IBCMP SOUT PHR PHRB STB cmp_i comparator

* supply decoupling, 20 pF of MIM
* Without it the bench's 1 Ohm supply path leaves VDD with no capacitance of its
* own, and the transient stalled at clock edges with trouble on VDD.
xcdec1 VDD VSS cap_cmim w=57.7u l=57.7u
xcdec2 VDD VSS cap_cmim w=57.7u l=57.7u
xcdec3 VDD VSS cap_cmim w=57.7u l=57.7u
xcdec4 VDD VSS cap_cmim w=57.7u l=57.7u

* estimated wire loads between the blocks
CwIN IN VSS 50f
CwOUT OUT VSS 20f
CwSOUT SOUT VSS 20f

.ends wicaptrim
