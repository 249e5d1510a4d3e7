settling: full-scale step held 225 ns at 2 MS/s, against the end of a 2 us hold
.include cells/core.spice
.include cells/sampler.spice
.param cm={vdd/2}
.param code=0
.param bias_current=2u

* SOLVER
* This deck runs at reltol 3e-4. Over the 4 corners the error moved by 0.13 mV at most against
* 1e-4 (54.44 against 54.56 mV at slow_cold), in about half the time.
.options reltol=3e-4

* SUPPLY AND BIAS
* The run starts from empty capacitors and a 100 ns supply ramp (uic): the operating point in
* track fails to converge at slow_cold, with the CMFB node and the latches undetermined.
Vdd vdd 0 PWL(0 0 100n {vdd})
Ibias vdd ibias {bias_current}

* CLOCK
* Twelve conversions at -0.05 V, then two long holds: +0.55 V from 6.25 us and -0.55 V from 8.5 us.
* The outputs are shorted in track, so each long hold starts near zero. The falling one starts
* on the positive side, because 250 ns of track leaves part of the +0.55 V held before it.
Vclk clk_source 0 PWL(0 0 0.25u 0 0.251u {vdd} 0.5u {vdd} 0.501u 0 0.75u 0 0.751u {vdd} 1u {vdd} 1.001u 0
+ 1.25u 0 1.251u {vdd} 1.5u {vdd} 1.501u 0 1.75u 0 1.751u {vdd} 2u {vdd} 2.001u 0
+ 2.25u 0 2.251u {vdd} 2.5u {vdd} 2.501u 0 2.75u 0 2.751u {vdd} 3u {vdd} 3.001u 0
+ 3.25u 0 3.251u {vdd} 3.5u {vdd} 3.501u 0 3.75u 0 3.751u {vdd} 4u {vdd} 4.001u 0
+ 4.25u 0 4.251u {vdd} 4.5u {vdd} 4.501u 0 4.75u 0 4.751u {vdd} 5u {vdd} 5.001u 0
+ 5.25u 0 5.251u {vdd} 5.5u {vdd} 5.501u 0 5.75u 0 5.751u {vdd} 6u {vdd} 6.001u 0
+ 6.25u 0 6.251u {vdd} 8.25u {vdd} 8.251u 0 8.5u 0 8.501u {vdd} 10.5u {vdd} 10.501u 0)
Rclk clk_source clk 50

* INPUT
Vinp inp_source 0 PWL(0 {cm-0.025} 5.85u {cm-0.025} 5.851u {cm+0.275} 6.35u {cm+0.275} 6.351u {cm-0.275})
Vinn inn_source 0 PWL(0 {cm+0.025} 5.85u {cm+0.025} 5.851u {cm-0.275} 6.35u {cm-0.275} 6.351u {cm+0.275})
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
Vrate rate 0 {vdd}

* SAMPLER AND LOAD
Xsampler vdd 0 inp inn outp outn clk ibias rate trim5 trim4 trim3 trim2 trim1 trim0 swap cmp_en cmp sampler
XCloadp outp 0 cap_cmim w=25.8u l=25.8u
XCloadn outn 0 cap_cmim w=25.8u l=25.8u
XCcmp cmp 0 cparasitic c=20f

.control
set num_threads=1
save outp outn xsampler.xcore.firstp xsampler.xcore.firstn xsampler.xcore.zerop xsampler.xcore.zeron
tran 2n 10.5u 0 2n uic
let held = v(outp) - v(outn)

* RISING AND FALLING STEPS
* Early reads 225 ns after the clock rises, final reads 10 ns before the long hold ends.
meas tran early_rise find held at=6.475u
meas tran final_rise find held at=8.24u
meas tran early_fall find held at=8.725u
meas tran final_fall find held at=10.49u

* TRACK RESET
* The track after the +0.55 V hold ends 1 ns before the clock rises at 8.5 us.
meas tran reset_end find held at=8.499u
let reset_mv = abs(reset_end) * 1000

* The first stage and the null side of Cc are read too, because a shorted output alone can hide
* a previous sample kept inside the amplifier.
let first = v(xsampler.xcore.firstp) - v(xsampler.xcore.firstn)
let zero = v(xsampler.xcore.zerop) - v(xsampler.xcore.zeron)
meas tran first_end find first at=8.499u
meas tran zero_end find zero at=8.499u
let inner = vector(2)
let inner[0] = abs(first_end) * 1000
let inner[1] = abs(zero_end) * 1000
let inner_mv = vecmax(inner)
let rise_mv = abs(early_rise - final_rise) * 1000
let fall_mv = abs(early_fall - final_fall) * 1000
let both = vector(2)
let both[0] = rise_mv
let both[1] = fall_mv
let worst = vecmax(both)
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "error_mv = $&worst"
echo "reset_mv = $&reset_mv"
echo "inner_mv = $&inner_mv"
.endc
.end
