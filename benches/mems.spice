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
