settling: full-scale step held 450 ns, against the end of a 2 us hold, at trim codes 0, +31 and -31
.include cells/core.spice
.include cells/sampler.spice
.param cm={vdd/2}
.param curves=0
.csparam curves={curves}

* SOLVER
* This deck runs at reltol 3e-4. Over the 12 runs the error moved by 0.0002 mV at most against
* 1e-4, in about 60% of the time. At 1e-3 the figure at code +31 moved by more than a tenth of
* its margin. Steps of up to 5 ns moved the three errors at slow_hot by 0.001 mV against 2 ns
* on the extraction of 627198a, in 75% of the time.
.options reltol=3e-4

* SUPPLY AND BIAS
* The run starts from empty capacitors and a 100 ns supply ramp (uic): the operating point in
* track fails to converge at slow_cold, with the CMFB node and the latches undetermined.
Vdd vdd 0 PWL(0 0 100n {vdd})
Ibias vdd ibias 2u

* CLOCK
* Six conversions at -0.05 V, then three pairs of long holds, +0.55 V and then -0.55 V: at code 0
* from 6.5 and 9 us, at code +31 from 11.5 and 14 us, and at code -31 from 16.5 and 19 us. The
* outputs are shorted in track, so each long hold starts from zero and moves the full 0.55 V.
* One run holds all three codes, which took two fifths less time than a run a code.
Vclk clk_source 0 PWL(0 0 0.5u 0 0.501u {vdd} 1u {vdd} 1.001u 0 1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0
+ 2.5u 0 2.501u {vdd} 3u {vdd} 3.001u 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u 0 4.5u 0 4.501u {vdd}
+ 5u {vdd} 5.001u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0 6.5u 0 6.501u {vdd} 8.5u {vdd} 8.501u 0
+ 9u 0 9.001u {vdd} 11u {vdd} 11.001u 0 11.5u 0 11.501u {vdd} 13.5u {vdd} 13.501u 0
+ 14u 0 14.001u {vdd} 16u {vdd} 16.001u 0 16.5u 0 16.501u {vdd} 18.5u {vdd} 18.501u 0
+ 19u 0 19.001u {vdd} 21u {vdd} 21.001u 0)
Rclk clk_source clk 50

* INPUT
* The input moves to its next level 100 ns into each long hold, as it does at 6.6 us.
Vinp inp_source 0 PWL(0 {cm-0.025} 5.6u {cm-0.025} 5.601u {cm+0.275} 6.6u {cm+0.275} 6.601u {cm-0.275}
+ 9.1u {cm-0.275} 9.101u {cm+0.275} 11.6u {cm+0.275} 11.601u {cm-0.275}
+ 14.1u {cm-0.275} 14.101u {cm+0.275} 16.6u {cm+0.275} 16.601u {cm-0.275})
Vinn inn_source 0 PWL(0 {cm+0.025} 5.6u {cm+0.025} 5.601u {cm-0.275} 6.6u {cm-0.275} 6.601u {cm+0.275}
+ 9.1u {cm+0.275} 9.101u {cm-0.275} 11.6u {cm-0.275} 11.601u {cm+0.275}
+ 14.1u {cm+0.275} 14.101u {cm-0.275} 16.6u {cm-0.275} 16.601u {cm+0.275})
Rinp inp_source inp 200
Rinn inn_source inn 200

* TRIM AND SEARCH PINS
* Code 0 until the track at 11 us, +31 until the track at 16 us, then -31. At code +-31 the held
* step carries the trim array's full charge, drawn from VTRH at the start of every hold.
Vtrim5 trim5 0 PWL(0 0 16.2u 0 16.201u {vdd})
Vtrim4 trim4 0 PWL(0 0 11.2u 0 11.201u {vdd})
Vtrim3 trim3 0 PWL(0 0 11.2u 0 11.201u {vdd})
Vtrim2 trim2 0 PWL(0 0 11.2u 0 11.201u {vdd})
Vtrim1 trim1 0 PWL(0 0 11.2u 0 11.201u {vdd})
Vtrim0 trim0 0 PWL(0 0 11.2u 0 11.201u {vdd})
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
tran 2n 21u 0 5n uic
let held = v(outp) - v(outn)

* RISING AND FALLING STEPS
* Each long hold is read 450 ns in and 10 ns before it ends.
let errors = vector(6)
let index = 0
foreach start 6.5 9 11.5 14 16.5 19
  let early_time = ($start + 0.45) * 1u
  let final_time = ($start + 1.99) * 1u
  meas tran early find held at=$&early_time
  meas tran final find held at=$&final_time
  let errors[index] = abs(early - final) * 1000
  let index = index + 1
end
let rise_mv = errors[0]
let fall_mv = errors[1]
let zero = vector(2)
let zero[0] = rise_mv
let zero[1] = fall_mv
let worst = vecmax(zero)
let plus = vector(2)
let plus[0] = errors[2]
let plus[1] = errors[3]
let minus = vector(2)
let minus[0] = errors[4]
let minus[1] = errors[5]
let plus_mv = vecmax(plus)
let minus_mv = vecmax(minus)
let trims = vector(2)
let trims[0] = plus_mv
let trims[1] = minus_mv
let trim_mv = vecmax(trims)
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "error_mv = $&worst"
echo "plus_mv = $&plus_mv"
echo "minus_mv = $&minus_mv"
echo "trim_error_mv = $&trim_mv"

* WAVEFORM FOR THE DATASHEET
if curves > 0.5
  wrdata settling_wave.txt held
end
.endc
.end
