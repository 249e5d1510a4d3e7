comparator decision at one corner

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vdd/2}

* INPUTS, 0.1 mV DIFFERENTIAL
* The inputs and swap change just after each strobe ends, so they are steady for 37 ns before the
* next one. The comparator's inputs follow through its 200 kohm resistors (about 20 ns at typical,
* longer with wcs passives), and in the macro the held output is steady for most of the hold.
Vplus plussource cm PWL(0 -50u 32n -50u 33n 50u 82n 50u 83n -50u 132n -50u 133n -50u 182n -50u 183n 50u 232n 50u 233n 50u 282n 50u 283n -50u 332n -50u 333n -50u 382n -50u 383n 50u)
Vminus minussource cm PWL(0 50u 32n 50u 33n -50u 82n -50u 83n 50u 132n 50u 133n 50u 182n 50u 183n -50u 232n -50u 233n -50u 282n -50u 283n 50u 332n 50u 333n 50u 382n 50u 383n -50u)
Rinp plussource inp 200
Rinn minussource inn 200
XCinp inp 0 cparasitic c=1p
XCinn inn 0 cparasitic c=1p

* CONTROLS
Vswap swap 0 PWL(0 0 32n 0 33n 0 82n 0 83n 0 132n 0 133n {vdd} 182n {vdd} 183n {vdd} 232n {vdd} 233n 0 282n 0 283n 0 332n 0 333n {vdd} 382n {vdd} 383n {vdd})
Ven en 0 {vdd}
Vstrobe strobesource 0 PULSE(0 {vdd} 20n 1n 1n 10n 50n)
Rstrobe strobesource strobe 50

Xcomparator vdd vss inp inn swap strobe en out comparator
XCout out 0 cparasitic c=10f

* FULL-SCALE COPY
* A second comparator decides on +-0.55 V, as on a held full-scale sample, where the latch
* nodes move fastest and couple furthest past the rails.
Vlarge largesource cm PULSE(-0.275 0.275 45n 1n 1n 49n 100n)
Blargen largensource 0 V = 2*v(cm) - v(largesource)
Rlargep largesource largep 200
Rlargen largensource largen 200
XClargep largep 0 cparasitic c=1p
XClargen largen 0 cparasitic c=1p
Xlarge vdd vss largep largen swap strobe en largeout comparator
XClargeout largeout 0 cparasitic c=10f

.control
set num_threads=1
save vdd strobe out vdd#branch
set latchnodes = ( latchplus latchminus drainplus drainminus plus minus clock tail sethigh resethigh setlow resetlow outb )
foreach node $latchnodes
  save xlarge.$node
end
tran 50p 470n
let half = v(vdd)[0]/2
let decide_ns = 0
let errors = 0

* STROBE 0, EXPECT 0
meas tran strobe0 when v(strobe)=$&half rise=1
meas tran out0 find v(out) at=45n
let decided = out0 gt half
if decided ne 0
  let errors = errors + 1
end

* STROBE 1, EXPECT 1
meas tran strobe1 when v(strobe)=$&half rise=2
meas tran out1 find v(out) at=95n
let decided = out1 gt half
if decided ne 1
  let errors = errors + 1
end
meas tran cross1 when v(out)=$&half cross=1 td=$&strobe1
let delay = (cross1 - strobe1)*1e9
if delay gt decide_ns
  let decide_ns = delay
end

* STROBE 2, EXPECT 0
meas tran strobe2 when v(strobe)=$&half rise=3
meas tran out2 find v(out) at=145n
let decided = out2 gt half
if decided ne 0
  let errors = errors + 1
end
meas tran cross2 when v(out)=$&half cross=1 td=$&strobe2
let delay = (cross2 - strobe2)*1e9
if delay gt decide_ns
  let decide_ns = delay
end

* STROBE 3, EXPECT 1
meas tran strobe3 when v(strobe)=$&half rise=4
meas tran out3 find v(out) at=195n
let decided = out3 gt half
if decided ne 1
  let errors = errors + 1
end
meas tran cross3 when v(out)=$&half cross=1 td=$&strobe3
let delay = (cross3 - strobe3)*1e9
if delay gt decide_ns
  let decide_ns = delay
end

* STROBE 4, EXPECT 0
meas tran strobe4 when v(strobe)=$&half rise=5
meas tran out4 find v(out) at=245n
let decided = out4 gt half
if decided ne 0
  let errors = errors + 1
end
meas tran cross4 when v(out)=$&half cross=1 td=$&strobe4
let delay = (cross4 - strobe4)*1e9
if delay gt decide_ns
  let decide_ns = delay
end

* STROBE 5, EXPECT 1
meas tran strobe5 when v(strobe)=$&half rise=6
meas tran out5 find v(out) at=295n
let decided = out5 gt half
if decided ne 1
  let errors = errors + 1
end
meas tran cross5 when v(out)=$&half cross=1 td=$&strobe5
let delay = (cross5 - strobe5)*1e9
if delay gt decide_ns
  let decide_ns = delay
end

* STROBE 6, EXPECT 0
meas tran strobe6 when v(strobe)=$&half rise=7
meas tran out6 find v(out) at=345n
let decided = out6 gt half
if decided ne 0
  let errors = errors + 1
end
meas tran cross6 when v(out)=$&half cross=1 td=$&strobe6
let delay = (cross6 - strobe6)*1e9
if delay gt decide_ns
  let decide_ns = delay
end

* STROBE 7, EXPECT 1
meas tran strobe7 when v(strobe)=$&half rise=8
meas tran out7 find v(out) at=395n
let decided = out7 gt half
if decided ne 1
  let errors = errors + 1
end
meas tran cross7 when v(out)=$&half cross=1 td=$&strobe7
let delay = (cross7 - strobe7)*1e9
if delay gt decide_ns
  let decide_ns = delay
end

* STROBE 8, EXPECT 0
meas tran strobe8 when v(strobe)=$&half rise=9
meas tran out8 find v(out) at=445n
let decided = out8 gt half
if decided ne 0
  let errors = errors + 1
end
meas tran cross8 when v(out)=$&half cross=1 td=$&strobe8
let delay = (cross8 - strobe8)*1e9
if delay gt decide_ns
  let decide_ns = delay
end

* IDLE SUPPLY CURRENT, RESET PHASE
meas tran idle_current avg vdd#branch from=405n to=415n
let idle_na = abs(idle_current)*1e9

* LATCH NODES PAST THE RAILS
let node_over = -1
let node_under = -1
foreach node $latchnodes
  let over = vecmax(v(xlarge.$node) - v(vdd))
  let under = -vecmin(v(xlarge.$node))
  if over > node_over
    let node_over = over
    set highest = $node
  end
  if under > node_under
    let node_under = under
    set lowest = $node
  end
end
let node_over_mv = node_over * 1000
let node_under_mv = node_under * 1000

echo "decide_ns = $&decide_ns"
echo "node_over_mv = $&node_over_mv"
echo "node_under_mv = $&node_under_mv"
echo "highest node $highest, lowest node $lowest"
echo "idle_na = $&idle_na"
echo "errors = $&errors"
.endc
.end
