trim: held output at codes 0, +1, -1, +31 and -31 with the inputs shorted
.include cells/core.spice
.include cells/sampler.spice
.param cm={vdd/2}

* SOLVER
* This deck runs at reltol 1e-3. Over the 8 runs the step moved by 1e-5 mV and the range by
* 0.006 mV at most against 1e-4, in about 40% of the time.
.options reltol=1e-3

* SUPPLY AND BIAS
* The run starts from empty capacitors and a 100 ns supply ramp (uic): the operating point in
* track fails to converge at slow_cold, with the CMFB node and the latches undetermined.
Vdd vdd 0 PWL(0 0 100n {vdd})
Ibias vdd ibias 2u

* CLOCK
Vclk clk_source 0 PULSE(0 {vdd} 500n 1n 1n 499n 1000n)
Rclk clk_source clk 50

* INPUTS SHORTED AT THE COMMON MODE
Vin in_source 0 {cm}
Rinp in_source inp 200
Rinn in_source inn 200

* CODES
* Code 0 for three warm-up conversions and the fourth, then +1, -1, +31 and -31, one conversion
* each. A code changes 100 ns into the track before its hold.
Vtrim5 trim5 0 PWL(0 0 5.1u 0 5.101u {vdd} 6.1u {vdd} 6.101u 0 7.1u 0 7.101u {vdd})
Vtrim4 trim4 0 PWL(0 0 6.1u 0 6.101u {vdd})
Vtrim3 trim3 0 PWL(0 0 6.1u 0 6.101u {vdd})
Vtrim2 trim2 0 PWL(0 0 6.1u 0 6.101u {vdd})
Vtrim1 trim1 0 PWL(0 0 6.1u 0 6.101u {vdd})
Vtrim0 trim0 0 PWL(0 0 4.1u 0 4.101u {vdd})
Vswap swap 0 0
Vcmpen cmp_en 0 0

* RATE
Vrate rate 0 0

* SAMPLER AND LOAD
Xsampler vdd 0 inp inn outp outn clk ibias rate trim5 trim4 trim3 trim2 trim1 trim0 swap cmp_en cmp sampler
XCloadp outp 0 cap_cmim w=25.8u l=25.8u
XCloadn outn 0 cap_cmim w=25.8u l=25.8u
XCcmp cmp 0 cparasitic c=20f

.control
set num_threads=1
save outp outn
tran 10n 8u 0 10n uic
let held = v(outp) - v(outn)

* HELD OUTPUT AT EACH CODE
meas tran zero find held at=3.98u
meas tran plus1 find held at=4.98u
meas tran minus1 find held at=5.98u
meas tran plus31 find held at=6.98u
meas tran minus31 find held at=7.98u
let step1_mv = (plus1 - minus1) / 2 * 1000
let step_mv = (plus31 - minus31) / 62 * 1000
let up = plus31 - zero
let down = zero - minus31
let range_mv = up * 1000
if down < up
  let range_mv = down * 1000
end
echo "step1_mv = $&step1_mv"
echo "step_mv = $&step_mv"
echo "range_mv = $&range_mv"
.endc
.end
