* fine: R-2R ladder with charge-transfer drivers and Coff

.subckt fine VDD VSS PHX F9 F8 F7 F6 F5 F4 F3 F2 F1 F0 IN

* leg inputs: the code in PHX, code 512 otherwise, so Coff moves only by the code's share
xsel8 s8 PHX F8 VDD VSS sg13g2_nand2_1
xsel7 s7 PHX F7 VDD VSS sg13g2_nand2_1
xsel6 s6 PHX F6 VDD VSS sg13g2_nand2_1
xsel5 s5 PHX F5 VDD VSS sg13g2_nand2_1
xsel4 s4 PHX F4 VDD VSS sg13g2_nand2_1
xsel3 s3 PHX F3 VDD VSS sg13g2_nand2_1
xsel2 s2 PHX F2 VDD VSS sg13g2_nand2_1
xsel1 s1 PHX F1 VDD VSS sg13g2_nand2_1
xsel0 s0 PHX F0 VDD VSS sg13g2_nand2_1
* MSB leg is high outside PHX: its input is PHX and not F9
xsel9 s9 F9 PHX VDD VSS sg13g2_nor2b_1
* termination leg: same driver held low, so every 2R carries one driver's resistance
xtie st VDD VSS sg13g2_tiehi

* leg drivers from the rails, 52 to 64 Ohm in every 2R leg at tt
* The series units are 0.25 um longer than the leg units to carry half of that
* resistance, so the 2:1 ratio holds and the MSB is not left 0.2 LSB short.
xmp9 leg9 s9 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmn9 leg9 s9 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmp8 leg8 s8 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmn8 leg8 s8 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmp7 leg7 s7 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmn7 leg7 s7 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmp6 leg6 s6 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmn6 leg6 s6 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmp5 leg5 s5 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmn5 leg5 s5 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmp4 leg4 s4 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmn4 leg4 s4 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmp3 leg3 s3 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmn3 leg3 s3 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmp2 leg2 s2 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmn2 leg2 s2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmp1 leg1 s1 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmn1 leg1 s1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmp0 leg0 s0 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmn0 leg0 s0 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmpt legt st VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmnt legt st VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* ladder: unit R 50 kOhm (384 um of 2 um rppd), legs are two units in series
* Units of 0.5 um matched to 0.15 %, which gave up to 1.9 LSB of DNL at the MSB in
* the mismatch samples. At 2 um they match to 0.06 %, and the RC of a unit, which
* sets the ladder's settling, stays that of the 0.5 um unit of the same length.
xr0a n0 r0 VSS rppd w=2u l=384u
xr0b r0 leg0 VSS rppd w=2u l=384u
xr1a n1 r1 VSS rppd w=2u l=384u
xr1b r1 leg1 VSS rppd w=2u l=384u
xr2a n2 r2 VSS rppd w=2u l=384u
xr2b r2 leg2 VSS rppd w=2u l=384u
xr3a n3 r3 VSS rppd w=2u l=384u
xr3b r3 leg3 VSS rppd w=2u l=384u
xr4a n4 r4 VSS rppd w=2u l=384u
xr4b r4 leg4 VSS rppd w=2u l=384u
xr5a n5 r5 VSS rppd w=2u l=384u
xr5b r5 leg5 VSS rppd w=2u l=384u
xr6a n6 r6 VSS rppd w=2u l=384u
xr6b r6 leg6 VSS rppd w=2u l=384u
xr7a n7 r7 VSS rppd w=2u l=384u
xr7b r7 leg7 VSS rppd w=2u l=384u
xr8a n8 r8 VSS rppd w=2u l=384u
xr8b r8 leg8 VSS rppd w=2u l=384u
xr9a n9 r9 VSS rppd w=2u l=384u
xr9b r9 leg9 VSS rppd w=2u l=384u
xrta n0 rt VSS rppd w=2u l=384u
xrtb rt legt VSS rppd w=2u l=384u
xrs0 n0 n1 VSS rppd w=2u l=384.25u
xrs1 n1 n2 VSS rppd w=2u l=384.25u
xrs2 n2 n3 VSS rppd w=2u l=384.25u
xrs3 n3 n4 VSS rppd w=2u l=384.25u
xrs4 n4 n5 VSS rppd w=2u l=384.25u
xrs5 n5 n6 VSS rppd w=2u l=384.25u
xrs6 n6 n7 VSS rppd w=2u l=384.25u
xrs7 n7 n8 VSS rppd w=2u l=384.25u
xrs8 n8 n9 VSS rppd w=2u l=384.25u

* output load of 4R/3 to each rail: swing 0.4 VDD about 0.5 VDD, Thevenin 20 kOhm
xrat n9 VDD VSS rppd w=2u l=512u
xrab n9 VSS VSS rppd w=2u l=512u
* estimated wire load of the ladder output
Cwout n9 VSS 10f

* Coff 240 fF (12.6 um square), top plate on IN
xcoff IN n9 cap_cmim w=12.6u l=12.6u

.ends fine
