stress_square: supply ramp and a full-scale square wave flipping every hold at 2 MS/s, both common-mode ends, codes +31 and -31
.include cells/core.spice
.include cells/sampler.spice

* SUPPLY AND BIAS
* Every node starts at 0 V (uic) and the supply ramps in 1 us.
Vdd vdd 0 PWL(0 0 1u {vdd})
Ibias vdd ibias 2u

* CLOCK
Vunit unit 0 PULSE(0 1 250n 1n 1n 249n 500n)
Bclk clk_source 0 V = v(unit) * v(vdd)
Rclk clk_source clk 50

* INPUT
* The differential input flips between the two ends of full scale 50 ns into every hold.
* The common mode sits 50 mV below VCM until 4.8 us and 50 mV above it after.
Vsquare square 0 PULSE(-0.275 0.275 300n 1n 1n 499n 1000n)
Vshift shift 0 PWL(0 -0.05 4.8u -0.05 4.801u 0.05)
Binp inp_source 0 V = (v(vdd)/2 + (v(shift) + v(square))*v(vdd)/{vdd})
Binn inn_source 0 V = (v(vdd)/2 + (v(shift) - v(square))*v(vdd)/{vdd})
Rinp inp_source inp 200
Rinn inn_source inn 200

* TRIM CODE
* Magnitude 31 throughout. The sign is high until 3.3 us, low until 6.3 us, then high again, so
* each common-mode end is held at both signs.
Vsign sign 0 PWL(0 1 3.3u 1 3.301u 0 6.3u 0 6.301u 1)
Btrim5 trim5 0 V = v(sign) * v(vdd)
Vswap swap 0 0
Vcmpen cmp_en 0 0

* RATE
* High with the ramping supply, as the driving logic would hold it.
Brate rate 0 V = v(vdd)

* SAMPLER AND LOAD
Xsampler vdd 0 inp inn outp outn clk ibias rate trim5 vdd vdd vdd vdd vdd swap cmp_en cmp sampler
XCloadp outp 0 cap_cmim w=25.8u l=25.8u
XCloadn outn 0 cap_cmim w=25.8u l=25.8u
XCcmp cmp 0 cparasitic c=20f

.control
set num_threads=1
set filetype=binary
tran 5n 7.8u 0 5n uic
write stress.raw
.endc
.end
