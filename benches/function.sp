function: held error over eight DC levels across full scale
.include cells/core.spice
.include cells/sampler.spice
.param vcm_shift=0
.param cm={vdd/2+vcm_shift}
.param step={1.1/7}

* SOLVER
* This deck runs at reltol 1e-3. Over the 12 runs the error moved by 0.003 mV at most against
* 1e-4 (0.284 against 0.286 mV at slow_hot), in about 40% of the time.
.options reltol=1e-3

* SUPPLY AND BIAS
* The run starts from empty capacitors and a 100 ns supply ramp (uic): the operating point in
* track fails to converge at slow_cold, with the CMFB node and the latches undetermined.
Vdd vdd 0 PWL(0 0 100n {vdd})
Ibias vdd ibias 2u

* CLOCK
* High is hold. Three warm-up conversions let the CMFB refresh settle from the start.
Vclk clk_source 0 PULSE(0 {vdd} 500n 1n 1n 499n 1000n)
Rclk clk_source clk 50

* INPUT
* One level a conversion from the fourth on, changed 100 ns into the hold before its track.
Vinp inp_source 0 PWL(0 {cm} 2.6u {cm} 2.601u {cm+(-0.55)/2} 3.6u {cm+(-0.55)/2} 3.601u {cm+(-0.55+step)/2}
+ 4.6u {cm+(-0.55+step)/2} 4.601u {cm+(-0.55+2*step)/2} 5.6u {cm+(-0.55+2*step)/2} 5.601u {cm+(-0.55+3*step)/2}
+ 6.6u {cm+(-0.55+3*step)/2} 6.601u {cm+(-0.55+4*step)/2} 7.6u {cm+(-0.55+4*step)/2} 7.601u {cm+(-0.55+5*step)/2}
+ 8.6u {cm+(-0.55+5*step)/2} 8.601u {cm+(-0.55+6*step)/2} 9.6u {cm+(-0.55+6*step)/2} 9.601u {cm+(-0.55+7*step)/2})
Vinn inn_source 0 PWL(0 {cm} 2.6u {cm} 2.601u {cm-(-0.55)/2} 3.6u {cm-(-0.55)/2} 3.601u {cm-(-0.55+step)/2}
+ 4.6u {cm-(-0.55+step)/2} 4.601u {cm-(-0.55+2*step)/2} 5.6u {cm-(-0.55+2*step)/2} 5.601u {cm-(-0.55+3*step)/2}
+ 6.6u {cm-(-0.55+3*step)/2} 6.601u {cm-(-0.55+4*step)/2} 7.6u {cm-(-0.55+4*step)/2} 7.601u {cm-(-0.55+5*step)/2}
+ 8.6u {cm-(-0.55+5*step)/2} 8.601u {cm-(-0.55+6*step)/2} 9.6u {cm-(-0.55+6*step)/2} 9.601u {cm-(-0.55+7*step)/2})
Rinp inp_source inp 200
Rinn inn_source inn 200

* TRIM AND SEARCH PINS
* Code zero, comparator idle.
Vtrim5 trim5 0 0
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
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
save outp outn inp_source inn_source
tran 10n 11u 0 10n uic
let held = v(outp) - v(outn)
let input = v(inp_source) - v(inn_source)

* HELD LEVELS
* Read 480 ns into each hold. The input of a hold is read 50 ns before it starts.
meas tran held0 find held at=3.98u
meas tran held1 find held at=4.98u
meas tran held2 find held at=5.98u
meas tran held3 find held at=6.98u
meas tran held4 find held at=7.98u
meas tran held5 find held at=8.98u
meas tran held6 find held at=9.98u
meas tran held7 find held at=10.98u
meas tran input0 find input at=3.45u
meas tran input1 find input at=4.45u
meas tran input2 find input at=5.45u
meas tran input3 find input at=6.45u
meas tran input4 find input at=7.45u
meas tran input5 find input at=8.45u
meas tran input6 find input at=9.45u
meas tran input7 find input at=10.45u

* ERROR AFTER THE MEAN OFFSET
let errors = vector(8)
let errors[0] = held0 - input0
let errors[1] = held1 - input1
let errors[2] = held2 - input2
let errors[3] = held3 - input3
let errors[4] = held4 - input4
let errors[5] = held5 - input5
let errors[6] = held6 - input6
let errors[7] = held7 - input7
let offset = mean(errors)
let worst = vecmax(abs(errors - offset)) * 1000
let offset_mv = offset * 1000
echo "offset_mv = $&offset_mv"
echo "error_mv = $&worst"
.endc
.end
