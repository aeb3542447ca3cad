* chargeamp: switched-capacitor charge amplifier on a PMOS-input folded cascode

* The inverting gate has its own pin (GATE) so that the stab testbench can
* break the loop between IN and the gate; chargeamp below ties the two.
.subckt chargeamp_open VDD VSS IBIAS IN GATE OUT PHR PHRB IBCMP VREF IBTIM

* bias input and NMOS copies, 4 uA each, 5 uA each to the comparator and the
* phases block's timer
xmbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrefp VBP IBIAS VSS VSS sg13_lv_nmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmrefcp VCASP IBIAS VSS VSS sg13_lv_nmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmcmp IBCMP IBIAS VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtim IBTIM IBIAS VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS reference and its 4 uA copies
xmbp VBP VBP VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrefcn VCASN VBP VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrefbn VBN VBP VDD VDD sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* NMOS cascode bias: a cascode replica over 29 kOhm puts 0.12 V across the
* sinks, about all the room that OUT leaves them at ss_cold
xrcn VCASN cn VSS rppd w=1u l=111u
xmcn cn cn VSS VSS sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* sink bias from a replica sink at the same drain voltage as the real ones
xmsinkr sr VBN VSS VSS sg13_lv_nmos w=18u l=2u ng=2 as=6.12p ad=6.12p ps=36.68u pd=36.68u
xmcasr VBN VCASN sr VSS sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* PMOS cascode bias, 0.19 V across the mirror devices
xrcp1 VDD rcp1 VSS rppd w=1u l=46u
xrcp2 rcp1 rcp2 VSS rppd w=1u l=46u
xrcp3 rcp2 rcp3 VSS rppd w=1u l=46u
xrcp4 rcp3 cp VSS rppd w=1u l=46u
xmcp VCASP VCASP cp VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* input pair in weak inversion, 12 uA a side for 270 uS, wells on the
* common source for headroom. Little current per side keeps the sinks small,
* and their output conductance is what limits the gain.
xmtail tail VBP VDD VDD sg13_lv_pmos w=48u l=1u ng=6 as=16.32p ad=16.32p ps=96.68u pd=96.68u
xm1 f1 VCM tail tail sg13_lv_pmos w=60u l=0.5u ng=6 as=20.4p ad=20.4p ps=120.68u pd=120.68u
xm2 f2 GATE tail tail sg13_lv_pmos w=60u l=0.5u ng=6 as=20.4p ad=20.4p ps=120.68u pd=120.68u

* folding sinks (18 uA) and NMOS cascodes (6 uA)
xm3 f1 VBN VSS VSS sg13_lv_nmos w=81u l=2u ng=9 as=27.54p ad=27.54p ps=162.68u pd=162.68u
xm4 f2 VBN VSS VSS sg13_lv_nmos w=81u l=2u ng=9 as=27.54p ad=27.54p ps=162.68u pd=162.68u
xm5 d1 VCASN f1 VSS sg13_lv_nmos w=24u l=1u ng=3 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xm6 OUT VCASN f2 VSS sg13_lv_nmos w=24u l=1u ng=3 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* cascoded PMOS mirror to the single-ended output
xm7 p1 d1 VDD VDD sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm8 p2 d1 VDD VDD sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm9 d1 VCASP p1 VDD sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm10 OUT VCASP p2 VDD sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* feedback capacitor, 160 fF
xcf IN OUT cap_cmim w=10.27u l=10.27u

* reset switch, about 3 kOhm at ss_cold to keep its pole far above the reset
* loop's crossover, with a half-size dummy on the summing node
xmrst IN PHR OUT VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrstd IN PHRB IN VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VCM string: ten 12 kOhm units, tap at 0.3 VDD through 25 kOhm, 10 uA
* The tap is also the gain stage's reference (VREF).
xrv1 VDD rv1 VSS rppd w=1u l=46u
xrv2 rv1 rv2 VSS rppd w=1u l=46u
xrv3 rv2 rv3 VSS rppd w=1u l=46u
xrv4 rv3 rv4 VSS rppd w=1u l=46u
xrv5 rv4 rv5 VSS rppd w=1u l=46u
xrv6 rv5 rv6 VSS rppd w=1u l=46u
xrv7 rv6 VREF VSS rppd w=1u l=46u
xrv8 VREF rv8 VSS rppd w=1u l=46u
xrv9 rv8 rv9 VSS rppd w=1u l=46u
xrv10 rv9 VSS VSS rppd w=1u l=46u

* VCM sampled in every PHR and held on 4 pF in PHX
xmvcm VREF PHR VCM VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvcmd VCM PHRB VCM VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcvcm VCM VSS cap_cmim w=51.6u l=51.6u

* estimated wire loads
Cwf1 f1 VSS 5f
Cwf2 f2 VSS 5f
Cwtail tail VSS 5f
CwVCM VCM VSS 5f
Cwgate GATE VSS 2f
.ends chargeamp_open

.subckt chargeamp VDD VSS IBIAS IN OUT PHR PHRB IBCMP VREF IBTIM
xcore VDD VSS IBIAS IN IN OUT PHR PHRB IBCMP VREF IBTIM chargeamp_open
.ends chargeamp
