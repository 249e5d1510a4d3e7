model trim steps: held output at code 0 and at each magnitude bit of either sign, inputs shorted
* The model bench puts the corner's models and block netlists ahead of this deck.
.include cells/sampler.spice
.param cm={vdd/2}

* SOLVER
* reltol 3e-4, as in the SFDR record that the model is held to.
.options reltol=3e-4

* SUPPLY AND BIAS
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
* The circuit is still settling after the supply ramp: at typical, code 0 held 0.10 mV apart
* from the fifth conversion to the sixth, and 0.007 mV from the tenth to the eleventh. So the
* codes follow ten warm-up conversions, and each is read against code 0 interpolated between the
* conversions before and after them. The order is +1, +2, +4, +8, +16, -1, -2, -4, -8 and -16,
* one conversion each, and a code changes 100 ns into the track before its hold.
Vtrim5 trim5 0 PWL(0 0 16.1u 0 16.101u {vdd} 21.1u {vdd} 21.101u 0)
Vtrim4 trim4 0 PWL(0 0 15.1u 0 15.101u {vdd} 16.1u {vdd} 16.101u 0 20.1u 0 20.101u {vdd} 21.1u {vdd} 21.101u 0)
Vtrim3 trim3 0 PWL(0 0 14.1u 0 14.101u {vdd} 15.1u {vdd} 15.101u 0 19.1u 0 19.101u {vdd} 20.1u {vdd} 20.101u 0)
Vtrim2 trim2 0 PWL(0 0 13.1u 0 13.101u {vdd} 14.1u {vdd} 14.101u 0 18.1u 0 18.101u {vdd} 19.1u {vdd} 19.101u 0)
Vtrim1 trim1 0 PWL(0 0 12.1u 0 12.101u {vdd} 13.1u {vdd} 13.101u 0 17.1u 0 17.101u {vdd} 18.1u {vdd} 18.101u 0)
Vtrim0 trim0 0 PWL(0 0 11.1u 0 11.101u {vdd} 12.1u {vdd} 12.101u 0 16.1u 0 16.101u {vdd} 17.1u {vdd} 17.101u 0)
Vswap swap 0 0
Vcmpen cmp_en 0 0

* SAMPLER AND LOAD
Xsampler vdd 0 inp inn outp outn clk ibias trim5 trim4 trim3 trim2 trim1 trim0 swap cmp_en cmp sampler
XCloadp outp 0 cap_cmim w=25.8u l=25.8u
XCloadn outn 0 cap_cmim w=25.8u l=25.8u
XCcmp cmp 0 cparasitic c=20f

.control
set num_threads=1
save outp outn
tran 10n 22u 0 10n uic
let held = v(outp) - v(outn)

* HELD OUTPUT AT EACH CODE
meas tran before find held at=10.98u
meas tran after find held at=21.98u
meas tran plus0 find held at=11.98u
meas tran plus1 find held at=12.98u
meas tran plus2 find held at=13.98u
meas tran plus3 find held at=14.98u
meas tran plus4 find held at=15.98u
meas tran minus0 find held at=16.98u
meas tran minus1 find held at=17.98u
meas tran minus2 find held at=18.98u
meas tran minus3 find held at=19.98u
meas tran minus4 find held at=20.98u
let offset_mv = after * 1000
let drift_mv = (after - before) * 1000
echo "offset_mv = $&offset_mv"
echo "drift_mv = $&drift_mv"
let step_plus_mv_0 = (plus0 - before - (after - before) * 1/11) * 1000
let step_plus_mv_1 = (plus1 - before - (after - before) * 2/11) * 1000
let step_plus_mv_2 = (plus2 - before - (after - before) * 3/11) * 1000
let step_plus_mv_3 = (plus3 - before - (after - before) * 4/11) * 1000
let step_plus_mv_4 = (plus4 - before - (after - before) * 5/11) * 1000
let step_minus_mv_0 = (minus0 - before - (after - before) * 6/11) * 1000
let step_minus_mv_1 = (minus1 - before - (after - before) * 7/11) * 1000
let step_minus_mv_2 = (minus2 - before - (after - before) * 8/11) * 1000
let step_minus_mv_3 = (minus3 - before - (after - before) * 9/11) * 1000
let step_minus_mv_4 = (minus4 - before - (after - before) * 10/11) * 1000
echo "step_plus_mv_0 = $&step_plus_mv_0"
echo "step_plus_mv_1 = $&step_plus_mv_1"
echo "step_plus_mv_2 = $&step_plus_mv_2"
echo "step_plus_mv_3 = $&step_plus_mv_3"
echo "step_plus_mv_4 = $&step_plus_mv_4"
echo "step_minus_mv_0 = $&step_minus_mv_0"
echo "step_minus_mv_1 = $&step_minus_mv_1"
echo "step_minus_mv_2 = $&step_minus_mv_2"
echo "step_minus_mv_3 = $&step_minus_mv_3"
echo "step_minus_mv_4 = $&step_minus_mv_4"
.endc
.end
