ringdown: phase margin of the hold loop from the step response to a charge packet at the virtual grounds
.include cells/core.spice
.param cm={vdd/2} fast=0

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

* CHARGE PACKET
* 10 fC in antiphase over 5 ns, short against the loop's time constant, so the held output
* takes a 10 mV differential step with the closed loop's own ringing.
Ikickp 0 vgp PULSE(0 2u 200n 0.5n 0.5n 4.5n 10u)
Ikickn vgn 0 PULSE(0 2u 200n 0.5n 0.5n 4.5n 10u)

* CORE WITH ITS LOADS
Xcore vdd 0 inp inn outp outn outp outn vgp vgn vtop vcm rate loadgate pgatep pgaten phi1 phi1b phi1e phi1eb phi2 phi2b ibp core
Xtrim vdd 0 vgp vgn phi2 0 0 0 0 0 0 vtrh trimdac
Xcomparator vdd 0 outp outn 0 strobe 0 cmp comparator
XCloadp outp 0 cap_cmim w=25.8u l=25.8u
XCloadn outn 0 cap_cmim w=25.8u l=25.8u

* DC CLOSURE
* As in the loop bench: each virtual ground sits at VTOP with its output at VCM, and the load and
* PMOS output gates rest where the track leaves them. 100 Gohm does not act within the 2 us run.
Bgrounds grounds 0 V = v(vtop) + 1e4 * (v(vtop) - (v(vgp) + v(vgn))/2)
Bclosep closep 0 V = v(grounds) + v(outp) - v(vcm)
Bclosen closen 0 V = v(grounds) + v(outn) - v(vcm)
Rclosep closep vgp 100G noisy=0
Rclosen closen vgn 100G noisy=0
* The load-gate closure is 1 Mohm for the leakage at ff, 100 C, as in the loop bench.
Bdiode diode 0 V = (v(xcore.firstp) + v(xcore.firstn))/2
Rdiode diode loadgate 1meg noisy=0
* Both PMOS gates close to the same charge, as the track short leaves them. An off switch
* between them leaks a few nA, which through a closure that followed their difference put the
* outputs more than 5 mV apart.
Bchargep chargep 0 V = v(xcore.reference) + (v(outp) + v(outn))/2 - v(vcm)
Bchargen chargen 0 V = v(xcore.reference) + (v(outp) + v(outn))/2 - v(vcm)
Rchargep chargep pgatep 10meg noisy=0
Rchargen chargen pgaten 10meg noisy=0
.options rshunt=1e12

.control
set num_threads=1
save outp outn vgp vgn vtop vcm
* Steps of up to 1 ns read the margins within 0.2 degree of 0.2 ns steps at slow_cold and
* fast_cold on the extraction of 627198a, in a quarter of the time.
tran 0.2n 1.2u 0 1n
let held = v(outp) - v(outn)

* OPERATING POINT
* The loop bench's checks, read before the packet. A gate closure pulled away by leakage gave
* a margin from a wrong point here, and nothing stopped it.
let common = (v(outp) + v(outn))/2 - v(vcm)
let ground_p = v(vgp) - v(vtop)
let ground_n = v(vgn) - v(vtop)
meas tran common_start find common at=190n
meas tran ground_p_start find ground_p at=190n
meas tran ground_n_start find ground_n at=190n
let common_mv = common_start * 1000
let ground_p_mv = ground_p_start * 1000
let ground_n_mv = ground_n_start * 1000
echo "common_mv = $&common_mv"
echo "ground_p_mv = $&ground_p_mv"
echo "ground_n_mv = $&ground_n_mv"
meas tran start find held at=190n
meas tran final find held at=1.19u
if abs(common_mv) > 5
  echo "Error: the outputs sit more than 5 mV from VCM"
  quit
end
if abs(start) > 5m
  echo "Error: the outputs differ by more than 5 mV before the packet"
  quit
end
if abs(ground_p_mv) > 5 | abs(ground_n_mv) > 5
  echo "Error: a virtual ground sits more than 5 mV from VTOP"
  quit
end
let step = final - start
if abs(step) < 5m
  echo "Error: the charge packet moved the output by less than 5 mV"
  quit
end

* OVERSHOOT
let response = (held - start) / step
meas tran peak max response from=200n to=1.19u
let overshoot = peak - 1
let overshoot_pct = overshoot * 100

* SECOND-ORDER EQUIVALENT
* Damping from the overshoot, then the margin of the two-pole loop with that damping. With no
* overshoot the damping is at least 1, which is 76 degrees or more.
if overshoot > 1e-4
  let logarithm = ln(overshoot)
  let damping = -logarithm / sqrt(pi^2 + logarithm^2)
else
  let damping = 1
end
let margin = atan(2*damping / sqrt(sqrt(1 + 4*damping^4) - 2*damping^2))
let ringdown_pm_deg = margin * 180 / pi
let step_mv = step * 1000
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "damping = $&damping"
echo "phase_margin_deg = $&ringdown_pm_deg"
.endc
.end
