settling: full-scale step held 450 ns, against the end of a 2 us hold
.include cells/core.spice
.include cells/sampler.spice
.param cm={vdd/2}
.param code=0 curves=0
.csparam curves={curves}

* SOLVER
* This deck runs at reltol 3e-4. Over the 12 runs the error moved by 0.0002 mV at most against
* 1e-4, in about 60% of the time. At 1e-3 the figure at code +31 moved by more than a tenth of
* its margin.
.options reltol=3e-4

* SUPPLY AND BIAS
* The run starts from empty capacitors and a 100 ns supply ramp (uic): the operating point in
* track fails to converge at slow_cold, with the CMFB node and the latches undetermined.
Vdd vdd 0 PWL(0 0 100n {vdd})
Ibias vdd ibias 2u

* CLOCK
* Six conversions at -0.05 V, then two long holds: +0.55 V from 6.5 us and -0.55 V from 9.0 us.
* The outputs are shorted in track, so each long hold starts from zero and moves the full 0.55 V.
Vclk clk_source 0 PWL(0 0 0.5u 0 0.501u {vdd} 1u {vdd} 1.001u 0 1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0
+ 2.5u 0 2.501u {vdd} 3u {vdd} 3.001u 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u 0 4.5u 0 4.501u {vdd}
+ 5u {vdd} 5.001u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0 6.5u 0 6.501u {vdd} 8.5u {vdd} 8.501u 0
+ 9u 0 9.001u {vdd} 11u {vdd} 11.001u 0)
Rclk clk_source clk 50

* INPUT
Vinp inp_source 0 PWL(0 {cm-0.025} 5.6u {cm-0.025} 5.601u {cm+0.275} 6.6u {cm+0.275} 6.601u {cm-0.275})
Vinn inn_source 0 PWL(0 {cm+0.025} 5.6u {cm+0.025} 5.601u {cm-0.275} 6.6u {cm-0.275} 6.601u {cm+0.275})
Rinp inp_source inp 200
Rinn inn_source inn 200

* TRIM AND SEARCH PINS
* Sign and magnitude of the code parameter. At code +-31 the held step carries the trim array's
* full charge, drawn from VTRH at the start of every hold.
.param magnitude={abs(code)}
Vtrim5 trim5 0 {code < 0 ? vdd : 0}
Vtrim4 trim4 0 {vdd*(floor(magnitude/16) - 2*floor(magnitude/32))}
Vtrim3 trim3 0 {vdd*(floor(magnitude/8) - 2*floor(magnitude/16))}
Vtrim2 trim2 0 {vdd*(floor(magnitude/4) - 2*floor(magnitude/8))}
Vtrim1 trim1 0 {vdd*(floor(magnitude/2) - 2*floor(magnitude/4))}
Vtrim0 trim0 0 {vdd*(magnitude - 2*floor(magnitude/2))}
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
tran 2n 11u 0 2n uic
let held = v(outp) - v(outn)

* RISING AND FALLING STEPS
meas tran early_rise find held at=6.95u
meas tran final_rise find held at=8.49u
meas tran early_fall find held at=9.45u
meas tran final_fall find held at=10.99u
let rise_mv = abs(early_rise - final_rise) * 1000
let fall_mv = abs(early_fall - final_fall) * 1000
let both = vector(2)
let both[0] = rise_mv
let both[1] = fall_mv
let worst = vecmax(both)
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "error_mv = $&worst"

* WAVEFORM FOR THE DATASHEET
if curves > 0.5
  wrdata settling_wave.txt held
end
.endc
.end
