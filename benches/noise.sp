noise: held-output noise, hold-phase .noise plus sampled kT/C (an estimate)
.include cells/core.spice
.param cm={vdd/2}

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
Vinp inp_source 0 {cm} AC 1
Vinn inn_source 0 {cm}
Rinp inp_source inp 200
Rinn inn_source inn 200

* CORE WITH ITS LOADS
Xcore vdd 0 inp inn outp outn outp outn vgp vgn vtop vcm vbcm cmfb phi1 phi1b phi1e phi1eb phi2 phi2b ibp core
Xtrim vdd 0 vgp vgn phi2 0 0 0 0 0 0 vtrh trimdac
Xcomparator vdd 0 outp outn 0 strobe 0 cmp comparator
XCloadp outp 0 cap_cmim w=25.8u l=25.8u
XCloadn outn 0 cap_cmim w=25.8u l=25.8u

* DC CLOSURE
* Noiseless 1 Gohm paths give the floating virtual grounds and the CMFB node the operating
* point that the switched capacitors would hold. 1 Tohm loses to the solver's gmin and the gate
* leakage, so 1 Gohm is used. Against 1 pF it acts only below 160 Hz. The CMFB node carries
* about 80 pA of gate leakage and gets 1 Mohm, which also keeps the operating point unique at
* slow_cold (10 Mohm let the outputs settle 34 mV low). Its copy follows the common mode only.
Rfeedbackp outp vgp 1G noisy=0
Rfeedbackn outn vgn 1G noisy=0
Rtopp vgp vtop 1G noisy=0
Rtopn vgn vtop 1G noisy=0
Bcharge charge 0 V = v(xcore.xcmfb.reference) + (v(outp) + v(outn))/2 - v(vcm)
Rcharge charge cmfb 1meg noisy=0

* TEMPERATURE
Btemp celsius 0 V = temper
Rtemp celsius 0 1meg noisy=0

.control
set num_threads=1
op
let common_mv = ((v(outp) + v(outn))/2 - v(vcm)) * 1000
let common_error = abs(common_mv) / 1000
echo "common_mv = $&common_mv"
let differential = abs(v(outp) - v(outn))
let kelvin = v(celsius) + 273.15
set kelvin = "$&kelvin"
print v(outp) v(outn) v(vcm) v(cmfb) v(xcore.xcmfb.reference) v(vgp) v(vgn) v(vtop)
if common_error > 5m
  echo "Error: the outputs sit more than 5 mV from VCM, so .noise would linearise the wrong point"
  quit
end
if differential > 5m
  echo "Error: the outputs differ by more than 5 mV at the operating point"
  quit
end
noise v(outp,outn) vinp dec 20 1 10g
setplot noise2
let ota_uv = onoise_total * 1e6

* SAMPLED KT/C
* 2kT(Cs + Cp)/Cs^2 for the two sides, with Cs = 1 pF and Cp = 0.35 pF at each virtual
* ground (amplifier input, trim array, bottom-plate switch and wiring).
let sampled = sqrt(2 * 1.380649e-23 * $kelvin * 1.35e-12 / 1e-24)
let sampled_uv = sampled * 1e6
let total_uv = sqrt(ota_uv^2 + sampled_uv^2)
echo "ota_uv = $&ota_uv"
echo "sampled_uv = $&sampled_uv"
echo "total_uv = $&total_uv"
.endc
.end
