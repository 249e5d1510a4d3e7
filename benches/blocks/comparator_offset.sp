comparator trip point in both swap states
* The differential input ramps from -30 mV to +30 mV over 60 strobes, once with swap low and
* once with swap high. The trip point is the input at the strobe of the first changed decision,
* read to the 1 mV step of the ramp.
* A decision is read just before the next strobe, as the search reads it. Near the trip the
* output pulses part of the way during a decision and returns, which an edge measure takes for
* a decision about 1 mV early.

* SUPPLY
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}

* INPUTS
Vplus plussource cm PWL(0 -15m 3u 15m 3.001u -15m 6u 15m)
Vminus minussource cm PWL(0 15m 3u -15m 3.001u 15m 6u -15m)
Rinp plussource inp 200
Rinn minussource inn 200
XCinp inp 0 cap_cmim w=25.8u l=25.8u
XCinn inn 0 cap_cmim w=25.8u l=25.8u

* CONTROLS
Vswap swap 0 PWL(0 0 3u 0 3.001u {vdd})
Ven en 0 {vdd}
Vstrobe strobesource 0 PULSE(0 {vdd} 20n 1n 1n 10n 50n)
Rstrobe strobesource strobe 50

Xcomparator vdd 0 inp inn swap strobe en out comparator
XCout out 0 cparasitic c=10f

* A decision is read 45 ns after its strobe, so a 2 ns largest step reads the same trip points as
* 0.5 ns did (within 1e-5 mV over the 8 samples at typical) in 70% of the time.
.control
set num_threads=1
save vdd inp inn out
tran 0.5n 6.1u 0 2n
let input = v(inp) - v(inn)
let half = v(vdd)[0]/2

* SETTLED DECISIONS
let trip0 = 1
let trip1 = 1
let k = 1
while k < 120
  let strobe_time = 20n + k*50n + 1n
  let read_time = 20n + k*50n + 45n
  meas tran decision find v(out) at=$&read_time
  meas tran level find input at=$&strobe_time
  if k < 60
    if decision > half
      if trip0 > 0.5
        let trip0 = level
      end
    end
  else
    if k > 60
      if decision < half
        if trip1 > 0.5
          let trip1 = level
        end
      end
    end
  end
  let k = k + 1
end
if trip0 > 0.5
  echo "Error: no decision changed with swap low"
else
  if trip1 > 0.5
    echo "Error: no decision changed with swap high"
  else
    let normal_mv = trip0 * 1000
    let swapped_mv = trip1 * 1000
    let offset_mv = (trip0 + trip1) / 2 * 1000
    let split_mv = (trip0 - trip1) / 2 * 1000
    let magnitude_mv = abs(offset_mv)
    let split_magnitude_mv = abs(split_mv)
    echo "normal_mv = $&normal_mv"
    echo "swapped_mv = $&swapped_mv"
    echo "offset_mv = $&offset_mv"
    echo "split_mv = $&split_mv"
    echo "magnitude_mv = $&magnitude_mv"
    echo "split_magnitude_mv = $&split_magnitude_mv"
  end
end
.endc
.end
