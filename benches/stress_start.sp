stress_start: supply ramp with the clock held in track, first hold at full scale at the top of the common mode
.include cells/core.spice
.include cells/sampler.spice

* SUPPLY AND BIAS
* Every node starts at 0 V (uic) and the supply ramps in 1 us.
Vdd vdd 0 PWL(0 0 1u {vdd})
Ibias vdd ibias 2u

* CLOCK
* Held low (track) through the ramp, so the boost capacitors are never charged in a hold before
* the first turn-off at full supply. First rising edge at 1.5 us.
Vunit unit 0 PULSE(0 1 1.5u 1n 1n 499n 1000n)
Bclk clk_source 0 V = v(unit) * v(vdd)
Rclk clk_source clk 50

* INPUT
* +0.55 V differential about VCM + 50 mV at the first edge, then flipping 100 ns into every hold.
Vsquare square 0 PULSE(0.275 -0.275 1.6u 1n 1n 999n 2000n)
Binp inp_source 0 V = (v(vdd)/2 + (0.05 + v(square))*v(vdd)/{vdd})
Binn inn_source 0 V = (v(vdd)/2 + (0.05 - v(square))*v(vdd)/{vdd})
Rinp inp_source inp 200
Rinn inn_source inn 200

* SEARCH IDLE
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
set filetype=binary
tran 5n 3.6u 0 5n uic
write stress.raw
.endc
.end
