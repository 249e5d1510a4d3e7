switch_drawn: input switch resistance and boost ratio inside the drawn core
.include cells/core.spice
.param vin=0.6

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 2u
Xbias vdd 0 ibias ibp ibn vtop vcm vtrh bias

* CLOCK
* Track is the high half of phi1, from 1.0 to 1.5 us. phi2 is held on, so the left plate reaches
* fbp through the feedback switch and the load current flows through the input switch.
Vphi1 phi1_source 0 PULSE({vdd} 0 500n 0.1n 0.1n 500n 1000n)
Vphi1b phi1b_source 0 PULSE(0 {vdd} 500n 0.1n 0.1n 500n 1000n)
Rphi1 phi1_source phi1 50
Rphi1e phi1_source phi1e 50
Rphi1b phi1b_source phi1b 50
Rphi1eb phi1b_source phi1eb 50
Vphi2 phi2 0 {vdd}
Vphi2b phi2b 0 0

* INPUT AND LOAD
* 10 uA pulled from fbp reads the input switch resistance as the drop from inp to the left plate.
Vin in_source 0 {vin}
Rinp in_source inp 200
Rinn in_source inn 200
Xcore vdd 0 inp inn outp outn fbp fbn vgp vgn vtop vcm 0 loadgate pgatep pgaten phi1 phi1b phi1e phi1eb phi2 phi2b ibp core
XCfbp fbp 0 cap_cmim w=25.8u l=25.8u
XCfbn fbn 0 cap_cmim w=25.8u l=25.8u
Iload fbp 0 10u
XCloadp outp 0 cap_cmim w=25.8u l=25.8u
XCloadn outn 0 cap_cmim w=25.8u l=25.8u

* The figures are read 450 ns into a steady track, so a 1 ns step reads them as 0.1 ns did
* (within 0.01 ohm and 3e-5 of the ratio over the 5 runs) in a quarter of the time.
.control
set num_threads=1
save vdd inp fbp xcore.leftp xcore.xswitchp.boost
tran 1n 2u 0 1n
meas tran vin_track find v(inp) at=1.45u
meas tran left_track find v(xcore.leftp) at=1.45u
meas tran boost find v(xcore.xswitchp.boost) at=1.45u
let ron_ohm = (vin_track - left_track) / 10u
let ratio = (boost - vin_track) / v(vdd)[0]
echo "ron_ohm = $&ron_ohm"
echo "ratio = $&ratio"
.endc
.end
