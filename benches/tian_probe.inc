* LOOP GAINS BY TIAN'S PROBE
* Control lines for a deck with the loop bench's probe sources (vrf, irf, vinner, iinner
* and vouter). They write loop_rf_$tag.txt and loop_inner_$tag.txt.

* ONE UNIT SOURCE A RUN
alter vrf ac = 1
ac dec 40 10 1g
set rf_voltage = $curplot
alter vrf ac = 0
alter irf ac = 1
ac dec 40 10 1g
set rf_current = $curplot
alter irf ac = 0
alter vinner ac = 1
ac dec 40 10 1g
set inner_voltage = $curplot
alter vinner ac = 0
alter iinner ac = 1
ac dec 40 10 1g
set inner_current = $curplot
alter iinner ac = 0
alter vouter ac = 1
ac dec 40 10 1g
set outer_voltage = $curplot
alter vouter ac = 0

* RF LOOP, EVERY OTHER LOOP CLOSED
let vv = {$rf_voltage}.v(out)
let iv = {$rf_voltage}.i(vrf)
let vi = {$rf_current}.v(out)
let ii = {$rf_current}.i(vrf)
let t = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))
wrdata loop_rf_{$tag}.txt t

* INNER LOOP, WITH RF_TOP AND THE OUTER MILLER RETURN HELD AT AC GROUND
* The holding sources copy OUT, so their share is solved for, not simulated.
let held = {$rf_voltage}.v(out) + {$outer_voltage}.v(out)
let held_current = {$rf_voltage}.i(vinner) + {$outer_voltage}.i(vinner)
let vv = {$inner_voltage}.v(out) / (1 - held)
let iv = {$inner_voltage}.i(vinner) + vv * held_current
let vi = {$inner_current}.v(out) / (1 - held)
let ii = {$inner_current}.i(vinner) + vi * held_current
let t = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))
wrdata loop_inner_{$tag}.txt t
