bootswitch: on-resistance in track, boost ratio and bottom-plate dip
.param vin=0.6

Vdd vdd 0 {vdd}

* CLOCK
* Two conversions; track is the low half of clk, so phi is high from 1.0 to 1.5 us.
Vphi phi_source 0 PULSE({vdd} 0 500n 0.1n 0.1n 500n 1000n)
Vphib phib_source 0 PULSE(0 {vdd} 500n 0.1n 0.1n 500n 1000n)
Rphi phi_source phi 50
Rphib phib_source phib 50

* INPUT AND LOAD
* 10 uA pulled from the output reads the resistance as a drop across the switch.
Vin in_source 0 {vin}
Rin in_source in 200
Xswitch vdd 0 in out phi phib bootswitch
XCload out 0 cap_cmim w=25.8u l=25.8u
Iload out 0 10u

.control
set num_threads=1
save vdd in out xswitch.boost xswitch.bottom xswitch.control xswitch.top
tran 0.1n 2u 0 0.1n
meas tran vin_track find v(in) at=1.45u
meas tran vout_track find v(out) at=1.45u
meas tran boost find v(xswitch.boost) at=1.45u
meas tran bottom_min min v(xswitch.bottom) from=0.9u to=1.1u
meas tran boost_max max v(xswitch.boost) from=0.9u to=2u
meas tran boost_min min v(xswitch.boost) from=0.9u to=1.1u
meas tran top_max max v(xswitch.top) from=0.9u to=2u
let ron_ohm = (vin_track - vout_track) / 10u
let ratio = (boost - vin_track) / v(vdd)[0]
let bottom_dip_mv = -bottom_min * 1000
echo "ron_ohm = $&ron_ohm"
echo "ratio = $&ratio"
echo "bottom_dip_mv = $&bottom_dip_mv"
.endc
.end
