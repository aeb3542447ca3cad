* noise_rc: one resistor's noise on 10 pF, the spectra of a noise bench run, the strobe's weight of 1

.temp 27
vsource a 0 dc 0 ac 1
rsource a b 100k
csource b 0 10p

.control
set num_threads=1
set filetype=binary
noise v(b) vsource dec 10 1k 10g 1
setplot previous
write noise_sense.raw
write noise_reset.raw
write noise_preamp.raw
ac dec 10 1k 10g
let strobe_weight = mag(v(a))^2
set wr_singlescale
set wr_vecnames
wrdata noise_strobe.txt strobe_weight
.endc
.end
