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
* Each virtual ground is closed from the feedback side of the break, offset by VTOP - VCM, so it
* sits at VTOP with its output at VCM and the low-frequency loop still runs through the probe.
* 100 Gohm acts only below 1.2 Hz against 1.35 pF. The common mode of the virtual grounds is held
* 10^4 times stiffer, so that the pair's gate leakage cannot pull it away from VTOP.
Bgrounds grounds 0 V = v(vtop) + 1e4 * (v(vtop) - (v(vgp) + v(vgn))/2)
Bclosep closep 0 V = v(grounds) + v(returnp) - v(vcm)
Bclosen closen 0 V = v(grounds) + v(returnn) - v(vcm)
Rclosep closep vgp 100G noisy=0
Rclosen closen vgn 100G noisy=0
Bcharge charge 0 V = v(xcore.xcmfb.reference) + (v(outp) + v(outn))/2 - v(vcm)
Rcharge charge cmfb 1meg noisy=0

* OPERATING POINT
* The stack nodes of the idle trim decode and comparator gates float between off devices, and
* at slow_cold gmin and source stepping fail on them. 1 Tohm from every node to ground, as
* large as the solver's own gmin, lets the operating point converge without the transient
* fallback.
.options rshunt=1e12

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
let ground_p_mv = (v(vgp) - v(vtop)) * 1000
let ground_n_mv = (v(vgn) - v(vtop)) * 1000
echo "ground_p_mv = $&ground_p_mv"
echo "ground_n_mv = $&ground_n_mv"
if abs(ground_p_mv) > 5 | abs(ground_n_mv) > 5
  echo "Error: a virtual ground sits more than 5 mV from VTOP"
  quit
end

* VOLTAGE INJECTION
ac dec 40 10 1g
let voltage_gain = -v(outp)/v(returnp)
let amplifier_gain = mag((v(outp) - v(outn))/(v(vgn) - v(vgp)))

* CURRENT INJECTION
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10 1g
let returned = -i(vprobep)
let current_gain = -returned/(1 + returned)
let loop_gain = (ac1.voltage_gain*current_gain - 1)/(ac1.voltage_gain + current_gain + 2)
let magnitude = mag(loop_gain)
let phase = cph(loop_gain) * 180 / pi

* LOW-FREQUENCY GAIN
* The amplifier gain is read at 100 Hz, below its dominant pole. The feedback factor is read at
* 100 kHz, because below a few kHz a leakage conductance at the virtual grounds (about 6 nS at
* fast_cold) shunts the capacitive divider, which the 450 ns hold never sees. Their product is the static loop gain T, and a 0.55 V
* differential level is held short by 0.55 V / T, which the function bench sees as gain error.
meas ac amplifier_low find ac1.amplifier_gain at=100
let feedback = magnitude / ac1.amplifier_gain
meas ac feedback_factor find feedback at=100k
let low_gain = amplifier_low * feedback_factor
let low_gain_db = db(low_gain)
let amplifier_gain_db = db(amplifier_low)
let gain_error_mv = 550 / low_gain
meas ac crossover_hz when magnitude=1 fall=1
meas ac crossing_phase find phase when magnitude=1 fall=1
let phase_margin_deg = 180 + crossing_phase
echo "low_gain_db = $&low_gain_db"
echo "feedback_factor = $&feedback_factor"
echo "gain_error_mv = $&gain_error_mv"
echo "amplifier_gain_db = $&amplifier_gain_db"
echo "crossover_hz = $&crossover_hz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
