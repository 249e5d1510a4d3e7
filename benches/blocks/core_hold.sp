core track and hold with bench clocks
.include cells/core.spice
.param vd=0.4 vcmin={vdd/2}
Vdd vdd 0 {vdd}
Vibias ibias_src 0 0
* 2 uA into the bias pin from a high-impedance PMOS-like source: a resistor from vdd
Ibias vdd ibias 2u
Xbias vdd 0 ibias ibp ibn vtop vcm vtrh vbcm bias
Vinp sp 0 {vcmin+vd/2}
Vinn sn 0 {vcmin-vd/2}
Rinp sp inp 200
Rinn sn inn 200
* clocks: hold (phi2) 3..497 ns of each 1 us, phi1e falls first
Vphi1e phi1e_s 0 PULSE({vdd} 0 0n 0.3n 0.3n 500n 1000n)
Vphi1eb phi1eb_s 0 PULSE(0 {vdd} 0n 0.3n 0.3n 500n 1000n)
Vphi1 phi1_s 0 PULSE({vdd} 0 1n 0.3n 0.3n 500n 1000n)
Vphi1b phi1b_s 0 PULSE(0 {vdd} 1n 0.3n 0.3n 500n 1000n)
Vphi2 phi2_s 0 PULSE(0 {vdd} 3n 0.3n 0.3n 494n 1000n)
Vphi2b phi2b_s 0 PULSE({vdd} 0 3n 0.3n 0.3n 494n 1000n)
R1 phi1e_s phi1e 50
R2 phi1eb_s phi1eb 50
R3 phi1_s phi1 50
R4 phi1b_s phi1b 50
R5 phi2_s phi2 50
R6 phi2b_s phi2b 50
Xcore vdd 0 inp inn outp outn outp outn vgp vgn vtop vcm vbcm cmfb phi1 phi1b phi1e phi1eb phi2 phi2b ibp core
* trim plates: none, 1 pF loads
XCloadp outp 0 cap_cmim w=25.8u l=25.8u
XCloadn outn 0 cap_cmim w=25.8u l=25.8u
.control
set num_threads=1
op
print v(cmfb) v(xcore.xcmfb.reference) v(outp) v(outn) v(xcore.xota.firstp) v(vgp)
save v(xcore.xota.firstp) v(xcore.xota.firstn) v(outp) v(outn) v(vgp) v(vgn) v(cmfb) v(vcm) v(vtop) v(inp) v(inn) i(vdd)
tran 0.5n 8u 0 0.5n
let diff = v(outp)-v(outn)
let vind = v(vgn)-v(vgp)
let vfirst = v(xcore.xota.firstp)-v(xcore.xota.firstn)
meas tran held1 find diff at=1.49u
meas tran held2 find diff at=2.49u
meas tran held3 find diff at=7.49u
meas tran cm3 find v(outp) at=7.49u
meas tran cmn3 find v(outn) at=7.49u
meas tran vcmv find v(vcm) at=7.49u
meas tran cmfbv find v(cmfb) at=7.49u
meas tran idd avg i(vdd) from=6u to=8u
let err = held3*1000
echo "error_mv = $&err"
meas tran vin3 find vind at=7.49u
meas tran first3 find vfirst at=7.49u
print first3 vin3 held1 held2 held3 cm3 cmn3 vcmv cmfbv idd
wrdata /tmp/work/core_hold.txt v(outp) v(outn) v(cmfb) v(vgp) v(vgn)
.endc
.end
