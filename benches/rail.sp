supply rail ramping from 0 V in OFF, with the coupling capacitor charged or discharged

.include ../circuits/mikora.spice
.include board.inc
.param vdd=3.3 vddd=1.2
.param t_ramp=5u v_couple=1.5
.csparam t_ramp={t_ramp}
.csparam v_couple={v_couple}

* SUPPLY
* A straight ramp from 0 V, as the from-rest benches have, over t_ramp.
vsupply source 0 pwl(0 0 {t_ramp} {vdd})
xfeed source vdd supply_feed
vvddd vddd 0 {vddd}

* OFF STATE
vbias_en bias_en_l 0 0
vamp_en amp_en_l 0 0
vclamp clamp_l 0 {vddd}

* REFERENCE AND DAC
* Present from the start, as in the from-rest benches.
vref_source ref_source 0 1.5
rref ref_source vref 10k
vdac dac 0 1.5
rdac dac in 50

xdut vdd vddd 0 in vref out bias_en_l amp_en_l clamp_l mikora
xload out load headphone

* The from-rest benches preset the coupling capacitor to 1.5 V. After a long time
* without supply it is empty.
.ic v(out)={v_couple} v(load)=0

.control
save v(out) v(load) v(vdd) i(vsupply) v(xdut.xloops.xcore.pdrv) @n.xdut.xloops.xcore.xout.xmp.nsg13_hv_pmos[ids]
let stop = t_ramp + 60e-6
tran 1n $&stop 0 100n uic

* FIRST MICROSECOND
* With the capacitor charged, the time to come within 1% of the dip, since the exact
* minimum has no crossing.
meas tran out_start_min min v(out) from=0 to=1u
if v_couple gt 0.1
  let out_near = out_start_min + 0.01 * (v_couple - out_start_min)
  meas tran out_start_at when v(out)=$&out_near fall=1
  let out_start_ns = out_start_at * 1e9
  echo "out_start_ns = $&out_start_ns"
end

* WHOLE RUN
meas tran out_min min v(out)
meas tran out_max max v(out)
meas tran load_low min v(load)
meas tran load_high max v(load)
* The output PMOS's drain current is positive from OUT into VDD, backwards.
meas tran pdrv_low min v(xdut.xloops.xcore.pdrv)
meas tran pmos_back max @n.xdut.xloops.xcore.xout.xmp.nsg13_hv_pmos[ids]
meas tran supply_drawn min i(vsupply)
meas tran supply_returned max i(vsupply)
let ipeak_ma = max(abs(load_high), abs(load_low)) / 32 * 1e3
let pmos_back_ma = pmos_back * 1e3
let isupply_drawn_ma = -supply_drawn * 1e3
let isupply_returned_ma = supply_returned * 1e3
let last = length(time) - 1
let couple_end_v = v(out)[last] - v(load)[last]
let loud = abs(v(load)) gt 0.1
let loud_time = integ(loud)
let load_loud_us = loud_time[last] * 1e6
echo "ipeak_ma = $&ipeak_ma"
echo "load_loud_us = $&load_loud_us"
echo "pmos_back_ma = $&pmos_back_ma"
echo "isupply_drawn_ma = $&isupply_drawn_ma"
echo "isupply_returned_ma = $&isupply_returned_ma"
echo "couple_end_v = $&couple_end_v"
.endc

.end
