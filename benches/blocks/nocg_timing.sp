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

* SUPPLY RAMP COPY
* A second copy powers up from 0 V over 1 us with the clock running and scaled to its supply.
* The transient starts from zero (uic) because the operating point of a copy at 0 V supply fails at slow_cold,
* so the first 50 ns of the nominal copy, its own power-up step, are left out of node_max_mv and node_min_mv.
Vramp vddramp 0 PWL(0 0 1u {vdd})
Bclkramp clkrampsource 0 V = v(clksource)*v(vddramp)/{vdd}
Rclkramp clkrampsource clkramp 50
Xramp vddramp vss clkramp rampphi1 rampphi1b rampphi1e rampphi1eb rampphi2 rampphi2b rampstrobe nocg
XCrampphi1 rampphi1 0 cparasitic c=60f
XCrampphi1b rampphi1b 0 cparasitic c=60f
XCrampphi2 rampphi2 0 cparasitic c=60f
XCrampphi2b rampphi2b 0 cparasitic c=60f
XCrampphi1e rampphi1e 0 cparasitic c=30f
XCrampphi1eb rampphi1eb 0 cparasitic c=30f
XCrampstrobe rampstrobe 0 cparasitic c=20f

.control
set num_threads=1
save vdd clk phi1 phi1b phi1e phi1eb phi2 phi2b strobe vddramp

* NODES OF THE CELL
set cellnodes = ( clkb clkdelayed clkhold clkholdstack clkstage1 clkstage2 clkstage3 early latch1 latch1stack latch2 latch2stack late lateb latestack off1 off1delayed off1stage1 off2 off2delayed off2stage1 on1 on1delayed on1stage1 on2 on2b strobeb strobebstack )
set ports = ( phi1 phi1b phi1e phi1eb phi2 phi2b strobe )
foreach node $cellnodes
  save xnocg.$node xramp.$node
end
foreach port $ports
  save ramp$port
end

* Steps of up to 0.5 ns moved every gap by at most 14 ps against 0.1 ns at fast_cold and
* slow_cold, in a third of the time.
tran 0.1n 2.2u 0 0.5n uic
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

* NODE EXCURSION BEYOND THE RAILS
let node_max = -1
let node_min = -1
let ramp_node_max = -1
let ramp_node_min = -1
set highest = none
set lowest = none
set ramphighest = none
set ramplowest = none
let settled = time gt 50e-9
foreach node $cellnodes
  let top = vecmax((v(xnocg.$node) - v(vdd))*settled - 10*(1 - settled))
  let bottom = -vecmin(v(xnocg.$node)*settled + 10*(1 - settled))
  if top > node_max
    let node_max = top
    set highest = $node
  end
  if bottom > node_min
    let node_min = bottom
    set lowest = $node
  end
  let top = vecmax(v(xramp.$node) - v(vddramp))
  let bottom = -vecmin(v(xramp.$node))
  if top > ramp_node_max
    let ramp_node_max = top
    set ramphighest = $node
  end
  if bottom > ramp_node_min
    let ramp_node_min = bottom
    set ramplowest = $node
  end
end
foreach port $ports
  let top = vecmax((v($port) - v(vdd))*settled - 10*(1 - settled))
  let bottom = -vecmin(v($port)*settled + 10*(1 - settled))
  if top > node_max
    let node_max = top
    set highest = $port
  end
  if bottom > node_min
    let node_min = bottom
    set lowest = $port
  end
  let top = vecmax(v(ramp$port) - v(vddramp))
  let bottom = -vecmin(v(ramp$port))
  if top > ramp_node_max
    let ramp_node_max = top
    set ramphighest = $port
  end
  if bottom > ramp_node_min
    let ramp_node_min = bottom
    set ramplowest = $port
  end
end
let node_max_mv = node_max*1e3
let node_min_mv = node_min*1e3
let ramp_node_max_mv = ramp_node_max*1e3
let ramp_node_min_mv = ramp_node_min*1e3

echo "gap_phi1e_phi1_ns = $&gap_phi1e_phi1_ns"
echo "gap_phi1_phi2_ns = $&gap_phi1_phi2_ns"
echo "strobe_to_phi2_ns = $&strobe_to_phi2_ns"
echo "gap_phi2_phi1_ns = $&gap_phi2_phi1_ns"
echo "hold_ns = $&hold_ns"
echo "clk_to_phi2_ns = $&clk_to_phi2_ns"
echo "strobe_width_ns = $&strobe_width_ns"
echo "skew_ns = $&skew_ns"
echo "edge_ns = $&edge_ns"
echo "node_max_mv = $&node_max_mv"
echo "node_min_mv = $&node_min_mv"
echo "ramp_node_max_mv = $&ramp_node_max_mv"
echo "ramp_node_min_mv = $&ramp_node_min_mv"
echo "highest node $highest, lowest node $lowest, with supply ramp $ramphighest and $ramplowest"
.endc
.end
