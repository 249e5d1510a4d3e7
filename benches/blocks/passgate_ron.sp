passgate: on-resistance against signal level
.param level=0.54

Vdd vdd 0 {vdd}
Von on 0 {vdd}
Vonb onb 0 0

* 1 uA through the switch reads its resistance as a drop
Va a 0 {level}
Xswitch vdd 0 a b on onb passgate
Iload b 0 1u

.control
set num_threads=1
op
let ron_ohm = (v(a) - v(b)) / 1u
echo "ron_ohm = $&ron_ohm"
.endc
.end
