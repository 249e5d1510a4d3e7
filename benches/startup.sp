startup: from a 1 us supply ramp with empty capacitors to a settled held output
.include cells/core.spice
.include cells/sampler.spice

* SOLVER
* This deck runs at reltol 3e-4. At 1e-3 it had read the same start-up times as at 1e-4 on the
* first amplifier, but with the two-rate amplifier it stopped at slow_cold on "timestep too small"
* at the first hold after the ramp.
.options reltol=3e-4

* SUPPLY AND BIAS
* Every node starts at 0 V (uic). The bias current follows the supply.
Vdd vdd 0 PWL(0 0 1u {vdd})
Ibias vdd ibias 2u

* CLOCK
* Runs from the start and swings with the ramping supply, as the driving logic would.
Vunit unit 0 PULSE(0 1 500n 1n 1n 499n 1000n)
Bclk clk_source 0 V = v(unit) * v(vdd)
Rclk clk_source clk 50

* INPUT
* 0.3 V differential about VDD/2, riding up with the supply.
Binp inp_source 0 V = v(vdd)/2 + 0.15
Binn inn_source 0 V = v(vdd)/2 - 0.15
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
save outp outn
tran 1n 21u 0 10n uic
let held = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
linearize held common

* SETTLED HOLD
* Each hold is read 480 ns in. The start-up time is the end of the last hold that is still
* outside 1 mV (differential) or 10 mV (common mode) of the final hold, the first one past the
* 20 us row. A final hold at 29.98 us read the same times.
let final_held = held[20980]
let final_common = common[20980]
let settled = 0.98
let k = 0
while k < 20
  let index = 980 + k*1000
  let held_error = abs(held[index] - final_held)
  let common_error = abs(common[index] - final_common)
  if held_error > 1m
    let settled = (index + 1000) / 1000
  end
  if common_error > 10m
    let settled = (index + 1000) / 1000
  end
  let k = k + 1
end
echo "final_held = $&final_held"
echo "final_common = $&final_common"
echo "time_us = $&settled"
.endc
.end
