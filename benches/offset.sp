offset: held output with the inputs shorted, before and after the trim search
.include cells/core.spice
.include cells/sampler.spice
.param cm={vdd/2}

* SOLVER
* This deck runs at reltol 2e-3. On 4c8be76 sample 6 at slow_hot took 99 CPU-s against 119 at 1e-3,
* with the same code and 0.03 uV apart. In steps of up to 25 ns, or at 3e-3, a sample stopped on
* "timestep too small". make offset-samples runs sixteen samples at every corner.
.options reltol=2e-3

* SUPPLY STEPS
* A part trimmed at 1.2 V is then held at 1.08 V and at 1.32 V, three conversions each, so the
* trim is shown to hold across the supply range. Other corners stop after the search.
.param resupply={abs(vdd - 1.2) < 1m ? 1 : 0}
.csparam resupply={resupply}
.csparam stoptime={resupply > 0.5 ? 25.1u : 19.1u}

* SUPPLY AND BIAS
* The run starts from empty capacitors and a 100 ns supply ramp (uic): the operating point in
* track fails to converge at slow_cold, with the CMFB node and the latches undetermined.
Vdd vdd 0 PWL(0 0 100n {vdd} 19.1u {vdd} 19.2u {resupply > 0.5 ? 1.08 : vdd} 22.1u {resupply > 0.5 ? 1.08 : vdd}
+ 22.2u {resupply > 0.5 ? 1.32 : vdd})
Ibias vdd ibias 2u

* CLOCK
Vunit unit 0 PULSE(0 1 500n 1n 1n 499n 1000n)
Bclk clk_source 0 V = v(unit) * v(vdd)
Rclk clk_source clk 50

* INPUTS SHORTED AT THE COMMON MODE
Vin in_source 0 {cm}
Rinp in_source inp 200
Rinn in_source inn 200

* TESTER
* Reset for the first microsecond. Start is taken at the 4.5 us edge; the search holds 14
* conversions and presents its code from the 18.5 us edge.
Vreset rst_n 0 PWL(0 0 1u 0 1.001u {vdd})
Vstart start 0 PWL(0 0 3.6u 0 3.601u {vdd} 4.7u {vdd} 4.701u 0)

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

.control
set num_threads=1
save vdd outp outn done trim5 trim4 trim3 trim2 trim1 trim0
tran 10n $&stoptime 0 10n uic
let held = v(outp) - v(outn)
let code = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / v(vdd) * (1 - 2*v(trim5)/v(vdd))

* BEFORE AND AFTER
meas tran before find held at=3.98u
meas tran after find held at=18.98u
meas tran finished find v(done) at=18.9u
meas tran supply find v(vdd) at=18.9u
meas tran final_code find code at=18.9u
let untrimmed_mv = abs(before) * 1000
echo "untrimmed_mv = $&untrimmed_mv"
echo "code = $&final_code"
if finished > 0.5*supply
  let trimmed_mv = abs(after) * 1000
  echo "trimmed_mv = $&trimmed_mv"
else
  echo "Error: the trim search has not finished by 18.9 us"
end
if resupply > 0.5
  meas tran low find held at=21.98u
  meas tran high find held at=24.98u
  meas tran low_supply find v(vdd) at=21.98u
  meas tran high_supply find v(vdd) at=24.98u
  let trimmed_low_mv = abs(low) * 1000
  let trimmed_high_mv = abs(high) * 1000
  echo "low_supply = $&low_supply"
  echo "high_supply = $&high_supply"
  echo "trimmed_low_mv = $&trimmed_low_mv"
  echo "trimmed_high_mv = $&trimmed_high_mv"
end
.endc
.end
