loop: differential loop gain of the amplifier in hold by Tian's method
.include cells/core.spice
.param cm={vdd/2} vac=1 iac=0 fast=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 2u
Xbias vdd 0 ibias ibp ibn vtop vcm vtrh bias

* STATIC HOLD
Vphi1 phi1 0 0
Vphi1b phi1b 0 {vdd}
Vphi1e phi1e 0 0
Vphi1eb phi1eb 0 {vdd}
Vphi2 phi2 0 {vdd}
Vphi2b phi2b 0 0
Vstrobe strobe 0 0

* RATE
Vrate rate 0 {fast*vdd}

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
Xcore vdd 0 inp inn outp outn returnp returnn vgp vgn vtop vcm rate loadgate pgatep pgaten phi1 phi1b phi1e phi1eb phi2 phi2b ibp core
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

* The load gates and the PMOS output gates are set in track, so in a static hold they rest on
* leakage. The load gates close to the first-stage common mode, as the diode ties leave them,
* through 1 Mohm. Through 10 Mohm the leakage at ff, 1.08 V, 100 C held them 39 mV above it, and
* the outputs 33 mV above VCM, where each track resets them.
* Each PMOS gate closes to a copy of its refresh charge that follows the output common mode.
* The closure acts below about 10 kHz, so the low-frequency gain is the drivers' share.
Bdiode diode 0 V = (v(xcore.firstp) + v(xcore.firstn))/2
Rdiode diode loadgate 1meg noisy=0
* Both PMOS gates close to the same charge, as the track short leaves them. An off switch
* between them leaks a few nA, which through a closure that followed their difference put the
* outputs more than 5 mV apart.
Bchargep chargep 0 V = v(xcore.reference) + (v(outp) + v(outn))/2 - v(vcm)
Bchargen chargen 0 V = v(xcore.reference) + (v(outp) + v(outn))/2 - v(vcm)
Rchargep chargep pgatep 10meg noisy=0
Rchargen chargen pgaten 10meg noisy=0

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
* The amplifier gain is read at 100 Hz, below its dominant pole, from the voltage injection.
* The static loop gain and a held gain error are not printed. Their ratio to the amplifier gain
* read 1.16 to 1.95 where the capacitor ratio gives about 0.7, and the function bench measures
* the held error directly.
meas ac amplifier_low find ac1.amplifier_gain at=100
let amplifier_gain_db = db(amplifier_low)
meas ac crossover_hz when magnitude=1 fall=1
meas ac crossing_phase find phase when magnitude=1 fall=1
* The phase is unwrapped from the lowest frequency, and one extracted run read +249 degrees at
* the crossing where -111 was meant. It is taken into (-360, 0] as a lag, so a lead or a lag
* past 180 degrees reads as a margin below zero rather than above 180.
let crossing_lag = crossing_phase - 360 * ceil(crossing_phase / 360)
let phase_margin_deg = 180 + crossing_lag
echo "amplifier_gain_db = $&amplifier_gain_db"
echo "crossover_hz = $&crossover_hz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
