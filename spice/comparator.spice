* comparator: hold, resistively loaded preamp, StrongARM and NOR latch

.subckt comparator VDD VSS IBCMP INP PHR PHRB STB CMP

* bias, 5 uA diode and a 15 uA preamp tail
xmbias IBCMP IBCMP VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmtail1 cs IBCMP VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmtail2 cs IBCMP VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmtail3 cs IBCMP VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* hold switch and half-size dummy
* L of 0.5 um keeps the threshold near 0.3 V at the 0.3 VDD level it passes
xmhold hold PHR INP VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdummy hold PHRB hold VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xchold hold VSS cap_cmim w=11.5u l=11.5u
* estimated wire load
Cwhold hold VSS 10f

* preamp pair, wells on the common source, two halves a side for a common centroid
xmina pa INP cs cs sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xminb pa INP cs cs sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmipa pb hold cs cs sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmipb pb hold cs cs sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* loads, about 50 kOhm, so the outputs rest near 0.37 V
xrloada pa VSS VSS rppd w=0.5u l=96u
xrloadb pb VSS VSS rppd w=0.5u l=96u

* StrongARM, PMOS input, evaluates from the strobe until PHR closes
* The reset is held off until PHR rises because its kickback through the
* preamp needs far longer than td to leave the hold capacitor.
xsaclk saclkn STB PHRB VDD VSS sg13g2_nand2_2
xmsat tail saclkn VDD VDD sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsaa da pa tail VDD sg13_lv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsab db pb tail VDD sg13_lv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsapa la lb da VDD sg13_lv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmsapb lb la db VDD sg13_lv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmsana la lb VSS VSS sg13_lv_nmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmsanb lb la VSS VSS sg13_lv_nmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* reset to VSS
xmrla la saclkn VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrlb lb saclkn VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrda da saclkn VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrdb db saclkn VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NOR latch holds the decision through the reset, when la and lb are both low
xsrq q la qb VDD VSS sg13g2_nor2_1
xsrqb qb lb q VDD VSS sg13g2_nor2_1
xcmp CMP q VDD VSS sg13g2_buf_1

.ends comparator
