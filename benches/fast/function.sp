function: held error over eight DC levels across full scale at 2 MS/s
.include cells/core.spice
.include cells/sampler.spice
.param vcm_shift=0
.param cm={vdd/2+vcm_shift}
.param step={1.1/7}
.param bias_current=2u

* SOLVER
* This deck runs at reltol 1e-3. Over the 4 corners the error moved by 0.05 mV at most against
* 1e-4 (9.69 against 9.74 mV at slow_hot, 1.13 against 1.10 mV at typical), in about 30% of
* the time.
.options reltol=1e-3

* SUPPLY AND BIAS
* The run starts from empty capacitors and a 100 ns supply ramp (uic): the operating point in
* track fails to converge at slow_cold, with the CMFB node and the latches undetermined.
Vdd vdd 0 PWL(0 0 100n {vdd})
Ibias vdd ibias {bias_current}

* CLOCK
* High is hold. Six warm-up conversions let the CMFB refresh and the references settle from the start.
Vclk clk_source 0 PULSE(0 {vdd} 250n 1n 1n 249n 500n)
Rclk clk_source clk 50

* INPUT
* One level a conversion from the seventh on, changed 100 ns into the hold before its track.
Vinp inp_source 0 PWL(0 {cm} 2.85u {cm} 2.851u {cm+(-0.55)/2} 3.35u {cm+(-0.55)/2}
+ 3.351u {cm+(-0.55+step)/2} 3.85u {cm+(-0.55+step)/2} 3.851u {cm+(-0.55+2*step)/2} 4.35u {cm+(-0.55+2*step)/2}
+ 4.351u {cm+(-0.55+3*step)/2} 4.85u {cm+(-0.55+3*step)/2} 4.851u {cm+(-0.55+4*step)/2} 5.35u {cm+(-0.55+4*step)/2}
+ 5.351u {cm+(-0.55+5*step)/2} 5.85u {cm+(-0.55+5*step)/2} 5.851u {cm+(-0.55+6*step)/2} 6.35u {cm+(-0.55+6*step)/2}
+ 6.351u {cm+(-0.55+7*step)/2})
Vinn inn_source 0 PWL(0 {cm} 2.85u {cm} 2.851u {cm-(-0.55)/2} 3.35u {cm-(-0.55)/2}
+ 3.351u {cm-(-0.55+step)/2} 3.85u {cm-(-0.55+step)/2} 3.851u {cm-(-0.55+2*step)/2} 4.35u {cm-(-0.55+2*step)/2}
+ 4.351u {cm-(-0.55+3*step)/2} 4.85u {cm-(-0.55+3*step)/2} 4.851u {cm-(-0.55+4*step)/2} 5.35u {cm-(-0.55+4*step)/2}
+ 5.351u {cm-(-0.55+5*step)/2} 5.85u {cm-(-0.55+5*step)/2} 5.851u {cm-(-0.55+6*step)/2} 6.35u {cm-(-0.55+6*step)/2}
+ 6.351u {cm-(-0.55+7*step)/2})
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
Vrate rate 0 {vdd}

* SAMPLER AND LOAD
Xsampler vdd 0 inp inn outp outn clk ibias rate trim5 trim4 trim3 trim2 trim1 trim0 swap cmp_en cmp sampler
XCloadp outp 0 cap_cmim w=25.8u l=25.8u
XCloadn outn 0 cap_cmim w=25.8u l=25.8u
XCcmp cmp 0 cparasitic c=20f

.control
set num_threads=1
save outp outn inp_source inn_source
tran 10n 7u 0 10n uic
let held = v(outp) - v(outn)
let input = v(inp_source) - v(inn_source)

* HELD LEVELS
* Read 230 ns into each hold. The input of a hold is read 50 ns before it starts.
meas tran held0 find held at=3.48u
meas tran held1 find held at=3.98u
meas tran held2 find held at=4.48u
meas tran held3 find held at=4.98u
meas tran held4 find held at=5.48u
meas tran held5 find held at=5.98u
meas tran held6 find held at=6.48u
meas tran held7 find held at=6.98u
meas tran input0 find input at=3.2u
meas tran input1 find input at=3.7u
meas tran input2 find input at=4.2u
meas tran input3 find input at=4.7u
meas tran input4 find input at=5.2u
meas tran input5 find input at=5.7u
meas tran input6 find input at=6.2u
meas tran input7 find input at=6.7u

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
