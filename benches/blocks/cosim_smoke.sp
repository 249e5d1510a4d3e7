Trim search cosimulation smoke test

* STIMULUS
* Clock at 1 MHz, high is hold. Start is taken on the clock edge at 3 us.
Vclk clk_src 0 PULSE(0 1.2 0 1n 1n 499n 1u)
Rclk clk_src clk 50
Vrst rst_n 0 PWL(0 0 1.2u 0 1.201u 1.2)
Vstart start 0 PWL(0 0 2.5u 0 2.501u 1.2 3.5u 1.2 3.501u 0)
Vcmp cmp 0 PULSE(0 1.2 0.75u 1n 1n 1.5u 3.7u)

* BRIDGES
Aadc [cmp start rst_n clk] [d_cmp d_start d_rst_n d_clk] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6

* Run from the project root after make rtl, which builds the vvp file.
Asearch [d_cmp d_start d_rst_n d_clk] [d_done d_busy d_cmp_en d_swap d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] search
.model search d_cosim simulation="ivlng" sim_args=["build/rtl/trim_search_cosim.vvp"]

Adac [d_done d_busy d_cmp_en d_swap d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] [done busy cmp_en swap t5 t4 t3 t2 t1 t0] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n

* LOADS
Rdone done 0 1meg
Rbusy busy 0 1meg
Rcmp_en cmp_en 0 1meg
Rswap swap 0 1meg
Rt5 t5 0 1meg
Rt4 t4 0 1meg
Rt3 t3 0 1meg
Rt2 t2 0 1meg
Rt1 t1 0 1meg
Rt0 t0 0 1meg

.control
set num_threads=1
tran 10n 22u
let magnitude = (16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0)) / 1.2
let code = magnitude * (1 - 2*v(t5)/1.2)
meas tran busy_rise when v(busy)=0.6 rise=1
meas tran busy_fall when v(busy)=0.6 fall=1
meas tran done_rise when v(done)=0.6 rise=1
meas tran swap_rise when v(swap)=0.6 rise=1
meas tran swap_fall when v(swap)=0.6 fall=1
meas tran final_code find code at=21.8u
let busy_holds = (busy_fall - busy_rise) / 1u
echo "busy_holds = $&busy_holds"
echo "final_code = $&final_code"
let sample = 3.6u
while sample < 18u
  meas tran code_now find code at=$&sample
  meas tran cmp_now find v(cmp) at=$&sample
  echo "at $&sample code $&code_now cmp $&cmp_now"
  let sample = sample + 1u
end
.endc

.end
