power: supply power over ten conversions of a full-scale sine at 2 MS/s, search idle
.include cells/core.spice
.include cells/sampler.spice
.param cm={vdd/2}
.param bias_current=2u

* SUPPLY AND BIAS
* The run starts from empty capacitors and a 100 ns supply ramp (uic): the operating point in
* track fails to converge at slow_cold, with the CMFB node and the latches undetermined.
* The bias current is drawn from the same supply, so the average includes it.
Vdd vdd 0 PWL(0 0 100n {vdd})
Ibias vdd ibias {bias_current}

* CLOCK
Vclk clk_source 0 PULSE(0 {vdd} 250n 1n 1n 249n 500n)
Rclk clk_source clk 50

* INPUT
Vinp inp_source 0 SIN({cm} 0.275 968.75k)
Vinn inn_source 0 SIN({cm} -0.275 968.75k)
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
Vrate rate 0 {vdd}

* SAMPLER AND LOAD
Xsampler vdd 0 inp inn outp outn clk ibias rate trim5 trim4 trim3 trim2 trim1 trim0 swap cmp_en cmp sampler
XCloadp outp 0 cap_cmim w=25.8u l=25.8u
XCloadn outn 0 cap_cmim w=25.8u l=25.8u
XCcmp cmp 0 cparasitic c=20f

.control
set num_threads=1
save vdd i(vdd)
tran 10n 9.25u 0 10n uic

* TEN CONVERSIONS AFTER EIGHT
meas tran current avg i(vdd) from=4.25u to=9.25u
meas tran supply find v(vdd) at=9u
let supply_uw = -current * supply * 1e6
echo "supply_uw = $&supply_uw"
.endc
.end
