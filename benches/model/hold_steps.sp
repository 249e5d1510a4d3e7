model trim steps, short: held output at code 0 and at each magnitude bit of either sign, inputs shorted
* The model bench and the search model bench put the corner's models and block netlists ahead of
* this deck.
.include cells/sampler.spice
.param cm={vdd/2} warm=4u
.csparam warm={warm}

* SOLVER
* reltol 1e-3 and a 50 ns largest step. Against the model bench's earlier trim deck (reltol 3e-4,
* ten warm-up conversions, 22 us) on the same extracted core, every step came within 0.008 mV at typical
* and 0.014 mV at slow_cold, in 40 CPU-s against 105 at typical.
.options reltol=1e-3

* SUPPLY AND BIAS
Vdd vdd 0 PWL(0 0 100n {vdd})
Ibias vdd ibias 2u

* CLOCK
Vclk clk_source 0 PULSE(0 {vdd} 500n 1n 1n 499n 1000n)
Rclk clk_source clk 50

* INPUTS SHORTED AT THE COMMON MODE
Vin in_source 0 {cm}
Rinp in_source inp 200
Rinn in_source inn 200

* WARM-UP
* The conversions start 4 us after the supply ramp. From 0.5 us, the code-0 output at fast_cold
* moved from 2.56 to 2.31 mV between conversions 1 and 2 as the amplifier came up, and the
* script's fit of its decay refused the run.

* CODES
* Conversions 1, 2 and 13 are at code 0, and 3 to 12 take +1, -1, +2, -2 up to +16, -16, one
* conversion each, smallest first because VTRH was still 0.05% low at conversion 3 without the warm-up. A code
* changes 100 ns into the track before its hold.
Vtrim5 trim5 0 PWL(0 0 4.1u 0 4.101u {vdd} 5.1u {vdd} 5.101u 0 6.1u 0 6.101u {vdd} 7.1u {vdd} 7.101u 0
+ 8.1u 0 8.101u {vdd} 9.1u {vdd} 9.101u 0 10.1u 0 10.101u {vdd} 11.1u {vdd} 11.101u 0 12.1u 0 12.101u {vdd}
+ 13.1u {vdd} 13.101u 0) td={warm}
Vtrim0 trim0 0 PWL(0 0 3.1u 0 3.101u {vdd} 5.1u {vdd} 5.101u 0) td={warm}
Vtrim1 trim1 0 PWL(0 0 5.1u 0 5.101u {vdd} 7.1u {vdd} 7.101u 0) td={warm}
Vtrim2 trim2 0 PWL(0 0 7.1u 0 7.101u {vdd} 9.1u {vdd} 9.101u 0) td={warm}
Vtrim3 trim3 0 PWL(0 0 9.1u 0 9.101u {vdd} 11.1u {vdd} 11.101u 0) td={warm}
Vtrim4 trim4 0 PWL(0 0 11.1u 0 11.101u {vdd} 13.1u {vdd} 13.101u 0) td={warm}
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
let stoptime = 14u + warm
tran 10n $&stoptime 0 50n uic
let held = v(outp) - v(outn)

* HELD OUTPUT OF EACH CONVERSION
* Read 479.5 ns after the rising clock edge. A failed measure would keep the value before it, so
* each starts from a value that the script refuses.
let conversion = 1
while conversion < 14
  let read_time = conversion * 1u + 980n + warm
  let value = 1e3
  meas tran value find held at=$&read_time
  let held_mv = value * 1000
  echo "held_mv_{$&conversion} = $&held_mv"
  let conversion = conversion + 1
end
.endc
.end
