* cdsstage: correlated-double-sampling gain stage between the charge amplifier and the comparator

* The OTA's inverting gate has its own pin (GATE) so that the stage_stab testbench
* can break the loop between the summing node and the gate; cdsstage below ties
* the two.
.subckt cdsstage_open VDD VSS IBIAS VREF OUT PHS PHSB SOUT SIN GATE

* bias, a 10 uA copy of IBIAS
xmbias pb IBIAS VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbp pb pb VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmtail stail pb VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* reference from the VCM string's tap
* 2 pF keeps the VCM switch's kicks off the stage's input and its kT/C, which
* the reference and the strobe sample apart, near 20 aF at the input.
xcref ref VSS cap_cmim w=36.5u l=36.5u
xrref VREF ref VSS rppd w=1u l=46u

* first stage: PMOS pair, 5 uA a side, wells on the common source
* Small gates, because their capacitance on the summing node divides the
* feedback factor and raises the stage's noise gain.
* The mirror's diode sits on the GATE side, so that with the inverting second
* stage GATE stays the inverting input.
xm1 n1 ref stail stail sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 dm GATE stail stail sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NMOS mirror load
xm3 dm dm VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 n1 dm VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stage: NMOS common source, about 21 uA from the bias mirror
* The two stages gain 54 to 55 dB together with SOUT at 0.3 VDD.
* L of 1 um keeps the gate small on n1, which sets the output pole.
xm6 SOUT n1 VSS VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm7 SOUT pb VDD VDD sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Miller compensation, 183 fF with 23 kOhm
* The comparator's hold capacitor and pair put about 0.5 pF on SOUT in reset,
* where the loop closes at unity. The resistor puts its zero near 45 MHz, on
* the output pole, so the reset loop keeps 70 degrees or more at 43 to 59 MHz.
xrz n1 nz VSS rppd w=0.5u l=45u
xcc nz SOUT cap_cmim w=11u l=11u

* sampling and feedback capacitors, 50 fF and 12.6 fF
* Small, because Cs loads OUT: the sense time constant sets how long the
* reference and the signal must wait, and the two must fit in half a cycle.
* A gain of 4 puts SOUT at 15 to 18 mV/fF, well inside its range at every corner.
xcs sin OUT cap_cmim w=5.75u l=5.75u
xcfs sin SOUT cap_cmim w=2.85u l=2.85u

* reset switch and half-size dummy
* The switch opens at the reference instant, after the comparator's hold, so
* its charge and the kT/C it freezes reach the decision. Both are divided by
* the gain at the input.
xmrst sin PHS SOUT VSS sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmrstd sin PHSB sin VSS sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire loads
Cwsin sin VSS 2f
Cwstail stail VSS 3f
Cwn1 n1 VSS 3f
.ends cdsstage_open

.subckt cdsstage VDD VSS IBIAS VREF OUT PHS PHSB SOUT
xcore VDD VSS IBIAS VREF OUT PHS PHSB SOUT sin sin cdsstage_open
.ends cdsstage
