stress_square: supply ramp, full-scale square wave flipping every hold, both common-mode ends, codes +31 and -31
.include cells/core.spice
.include cells/sampler.spice

* SUPPLY AND BIAS
* Every node starts at 0 V (uic) and the supply ramps in 1 us.
Vdd vdd 0 PWL(0 0 1u {vdd})
Ibias vdd ibias 2u

* CLOCK
Vunit unit 0 PULSE(0 1 500n 1n 1n 499n 1000n)
Bclk clk_source 0 V = v(unit) * v(vdd)
Rclk clk_source clk 50

* INPUT
* The differential input flips between the two ends of full scale 100 ns into every hold, so
* each track starts with the left plates 0.55 V from the input, the largest step they can see.
* The common mode sits 50 mV below VCM until 8.6 us and 50 mV above it after.
Vsquare square 0 PULSE(-0.275 0.275 600n 1n 1n 999n 2000n)
Vshift shift 0 PWL(0 -0.05 8.6u -0.05 8.601u 0.05)
* Both scale with the supply ramp, so no input sits below ground before the supply is up.
Binp inp_source 0 V = (v(vdd)/2 + (v(shift) + v(square))*v(vdd)/{vdd})
Binn inn_source 0 V = (v(vdd)/2 + (v(shift) - v(square))*v(vdd)/{vdd})
Rinp inp_source inp 200
Rinn inn_source inn 200

* TRIM CODE
* Magnitude 31 throughout. The sign is high (vgp side stepped) until 5.6 us, low until 11.6 us,
* then high again, so each common-mode end is held at both signs.
Vsign sign 0 PWL(0 1 5.6u 1 5.601u 0 11.6u 0 11.601u 1)
Btrim5 trim5 0 V = v(sign) * v(vdd)
Vswap swap 0 0
Vcmpen cmp_en 0 0

* RATE
Vrate rate 0 0

* SAMPLER AND LOAD
Xsampler vdd 0 inp inn outp outn clk ibias rate trim5 vdd vdd vdd vdd vdd swap cmp_en cmp sampler
XCloadp outp 0 cap_cmim w=25.8u l=25.8u
XCloadn outn 0 cap_cmim w=25.8u l=25.8u
XCcmp cmp 0 cparasitic c=20f

.control
set num_threads=1
set filetype=binary
tran 5n 14.6u 0 5n uic
write stress.raw
.endc
.end
