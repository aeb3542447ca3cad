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
