cmloop: common-mode loop of the amplifier and its CMFB in hold by Tian's method
.param cm={vdd/2} vac=1 iac=0 fast=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 2u
Xbias vdd 0 ibias ibp ibn vtop vcm vtrh bias

* STATIC HOLD
Vphi1 phi1 0 0
Vphi1b phi1b 0 {vdd}
Vphi2 phi2 0 {vdd}
Vphi2b phi2b 0 0

* RATE
Vrate rate 0 {fast*vdd}

* AMPLIFIER AND CMFB
* The loop is broken between each CMFB half and its PMOS output gate, with the same injection on
* both sides, so the p side reads the common-mode half-circuit.
Xota vdd 0 vgn vgp outp outn firstp firstn zerop zeron loadgate pgatep pgaten reference ibp rate ota
Xcmfb vdd 0 outp outn controlp controln vcm reference phi1 phi1b phi2 phi2b cmfb
Vprobep pgatep controlp DC 0 AC {vac}
Vproben pgaten controln DC 0 AC {vac}
Iprobep 0 pgatep AC {iac}
Iproben 0 pgaten AC {iac}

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
* VTOP - VCM, with its common mode held stiffer. The load gates close to the first-stage common
* mode, and a 10 Mohm copy of the refresh charge closes each CMFB half.
Bgrounds grounds 0 V = v(vtop) + 100 * (v(vtop) - (v(vgp) + v(vgn))/2)
Bclosep closep 0 V = v(grounds) + v(outp) - v(vcm)
Bclosen closen 0 V = v(grounds) + v(outn) - v(vcm)
Rclosep closep vgp 1G noisy=0
Rclosen closen vgn 1G noisy=0
* The load-gate closure is 1 Mohm for the leakage at ff, 100 C, as in the loop bench.
Bdiode diode 0 V = (v(firstp) + v(firstn))/2
Rdiode diode loadgate 1meg noisy=0
Bchargep chargep 0 V = v(reference) + (v(outp) + v(outn))/2 - v(vcm) + (v(controlp) - v(controln))/2
Bchargen chargen 0 V = v(reference) + (v(outp) + v(outn))/2 - v(vcm) - (v(controlp) - v(controln))/2
Rchargep chargep controlp 10meg noisy=0
Rchargen chargen controln 10meg noisy=0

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
let voltage_gain = -v(controlp)/v(pgatep)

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
let low_gain_db = db(loop_gain[0])
meas ac crossover_hz when magnitude=1 fall=1
meas ac crossing_phase find phase when magnitude=1 fall=1
* The phase is unwrapped from the lowest frequency, and one extracted run read +249 degrees at
* the crossing where -111 was meant. It is taken into (-360, 0] as a lag, so a lead or a lag
* past 180 degrees reads as a margin below zero rather than above 180.
let crossing_lag = crossing_phase - 360 * ceil(crossing_phase / 360)
let phase_margin_deg = 180 + crossing_lag
echo "low_gain_db = $&low_gain_db"
echo "crossover_hz = $&crossover_hz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
