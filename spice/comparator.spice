* comparator: hold, resistively loaded preamp, StrongARM and NOR latch

.subckt comparator VDD VSS IBCMP INP PHR PHRB STB CMP

* bias, 5 uA diode and a 15 uA preamp tail
xmbias IBCMP IBCMP VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmtail1 cs IBCMP VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmtail2 cs IBCMP VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmtail3 cs IBCMP VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* hold gate, PHR and STB
* The hold opens at the clock's rise, td before PHR falls, because the charge
* amplifier's reset switch kicks OUT by tens of mV within 1 ns of the PHR fall.
* The dummy turns on one gate delay after the hold switch turns off.
xhold holdg PHR STB VDD VSS sg13g2_and2_1
xholdb holdgb holdg VDD VSS sg13g2_inv_1

* hold switch and half-size dummy
* L of 0.5 um keeps the threshold near 0.3 V at the 0.3 VDD level it passes
xmhold hold holdg INP VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdummy hold holdgb hold VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xchold hold VSS cap_cmim w=11.5u l=11.5u

* preamp pair, wells on the common source, two halves a side for a common centroid
xmina pa INP cs cs sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xminb pa INP cs cs sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmipa pb hold cs cs sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmipb pb hold cs cs sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* loads, about 50 kOhm, so the outputs rest near 0.37 V
xrloada pa VSS VSS rppd w=0.5u l=96u
xrloadb pb VSS VSS rppd w=0.5u l=96u

* kickback caps, about 200 fF a side
* Without them the StrongARM's turn-on lifts pa and pb by 0.12 V, which starves
* its input pair at ss_cold and adds 1.4 mV of offset through the hold node.
* The 10 ns time constant with the loads settles long before the strobe.
xcpa pa VSS cap_cmim w=11.5u l=11.5u
xcpb pb VSS cap_cmim w=11.5u l=11.5u

* StrongARM clock, evaluates from the strobe until PHR closes
* The reset is held off until PHR rises because its kickback through the
* preamp needs far longer than td to leave the hold capacitor.
* A tapered driver gives a sharp edge, which the decision time needs at ss_cold.
xsaclk1 saclk1 STB PHRB VDD VSS sg13g2_nand2_2
xsaclk2 saclk2 saclk1 VDD VSS sg13g2_inv_4
xsaclk3 saclkn saclk2 VDD VSS sg13g2_inv_16

* StrongARM, PMOS input, L of 0.3 um for speed
* tail, two 8 um halves
xmsat1 tail saclkn VDD VDD sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsat2 tail saclkn VDD VDD sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsaa da pa tail VDD sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsab db pb tail VDD sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsapa la lb da VDD sg13_lv_pmos w=7u l=0.3u as=2.38p ad=2.38p ps=14.68u pd=14.68u
xmsapb lb la db VDD sg13_lv_pmos w=7u l=0.3u as=2.38p ad=2.38p ps=14.68u pd=14.68u
xmsana la lb VSS VSS sg13_lv_nmos w=7u l=0.3u as=2.38p ad=2.38p ps=14.68u pd=14.68u
xmsanb lb la VSS VSS sg13_lv_nmos w=7u l=0.3u as=2.38p ad=2.38p ps=14.68u pd=14.68u

* reset to VSS
* Small switches: they have td to act, and wider ones load the outputs and
* kick them below VSS at the strobe. They are off while the pair decides, so
* their matching does not count.
xmrla la saclkn VSS VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrlb lb saclkn VSS VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrda da saclkn VSS VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrdb db saclkn VSS VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NOR latch holds the decision through the reset, when la and lb are both low
xsrq q la qb VDD VSS sg13g2_nor2_1
xsrqb qb lb q VDD VSS sg13g2_nor2_1

* output, a copy of the q gate
* CMP falls one gate after la and rises two gates after lb. A buffer on q
* took two gates more and missed strobe + 2 ns at ss_cold. The unused copy on
* lb keeps la and lb equally loaded.
xcmp CMP la qb VDD VSS sg13g2_nor2_1
xcmpb cmpb lb q VDD VSS sg13g2_nor2_1

.ends comparator
