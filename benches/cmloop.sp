cmloop: common-mode loop of the amplifier and its CMFB in hold by Tian's method
.param cm={vdd/2} vac=1 iac=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 2u
Xbias vdd 0 ibias ibp ibn vtop vcm vtrh vbcm bias

* STATIC HOLD
Vphi1 phi1 0 0
Vphi1b phi1b 0 {vdd}
Vphi2 phi2 0 {vdd}
Vphi2b phi2b 0 0

* AMPLIFIER AND CMFB
* The probe sits between the CMFB output and the gates of the second-stage sources.
Xota vdd 0 vgn vgp outp outn gates ibp ota
Xcmfb vdd 0 outp outn control vcm vbcm phi1 phi1b phi2 phi2b cmfb
Vprobe gates control DC 0 AC {vac}
Iprobe 0 gates AC {iac}

* HOLD NETWORK
* Sampling capacitors across each output and its virtual ground, trim array and wiring as a
* lumped 0.3 pF, and the 1 pF output loads.
XCsamplep outp vgp cap_cmim w=25.8u l=25.8u
XCsamplen outn vgn cap_cmim w=25.8u l=25.8u
XCgroundp vgp 0 cparasitic c=0.3p
XCgroundn vgn 0 cparasitic c=0.3p
XCloadp outp 0 cap_cmim w=25.8u l=25.8u
XCloadn outn 0 cap_cmim w=25.8u l=25.8u

* DC CLOSURE
* As in the noise bench: each virtual ground closes through 1 Gohm from its output, offset by
* VTOP - VCM, with its common mode held stiffer, and a 1 Mohm common-mode copy of the refresh
* charge closes the CMFB line.
Bgrounds grounds 0 V = v(vtop) + 100 * (v(vtop) - (v(vgp) + v(vgn))/2)
Bclosep closep 0 V = v(grounds) + v(outp) - v(vcm)
Bclosen closen 0 V = v(grounds) + v(outn) - v(vcm)
Rclosep closep vgp 1G noisy=0
Rclosen closen vgn 1G noisy=0
Bcharge charge 0 V = v(xcmfb.reference) + (v(outp) + v(outn))/2 - v(vcm)
Rcharge charge control 1meg noisy=0

.control
set num_threads=1
op
let common_mv = ((v(outp) + v(outn))/2 - v(vcm)) * 1000
let common_error = abs(common_mv) / 1000
echo "common_mv = $&common_mv"
if common_error > 5m
  echo "Error: the outputs sit more than 5 mV from VCM"
  quit
end
let ground_p_mv = (v(vgp) - v(vtop)) * 1000
let ground_n_mv = (v(vgn) - v(vtop)) * 1000
echo "ground_p_mv = $&ground_p_mv"
echo "ground_n_mv = $&ground_n_mv"
if abs(ground_p_mv) > 5 | abs(ground_n_mv) > 5
  echo "Error: a virtual ground sits more than 5 mV from VTOP"
  quit
end

* VOLTAGE INJECTION
ac dec 40 10k 1g
let voltage_gain = -v(control)/v(gates)

* CURRENT INJECTION
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10k 1g
let returned = -i(vprobe)
let current_gain = -returned/(1 + returned)
let loop_gain = (ac1.voltage_gain*current_gain - 1)/(ac1.voltage_gain + current_gain + 2)
let magnitude = mag(loop_gain)
let phase = cph(loop_gain) * 180 / pi
let low_gain_db = db(loop_gain[0])
meas ac crossover_hz when magnitude=1 fall=1
meas ac crossing_phase find phase when magnitude=1 fall=1
let phase_margin_deg = 180 + crossing_phase
echo "low_gain_db = $&low_gain_db"
echo "crossover_hz = $&crossover_hz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
