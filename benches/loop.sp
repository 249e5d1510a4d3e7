loop: differential loop gain of the amplifier in hold by Tian's method
.include cells/core.spice
.param cm={vdd/2} vac=1 iac=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 2u
Xbias vdd 0 ibias ibp ibn vtop vcm vtrh vbcm bias

* STATIC HOLD
Vphi1 phi1 0 0
Vphi1b phi1b 0 {vdd}
Vphi1e phi1e 0 0
Vphi1eb phi1eb 0 {vdd}
Vphi2 phi2 0 {vdd}
Vphi2b phi2b 0 0
Vstrobe strobe 0 0

* INPUT
Vin in_source 0 {cm}
Rinp in_source inp 200
Rinn in_source inn 200

* PROBE
* The loop is broken between each output and its feedback pin. Voltage and current are
* injected in antiphase on the two sides, so the p side reads the differential half-circuit.
Vprobep returnp outp DC 0 AC {vac}
Vproben returnn outn DC 0 AC {-vac}
Iprobep 0 returnp AC {iac}
Iproben 0 returnn AC {-iac}

* CORE WITH ITS LOADS
Xcore vdd 0 inp inn outp outn returnp returnn vgp vgn vtop vcm vbcm cmfb phi1 phi1b phi1e phi1eb phi2 phi2b ibp core
Xtrim vdd 0 vgp vgn phi2 0 0 0 0 0 0 vtrh trimdac
Xcomparator vdd 0 outp outn 0 strobe 0 cmp comparator
XCloadp outp 0 cap_cmim w=25.8u l=25.8u
XCloadn outn 0 cap_cmim w=25.8u l=25.8u

* DC CLOSURE
* As in the noise bench: 1 Gohm at the virtual grounds, a 1 Mohm common-mode copy of the
* refresh charge into the CMFB node.
Rfeedbackp outp vgp 1G noisy=0
Rfeedbackn outn vgn 1G noisy=0
Rtopp vgp vtop 1G noisy=0
Rtopn vgn vtop 1G noisy=0
Bcharge charge 0 V = v(xcore.xcmfb.reference) + (v(outp) + v(outn))/2 - v(vcm)
Rcharge charge cmfb 1meg noisy=0

.control
set num_threads=1
op
let common_mv = ((v(outp) + v(outn))/2 - v(vcm)) * 1000
let common_error = abs(common_mv) / 1000
echo "common_mv = $&common_mv"
let differential = abs(v(outp) - v(outn))
if common_error > 5m
  echo "Error: the outputs sit more than 5 mV from VCM"
  quit
end
if differential > 5m
  echo "Error: the outputs differ by more than 5 mV at the operating point"
  quit
end

* VOLTAGE INJECTION
ac dec 40 10k 1g
let voltage_gain = -v(outp)/v(returnp)

* CURRENT INJECTION
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10k 1g
let returned = -i(vprobep)
let current_gain = -returned/(1 + returned)
let loop_gain = (ac1.voltage_gain*current_gain - 1)/(ac1.voltage_gain + current_gain + 2)
let magnitude = mag(loop_gain)
let phase = cph(loop_gain) * 180 / pi
let dc_gain_db = db(loop_gain[0])
meas ac crossover_hz when magnitude=1 fall=1
meas ac crossing_phase find phase when magnitude=1 fall=1
let phase_margin_deg = 180 + crossing_phase
echo "dc_gain_db = $&dc_gain_db"
echo "crossover_hz = $&crossover_hz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
