comparator trip point in both swap states
* The differential input ramps from -30 mV to +30 mV over 60 strobes, once with swap low and
* once with swap high. The trip point is the input at the first changed decision.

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

.control
set num_threads=1
save vdd inp inn out
tran 0.5n 6u 0 0.5n
let input = v(inp) - v(inn)
let half = v(vdd)[0]/2
meas tran first0 when v(out)=half rise=1 from=0.1u to=3u
meas tran first1 when v(out)=half fall=1 from=3.1u to=6u
meas tran trip0 find input at=first0
meas tran trip1 find input at=first1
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
.endc
.end
