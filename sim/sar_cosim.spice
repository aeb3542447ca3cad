wicaptrim_sar through d_cosim with a behavioural channel
* Run by `make cosim-test`, from build/tests, where the library is ../sim/sar_cosim.so

.param vdd=1.2
.param mismatch_first=437.3
.param mismatch_second=-612.9
.param mismatch_third=3300
.csparam vdd={vdd}

* SAR logic
.model sar d_cosim simulation="../sim/sar_cosim.so"
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

abridge_in [sck rstn start] [sck_d rstn_d start_d] to_logic
asar [sck_d rstn_d start_d cmp_d]
+ [done_d sat_d sign_d c5_d c4_d c3_d c2_d c1_d c0_d f9_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d] sar
abridge_out [done_d sat_d sign_d c5_d c4_d c3_d c2_d c1_d c0_d f9_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d]
+ [done sat sign c5 c4 c3 c2 c1 c0 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0] to_analog

* Clocks and controls
* STB rises 15 ns before SCK, as the strobe leads SCK by 3 td in the channel.
vsck sck_src 0 pulse(0 {vdd} 0.515u 2n 2n 498n 1u)
rsck sck_src sck 50
csck sck 0 50f
vstb stb_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rstb stb_src stb 50
cstb stb 0 50f
vrstn rstn_src 0 pwl(0 0 3.2u 0 3.202u {vdd})
rrstn rstn_src rstn 50
crstn rstn 0 50f
vstart start_src 0 pwl(0 0 24u 0 24.002u {vdd} 26u {vdd} 26.002u 0 46u 0 46.002u {vdd} 48u {vdd} 48.002u 0)
rstart start_src start 50
cstart start 0 50f

* Behavioural channel
* One volt at net stands for one fF of net positive capacitance: coarse 50 fF a unit, steered by SIGN,
* and fine 0.14 fF a code about 512. The third mismatch is beyond the coarse range, so SAT must rise.
* Expected codes (SIGN, coarse, fine): 1 8 245, then 0 12 604, then 1 63 0 with SAT.
vmismatch mismatch 0 pwl(0 {mismatch_first} 23u {mismatch_first} 23.01u {mismatch_second}
+ 45u {mismatch_second} 45.01u {mismatch_third})
bcoarse coarse_code 0 v = (32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / {vdd}
bfine fine_code 0 v = (512*v(f9) + 256*v(f8) + 128*v(f7) + 64*v(f6) + 32*v(f5) + 16*v(f4)
+ + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)) / {vdd}
bnet net 0 v = v(mismatch) + (1 - 2*v(sign)/{vdd}) * 50 * v(coarse_code) + 0.14 * (v(fine_code) - 512)
abridge_cmp [net] [net_positive] net_sign
.model net_sign adc_bridge in_low=0 in_high=0
abridge_stb [stb] [stb_d] to_logic
alatch net_positive stb_d null null cmp_d null latch
.model latch d_dff
abridge_cmp_out [cmp_d] [cmp] to_analog

.option noinit
.tran 2n 68u

.control
set num_threads=1
run

* SCK rising edges from the RST_N release or START to DONE
let threshold = vdd/2
meas tran t_release when v(rstn)=threshold rise=1
meas tran t_start_second when v(start)=threshold rise=1
meas tran t_start_third when v(start)=threshold rise=2
meas tran t_done_first when v(done)=threshold rise=1
meas tran t_done_second when v(done)=threshold rise=2
meas tran t_done_third when v(done)=threshold rise=3
let points = length(time)
let high = v(sck) gt threshold
let rising = (high[1,points-1] - high[0,points-2]) gt 0.5
let edge_time = time[1,points-1]
let first = rising * (edge_time gt t_release) * (edge_time le t_done_first)
let second = rising * (edge_time gt t_start_second) * (edge_time le t_done_second)
let edges_to_done = mean(first) * length(first)
let edges_start_to_done = mean(second) * length(second)
echo "edges_to_done = $&edges_to_done"
echo "edges_start_to_done = $&edges_start_to_done"

* Codes and residual (fF) after each search
foreach run first second third
  let sample = t_done_$run + 0.2u
  meas tran level_sign find v(sign) at=sample
  meas tran level_sat find v(sat) at=sample
  meas tran coarse_level find v(coarse_code) at=sample
  meas tran fine_level find v(fine_code) at=sample
  meas tran net_level find v(net) at=sample
  let sign_bit = level_sign / vdd
  let sat_bit = level_sat / vdd
  echo "sign_$run = $&sign_bit"
  echo "coarse_$run = $&coarse_level"
  echo "fine_$run = $&fine_level"
  echo "sat_$run = $&sat_bit"
  echo "residual_$run = $&net_level"
end
.endc

.end
