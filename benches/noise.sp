noise: held-output noise, hold-phase .noise plus sampled kT/C (an estimate)
.include cells/core.spice
.param cm={vdd/2} noise_split=0 curves=0 fast=0
.csparam split={noise_split}
.csparam curves={curves}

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
Vinp inp_source 0 {cm} AC 1
Vinn inn_source 0 {cm}
Rinp inp_source inp 200
Rinn inn_source inn 200

* CORE WITH ITS LOADS
Xcore vdd 0 inp inn outp outn outp outn vgp vgn vtop vcm rate loadgate pgatep pgaten phi1 phi1b phi1e phi1eb phi2 phi2b ibp core
Xtrim vdd 0 vgp vgn phi2 0 0 0 0 0 0 vtrh trimdac
Xcomparator vdd 0 outp outn 0 strobe 0 cmp comparator
XCloadp outp 0 cap_cmim w=25.8u l=25.8u
XCloadn outn 0 cap_cmim w=25.8u l=25.8u

* DC CLOSURE
* Each virtual ground closes through a noiseless 1 Gohm path from its output, offset by VTOP - VCM,
* so it sits at VTOP with the output at VCM and no current flows. A resistor from the output
* straight to the virtual ground would put it halfway between the two. The common mode of the
* virtual grounds is held 100 times stiffer, because the pair's gate leakage (about 6 pA at 100 C)
* would otherwise pull it 7 mV off. The 1 Gohm corner near 120 Hz also bounds the leakage noise
* that the floating nodes integrate, which in the circuit the track phase resets every period.
* The load gates close to the first-stage common mode, and each PMOS output gate to a copy of
* its refresh charge, so neither closure carries signal current.
Bgrounds grounds 0 V = v(vtop) + 100 * (v(vtop) - (v(vgp) + v(vgn))/2)
Bclosep closep 0 V = v(grounds) + v(outp) - v(vcm)
Bclosen closen 0 V = v(grounds) + v(outn) - v(vcm)
Rclosep closep vgp 1G noisy=0
Rclosen closen vgn 1G noisy=0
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

* TEMPERATURE
Btemp celsius 0 V = temper
Rtemp celsius 0 1meg noisy=0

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
let kelvin = v(celsius) + 273.15
set kelvin = "$&kelvin"
print v(outp) v(outn) v(vcm) v(pgatep) v(pgaten) v(xcore.reference) v(vgp) v(vgn) v(vtop)
if common_error > 5m
  echo "Error: the outputs sit more than 5 mV from VCM, so .noise would linearise the wrong point"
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
noise v(outp,outn) vinp dec 20 1 10g 1

* DENSITY FOR THE DATASHEET
if curves > 0.5
  setplot noise1
  wrdata noise_density.txt onoise_spectrum
end
setplot noise2
let ota_uv = onoise_total * 1e6

* NOISE SPLIT
* Sums in squares of the per-device parts that the summary keeps. The extracted core has numbered devices, so the split runs only on the
* schematic (signoff sim ... noise --schematic --at noise_split=1), and a missing device there
* stops the run.
if split > 0.5
  let pair_sq = 0
  foreach device xcore.xota.xminp.nsg13_lv_pmos xcore.xota.xminn.nsg13_lv_pmos
    foreach part idid ididedge flicker igig igs igd ibs ibd rgate
      let pair_sq = pair_sq + onoise_total_n.$device[]_$part ^ 2
    end
  end
  let second_stage_sq = 0
  foreach device xcore.xota.xmdrivep.nsg13_lv_nmos xcore.xota.xmdriven.nsg13_lv_nmos xcore.xota.xmpushp.nsg13_lv_pmos xcore.xota.xmpushn.nsg13_lv_pmos
    foreach part idid ididedge flicker igig igs igd ibs ibd rgate
      let second_stage_sq = second_stage_sq + onoise_total_n.$device[]_$part ^ 2
    end
  end
  let loads_sq = 0
  foreach device xcore.xota.xmloadp.nsg13_lv_nmos xcore.xota.xmloadn.nsg13_lv_nmos xcore.xota.xmcrossp.nsg13_lv_nmos xcore.xota.xmcrossn.nsg13_lv_nmos
    foreach part idid ididedge flicker igig igs igd ibs ibd rgate
      let loads_sq = loads_sq + onoise_total_n.$device[]_$part ^ 2
    end
  end
  let switches_sq = 0
  foreach device xcore.xfeedbackp.xmp.nsg13_lv_pmos xcore.xfeedbackp.xmn.nsg13_lv_nmos xcore.xfeedbackn.xmp.nsg13_lv_pmos xcore.xfeedbackn.xmn.nsg13_lv_nmos xcore.xmbottomp.nsg13_lv_nmos xcore.xmbottomn.nsg13_lv_nmos
    foreach part idid ididedge flicker igig igs igd ibs ibd rgate
      let switches_sq = switches_sq + onoise_total_n.$device[]_$part ^ 2
    end
  end
  let null_sq = 0
  foreach resistor xrnullp xrslowp xrnulln xrslown
    let null_sq = null_sq + "onoise_total_n.xcore.xota.$resistor.nr1_body thermal noise" ^ 2
    let null_sq = null_sq + "onoise_total_n.xcore.xota.$resistor.nr1_body 1/f noise" ^ 2
    let null_sq = null_sq + "onoise_total_n.xcore.xota.$resistor.nr1_end 1 resistance thermal noise" ^ 2
    let null_sq = null_sq + "onoise_total_n.xcore.xota.$resistor.nr1_end 2 resistance thermal noise" ^ 2
  end
  foreach device xcore.xota.xfastp.xmn.nsg13_lv_nmos xcore.xota.xfastp.xmp.nsg13_lv_pmos xcore.xota.xfastn.xmn.nsg13_lv_nmos xcore.xota.xfastn.xmp.nsg13_lv_pmos
    foreach part idid ididedge flicker igig igs igd ibs ibd rgate
      let null_sq = null_sq + onoise_total_n.$device[]_$part ^ 2
    end
  end
  let flicker_sq = 0
  foreach device xcore.xota.xminp.nsg13_lv_pmos xcore.xota.xminn.nsg13_lv_pmos xcore.xota.xmloadp.nsg13_lv_nmos xcore.xota.xmloadn.nsg13_lv_nmos xcore.xota.xmdrivep.nsg13_lv_nmos xcore.xota.xmdriven.nsg13_lv_nmos xcore.xota.xmpushp.nsg13_lv_pmos xcore.xota.xmpushn.nsg13_lv_pmos
    let flicker_sq = flicker_sq + onoise_total_n.$device[]_flicker ^ 2
  end
  let other_sq = onoise_total^2 - pair_sq - second_stage_sq - loads_sq - switches_sq - null_sq
  if other_sq < -1e-3 * onoise_total^2
    echo "Error: the noise groups add up to more than the total"
    quit
  end
  let pair_uv = sqrt(pair_sq) * 1e6
  let second_stage_uv = sqrt(second_stage_sq) * 1e6
  let loads_uv = sqrt(loads_sq) * 1e6
  let switches_uv = sqrt(switches_sq) * 1e6
  let null_uv = sqrt(null_sq) * 1e6
  let other_uv = sqrt(abs(other_sq)) * 1e6
  let flicker_pct = 100 * flicker_sq / onoise_total^2
  echo "pair_uv = $&pair_uv"
  echo "second_stage_uv = $&second_stage_uv"
  echo "loads_uv = $&loads_uv"
  echo "null_uv = $&null_uv"
  echo "switches_uv = $&switches_uv"
  echo "other_uv = $&other_uv"
  echo "flicker_pct = $&flicker_pct"
else
  echo "Note: noise split not computed, it needs the schematic and noise_split=1"
end

* SAMPLED KT/C
* 2kT(Cs + Cp)/Cs^2 for the two sides, with Cs = 1 pF and Cp = 0.395 pF at each virtual
* ground: trim array 0.25 pF, amplifier input, bottom-plate switch and wiring. The figure is that
* of the amplifier with neutralising devices, which added to the input, so it is kept as a bound.
let sampled = sqrt(2 * 1.380649e-23 * $kelvin * 1.395e-12 / 1e-24)
let sampled_uv = sampled * 1e6
let total_uv = sqrt(ota_uv^2 + sampled_uv^2)
echo "ota_uv = $&ota_uv"
echo "sampled_uv = $&sampled_uv"
echo "total_uv = $&total_uv"
.endc
.end
