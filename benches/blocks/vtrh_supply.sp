vtrh_supply: trim reference at both ends of the supply range
.include cells/bias.spice
.param supply={vdd}
Vdd vdd 0 {supply}
Ibias vdd ibias 2u
Xbias vdd 0 ibias ibp ibn vtop vcm vtrh bias

.control
set num_threads=1
op
alterparam supply=1.08
reset
op
alterparam supply=1.32
reset
op
let nominal = op1.v(vtrh)
let low = op2.v(vtrh)
let high = op3.v(vtrh)
let vtrh_mv = nominal*1000
let low_mv = low*1000
let high_mv = high*1000
let drift_pct = 100*max(abs(low - nominal), abs(high - nominal))/nominal
echo "vtrh_mv = $&vtrh_mv"
echo "low_mv = $&low_mv"
echo "high_mv = $&high_mv"
echo "drift_pct = $&drift_pct"
.endc
.end
