model sine: twelve held samples of a full-scale 484.375 kHz input and their hold waveforms
* The model bench puts the corner's models and block netlists ahead of this deck.
.include cells/sampler.spice
.param cm={vdd/2}

* SOLVER
* reltol 5e-4, as in the SFDR record that the model is held to. Steps of up to 5 ns took 70% of
* the time of 2 ns steps. In the clean-clone runs of 627198a (2 ns) and 6610f1c (5 ns) the model
* agreement moved from 0.028 to 0.016 mV at slow_hot and from 0.023 to 0.093 mV at slow_cold.
.options reltol=5e-4

* SUPPLY AND BIAS
* Same start as the SFDR record: empty capacitors, a 100 ns supply ramp and six warm-up
* conversions, so the samples here see the circuit in the state of the record.
Vdd vdd 0 PWL(0 0 100n {vdd})
Ibias vdd ibias 2u

* CLOCK
Vclk clk_source 0 PULSE(0 {vdd} 500n 1n 1n 499n 1000n)
Rclk clk_source clk 50

* INPUT
Vinp inp_source 0 SIN({cm} 0.275 484.375k)
Vinn inn_source 0 SIN({cm} -0.275 484.375k)
Rinp inp_source inp 200
Rinn inn_source inn 200

* TRIM AND SEARCH PINS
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
save outp outn
tran 0.5n 18u 0 5n uic
let held = v(outp) - v(outn)
linearize held

* WAVEFORM
* Holds 6 to 17 on a 0.5 ns grid, from which the bench reads the samples and the settling.
set wr_singlescale
wrdata sine_held.txt held
let points = length(held)
echo "points = $&points"
.endc
.end
