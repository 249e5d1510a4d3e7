stress: supply ramp, full-scale sine and a running trim search, every node saved
.include cells/core.spice
.include cells/sampler.spice

* SUPPLY AND BIAS
* Every node starts at 0 V (uic) and the supply ramps in 1 us.
Vdd vdd 0 PWL(0 0 1u {vdd})
Ibias vdd ibias 2u

* CLOCK
* Swings with the ramping supply, as the driving logic would.
Vunit unit 0 PULSE(0 1 500n 1n 1n 499n 1000n)
Bclk clk_source 0 V = v(unit) * v(vdd)
Rclk clk_source clk 50

* INPUT
* Full scale at 484.375 kHz, so alternate samples sit near opposite extremes and each track
* starts with the left plates about 0.55 V from the input (D5).
Binp inp_source 0 V = v(vdd)/2 + 0.275*sin(2*pi*484.375k*time)
Binn inn_source 0 V = v(vdd)/2 - 0.275*sin(2*pi*484.375k*time)
Rinp inp_source inp 200
Rinn inn_source inn 200

* TESTER
* Reset until 2 us, start taken at the 3.5 us edge. The search runs through 17.5 us.
Vreset rst_n 0 PWL(0 0 2u 0 2.001u {vdd})
Vstart start 0 PWL(0 0 2.6u 0 2.601u {vdd} 3.7u {vdd} 3.701u 0)

* SEARCH LOGIC IN ICARUS
* One threshold at VDD/2. Between two thresholds the bridge gives X, and Icarus counts 0 to X and
* X to 1 as two rising edges, which ran the search two steps a conversion.
Aadc [cmp start rst_n clk] [d_cmp d_start d_rst_n d_clk] to_digital
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
Asearch [d_cmp d_start d_rst_n d_clk] [d_done d_busy d_cmp_en d_swap d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_search_cosim.vvp"]
Adac [d_done d_busy d_cmp_en d_swap d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] [done busy cmp_en swap trim5 trim4 trim3 trim2 trim1 trim0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
XCdone done 0 cparasitic c=5f
XCbusy busy 0 cparasitic c=5f

* RATE
Vrate rate 0 0

* SAMPLER AND LOAD
Xsampler vdd 0 inp inn outp outn clk ibias rate trim5 trim4 trim3 trim2 trim1 trim0 swap cmp_en cmp sampler
XCloadp outp 0 cap_cmim w=25.8u l=25.8u
XCloadn outn 0 cap_cmim w=25.8u l=25.8u
XCcmp cmp 0 cparasitic c=20f

* STEPS
* Steps of 5 ns can step over the half-nanosecond peak on the gate pull-down's cascode when an
* input switch turns off. With fine=1 the deck stops at 1.6 us, in steps of at most 100 ps, and
* keeps the 150 ns around the turn-off at 1.5 us with the input near the top of its range.
* On the extraction of 4c8be76 at fast_cold, steps of 20 ps read 69.82 mV against 69.84 mV
* here, in 418 CPU-s against about 100.
.param fine=0
.csparam fine={fine}

.control
set num_threads=1
set filetype=binary
if fine > 0
  tran 5n 1.6u 1.45u 100p uic
  write stress.raw
  echo "simulated_us = 1.6"
else
  tran 5n 19u 0 5n uic
  write stress.raw
  echo "simulated_us = 19"
end
.endc
.end
