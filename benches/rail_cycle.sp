supply rail falling to 0 V and returning in OFF, coupling capacitor charged

.include ../circuits/mikora.spice
.include board.inc
.param vdd=3.3 vddd=1.2
.param t_ramp=5u t_off=100u
.param t_fall=20u
.param t_low={t_fall + t_ramp}
.param t_rise={t_fall + t_ramp + t_off}
.param t_stop={t_fall + 2 * t_ramp + t_off + 60u}
.csparam t_fall={t_fall}
.csparam t_rise={t_rise}
.csparam t_stop={t_stop}

* SUPPLY
* VDD is present from the start, falls over t_ramp at 20 us, stays at 0 V for t_off
* and rises again over t_ramp.
vsupply source 0 pwl(0 {vdd} {t_fall} {vdd} {t_low} 0 {t_rise} 0 {t_rise + t_ramp} {vdd})
xfeed source vdd supply_feed
vvddd vddd 0 {vddd}

* OFF STATE
vbias_en bias_en_l 0 0
vamp_en amp_en_l 0 0
vclamp clamp_l 0 {vddd}

* REFERENCE AND DAC
* Both sit on the MCU's analog rail, so they fall and rise with VDD.
vref_source ref_source 0 pwl(0 1.5 {t_fall} 1.5 {t_low} 0 {t_rise} 0 {t_rise + t_ramp} 1.5)
rref ref_source vref 10k
vdac dac 0 pwl(0 1.5 {t_fall} 1.5 {t_low} 0 {t_rise} 0 {t_rise + t_ramp} 1.5)
rdac dac in 50

* After a long OFF with VDD present the coupling capacitor holds 1.5 V. The macro
* starts powered, so the first 20 us settle its nodes from zero.
xdut vdd vddd 0 in vref out bias_en_l amp_en_l clamp_l mikora
xload out load headphone
.ic v(out)=1.5 v(load)=0

.control
save v(out) v(load) v(vdd) i(vsupply)
tran 1n $&t_stop 0 100n uic
let couple = v(out) - v(load)

* BEFORE THE FALL
let settled = t_fall - 1e-6
meas tran couple_start_v find couple at=$&settled
meas tran load_start_low min v(load) from=10u to=$&t_fall
meas tran load_start_high max v(load) from=10u to=$&t_fall

* FALL AND OFF
meas tran fall_out_low min v(out) from=$&t_fall to=$&t_rise
meas tran fall_load_low min v(load) from=$&t_fall to=$&t_rise
meas tran fall_load_high max v(load) from=$&t_fall to=$&t_rise
meas tran couple_off_v find couple at=$&t_rise

* RISE
meas tran rise_out_high max v(out) from=$&t_rise to=$&t_stop
meas tran rise_load_low min v(load) from=$&t_rise to=$&t_stop
meas tran rise_load_high max v(load) from=$&t_rise to=$&t_stop
let last = length(time) - 1
let couple_end_v = couple[last]
echo "couple_end_v = $&couple_end_v"
let fall_ipeak_ma = max(abs(fall_load_low), abs(fall_load_high)) / 32 * 1e3
let rise_ipeak_ma = max(abs(rise_load_low), abs(rise_load_high)) / 32 * 1e3
echo "fall_ipeak_ma = $&fall_ipeak_ma"
echo "rise_ipeak_ma = $&rise_ipeak_ma"

* Time with over 0.1 V on the speaker, from 10 us on.
let loud = (time gt 10e-6) * (abs(v(load)) gt 0.1)
let loud_time = integ(loud)
let load_loud_us = loud_time[last] * 1e6
echo "load_loud_us = $&load_loud_us"
.endc

.end
