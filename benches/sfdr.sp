sfdr: 64 coherent held samples of a full-scale 484.375 kHz input
.include cells/core.spice
.include cells/sampler.spice
.param cm={vdd/2}

* SOLVER
* This deck runs at reltol 5e-4. On the extracted core at slow_hot it read 94.04 dB against
* 93.20 dB at 3e-4 in 85% of the time, and 85.31 dB at 1e-3. The model bench's record is this
* deck, and its agreement at slow_cold moved from 0.0145 to 0.0172 mV.
.options reltol=5e-4

* SUPPLY AND BIAS
* The run starts from empty capacitors and a 100 ns supply ramp (uic): the operating point in
* track fails to converge at slow_cold, with the CMFB node and the latches undetermined.
Vdd vdd 0 PWL(0 0 100n {vdd})
Ibias vdd ibias 2u

* CLOCK
* Six warm-up conversions, then 64 held samples read 480 ns into each hold.
Vclk clk_source 0 PULSE(0 {vdd} 500n 1n 1n 499n 1000n)
Rclk clk_source clk 50

* INPUT
* 31 cycles in 64 samples, 0.55 V peak differential.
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
tran 2n 70u 0 10n uic
let held = v(outp) - v(outn)
linearize held

* RECORD
* One sample a conversion at 6.98 us + k us, on the 2 ns grid.
shell rm -f held.txt
let k = 0
while k < 64
  let index = 3490 + k*500
  let value = held[index]
  echo $&value >> held.txt
  let k = k + 1
end
echo "samples = $&k"
.endc
.end
