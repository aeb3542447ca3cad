* MEMS sensor model: two halves of 1 pF plus and minus dC/2, pad, switched test capacitor

.subckt mems EXP EXN IN TEST VSS params: dcpf=0
* electrode series resistance
rp EXP ep 2k
rn EXN en 2k
cp ep IN {1p + dcpf*0.5p}
cn en IN {1p - dcpf*0.5p}
cpad IN VSS 1p

* 10 fF in parallel with the positive half while TEST is high
stest ep tp TEST VSS swtest
ctest tp IN 10f
.model swtest sw vt=0.5 vh=0.1 ron=100 roff=1e12
.ends mems

* sensor whose mismatch steps from +1.5 pF to -0.6 pF when STEP rises
* Both halves keep 2 pF between them: 1.05 pF moves from the positive half to the negative one.
.subckt mems_step EXP EXN IN TEST STEP VSS
rp EXP ep 2k
rn EXN en 2k
cp ep IN 0.7p
cn en IN 0.25p
cpad IN VSS 1p

* moving part, on the positive half before STEP and on the negative half after it
spmove ep pm VSS STEP swmoveb
cpmove pm IN 1.05p
snmove en nm STEP VSS swmove
cnmove nm IN 1.05p
.model swmove sw vt=0.5 vh=0.1 ron=100 roff=1e12
* control taken as VSS - STEP, so this one closes while STEP is low
.model swmoveb sw vt=-0.5 vh=0.1 ron=100 roff=1e12

* 10 fF in parallel with the positive half while TEST is high
stest ep tp TEST VSS swtest
ctest tp IN 10f
.model swtest sw vt=0.5 vh=0.1 ron=100 roff=1e12
.ends mems_step

* sensor with a signal: binary switched capacitors of 2, 4, 8 and 16 fF on either half
* Each control pin (PBn on the positive half, NBn on the negative one) adds its
* capacitor while high, so one cycle's signal is any even value from -30 to +30 fF.
.subckt mems_signal EXP EXN IN TEST PB1 PB2 PB3 PB4 NB1 NB2 NB3 NB4 VSS params: dcpf=0
rp EXP ep 2k
rn EXN en 2k
cp ep IN {1p + dcpf*0.5p}
cn en IN {1p - dcpf*0.5p}
cpad IN VSS 1p

* 10 fF in parallel with the positive half while TEST is high
stest ep tp TEST VSS swsig
ctest tp IN 10f

* signal capacitors
sp1 ep p1 PB1 VSS swsig
cp1 p1 IN 2f
sp2 ep p2 PB2 VSS swsig
cp2 p2 IN 4f
sp3 ep p3 PB3 VSS swsig
cp3 p3 IN 8f
sp4 ep p4 PB4 VSS swsig
cp4 p4 IN 16f
sn1 en n1 NB1 VSS swsig
cn1 n1 IN 2f
sn2 en n2 NB2 VSS swsig
cn2 n2 IN 4f
sn3 en n3 NB3 VSS swsig
cn3 n3 IN 8f
sn4 en n4 NB4 VSS swsig
cn4 n4 IN 16f
.model swsig sw vt=0.5 vh=0.1 ron=100 roff=1e12
.ends mems_signal
