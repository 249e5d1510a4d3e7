nocg timing at one corner

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clksource 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)
Rclk clksource clk 50

Xnocg vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b strobe nocg

* LOADS
XCphi1 phi1 0 cparasitic c=60f
XCphi1b phi1b 0 cparasitic c=60f
XCphi2 phi2 0 cparasitic c=60f
XCphi2b phi2b 0 cparasitic c=60f
XCphi1e phi1e 0 cparasitic c=30f
XCphi1eb phi1eb 0 cparasitic c=30f
XCstrobe strobe 0 cparasitic c=20f

.control
set num_threads=1
save vdd clk phi1 phi1b phi1e phi1eb phi2 phi2b strobe
tran 20p 2.2u
let half = v(vdd)[0]/2

* RISING CLOCK, SECOND CYCLE
meas tran clk_rise when v(clk)=$&half rise=1 td=1050n
meas tran phi1e_fall when v(phi1e)=$&half fall=1 td=1050n
meas tran phi1eb_rise when v(phi1eb)=$&half rise=1 td=1050n
meas tran phi1_fall when v(phi1)=$&half fall=1 td=1050n
meas tran phi1b_rise when v(phi1b)=$&half rise=1 td=1050n
meas tran phi2_rise when v(phi2)=$&half rise=1 td=1050n
meas tran phi2b_fall when v(phi2b)=$&half fall=1 td=1050n

* FALLING CLOCK
meas tran clk_fall when v(clk)=$&half fall=1 td=1550n
meas tran strobe_rise when v(strobe)=$&half rise=1 td=1550n
meas tran strobe_fall when v(strobe)=$&half fall=1 td=1550n
meas tran phi2_fall when v(phi2)=$&half fall=1 td=1550n
meas tran phi2b_rise when v(phi2b)=$&half rise=1 td=1550n
meas tran phi1e_rise when v(phi1e)=$&half rise=1 td=1550n
meas tran phi1eb_fall when v(phi1eb)=$&half fall=1 td=1550n
meas tran phi1_rise when v(phi1)=$&half rise=1 td=1550n
meas tran phi1b_fall when v(phi1b)=$&half fall=1 td=1550n

* GAPS
let gap_phi1e_phi1_ns = (phi1_fall - phi1e_fall)*1e9
let gap_phi1_phi2_ns = (phi2_rise - phi1_fall)*1e9
let strobe_to_phi2_ns = (phi2_fall - strobe_rise)*1e9
let gap_phi2_phi1_ns = (phi1e_rise - phi2_fall)*1e9
if phi1_rise < phi1e_rise
  let gap_phi2_phi1_ns = (phi1_rise - phi2_fall)*1e9
end
let hold_ns = (phi2_fall - phi2_rise)*1e9
let clk_to_phi2_ns = (phi2_rise - clk_rise)*1e9
let strobe_width_ns = (strobe_fall - strobe_rise)*1e9

* COMPLEMENT SKEW
let skews = vector(6)*0
let skews[0] = abs(phi1eb_rise - phi1e_fall)
let skews[1] = abs(phi1b_rise - phi1_fall)
let skews[2] = abs(phi2b_fall - phi2_rise)
let skews[3] = abs(phi2b_rise - phi2_fall)
let skews[4] = abs(phi1eb_fall - phi1e_rise)
let skews[5] = abs(phi1b_fall - phi1_rise)
let skew_ns = vecmax(skews)*1e9

* EDGES, 10 TO 90 PERCENT
let low = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9
let edges = vector(14)*0
meas tran phi1_rise_time trig v(phi1) val=$&low rise=1 td=1050n targ v(phi1) val=$&high rise=1 td=1050n
meas tran phi1_fall_time trig v(phi1) val=$&high fall=1 td=1050n targ v(phi1) val=$&low fall=1 td=1050n
let edges[0] = phi1_rise_time
let edges[1] = phi1_fall_time
meas tran phi1b_rise_time trig v(phi1b) val=$&low rise=1 td=1050n targ v(phi1b) val=$&high rise=1 td=1050n
meas tran phi1b_fall_time trig v(phi1b) val=$&high fall=1 td=1050n targ v(phi1b) val=$&low fall=1 td=1050n
let edges[2] = phi1b_rise_time
let edges[3] = phi1b_fall_time
meas tran phi1e_rise_time trig v(phi1e) val=$&low rise=1 td=1050n targ v(phi1e) val=$&high rise=1 td=1050n
meas tran phi1e_fall_time trig v(phi1e) val=$&high fall=1 td=1050n targ v(phi1e) val=$&low fall=1 td=1050n
let edges[4] = phi1e_rise_time
let edges[5] = phi1e_fall_time
meas tran phi1eb_rise_time trig v(phi1eb) val=$&low rise=1 td=1050n targ v(phi1eb) val=$&high rise=1 td=1050n
meas tran phi1eb_fall_time trig v(phi1eb) val=$&high fall=1 td=1050n targ v(phi1eb) val=$&low fall=1 td=1050n
let edges[6] = phi1eb_rise_time
let edges[7] = phi1eb_fall_time
meas tran phi2_rise_time trig v(phi2) val=$&low rise=1 td=1050n targ v(phi2) val=$&high rise=1 td=1050n
meas tran phi2_fall_time trig v(phi2) val=$&high fall=1 td=1050n targ v(phi2) val=$&low fall=1 td=1050n
let edges[8] = phi2_rise_time
let edges[9] = phi2_fall_time
meas tran phi2b_rise_time trig v(phi2b) val=$&low rise=1 td=1050n targ v(phi2b) val=$&high rise=1 td=1050n
meas tran phi2b_fall_time trig v(phi2b) val=$&high fall=1 td=1050n targ v(phi2b) val=$&low fall=1 td=1050n
let edges[10] = phi2b_rise_time
let edges[11] = phi2b_fall_time
meas tran strobe_rise_time trig v(strobe) val=$&low rise=1 td=1050n targ v(strobe) val=$&high rise=1 td=1050n
meas tran strobe_fall_time trig v(strobe) val=$&high fall=1 td=1050n targ v(strobe) val=$&low fall=1 td=1050n
let edges[12] = strobe_rise_time
let edges[13] = strobe_fall_time
let edge_ns = vecmax(edges)*1e9

echo "gap_phi1e_phi1_ns = $&gap_phi1e_phi1_ns"
echo "gap_phi1_phi2_ns = $&gap_phi1_phi2_ns"
echo "strobe_to_phi2_ns = $&strobe_to_phi2_ns"
echo "gap_phi2_phi1_ns = $&gap_phi2_phi1_ns"
echo "hold_ns = $&hold_ns"
echo "clk_to_phi2_ns = $&clk_to_phi2_ns"
echo "strobe_width_ns = $&strobe_width_ns"
echo "skew_ns = $&skew_ns"
echo "edge_ns = $&edge_ns"
.endc
.end
