* SUPPLIES
* Both rails rise from 0 V in 5 us, as in the from-rest benches, one after the other.
.csparam t_vdd={t_vdd}
.csparam t_vddd={t_vddd}
.csparam t_stop={t_stop}
vsupply source 0 pwl(0 0 {t_vdd} 0 {t_vdd + 5u} {vdd})
xfeed source vdd supply_feed
vlogic vddd 0 pwl(0 0 {t_vddd} 0 {t_vddd + 5u} {vddd})

* LOGIC
* EN stays low for the whole run.
xpins vddd en rst_n clk logic_pins params: t_enable=0.5 t_disable=1
xseq vddd 0 en rst_n clk bias_en_bridge amp_en_bridge clamp_bridge ready sequencer

* SEQUENCER OUTPUT CELLS
* The bridges drive fixed levels, so each pin passes two inverters on VDDD and
* its high level follows the VDDD rail while it ramps.
.subckt logic_buffer VDDD VSS A Y
xp1 mid A VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xn1 mid A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp2 Y mid VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xn2 Y mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends logic_buffer
xbuf_bias vddd 0 bias_en_bridge bias_en_l logic_buffer
xbuf_amp vddd 0 amp_en_bridge amp_en_l logic_buffer
xbuf_clamp vddd 0 clamp_bridge clamp_l logic_buffer

* REFERENCE AND DAC
* Both sit on the MCU's analog rail, so they rise with VDD.
vref_source ref_source 0 pwl(0 0 {t_vdd} 0 {t_vdd + 5u} 1.5)
rref ref_source vref 10k
vdac dac 0 pwl(0 0 {t_vdd} 0 {t_vdd + 5u} 1.5)
rdac dac in 50

* A first power-up after a long time without supply: the coupling capacitor is empty.
xdut vdd vddd 0 in vref out bias_en_l amp_en_l clamp_l mikora
xload out load headphone
.ic v(out)=0 v(load)=0

.control
save v(vdd) v(vddd) v(out) v(load) i(vsupply) i(vlogic)
+ v(xdut.xloops.bias_en) v(xdut.xloops.bias_enb) v(xdut.xloops.amp_en) v(xdut.xloops.amp_enb)
+ v(xdut.xloops.clamp) v(xdut.xloops.clampb)
+ v(xdut.xloops.xcore.xout.rn) @n.xdut.xloops.xcore.xout.xmabn.nsg13_hv_nmos[ids]
tran 1n $&t_stop 0 100n uic

* SHIFTER OUTPUTS
* OFF is low on BIAS_EN, AMP_EN and CLAMPB, which drive NMOS gates, and VDD on their
* complements, which drive PMOS gates from VDD.
let low_side = max(v(xdut.xloops.bias_en), max(v(xdut.xloops.amp_en), v(xdut.xloops.clampb)))
let high_side = v(vdd) - min(v(xdut.xloops.bias_enb), min(v(xdut.xloops.amp_enb), v(xdut.xloops.clamp)))
meas tran low_side_max max low_side
meas tran high_side_max max high_side
let settled = t_stop - 1e-6
meas tran low_side_end find low_side at=$&settled
meas tran high_side_end find high_side at=$&settled
let shift_low_mv = low_side_max * 1e3
let shift_high_mv = high_side_max * 1e3
let shift_low_end_mv = low_side_end * 1e3
let shift_high_end_mv = high_side_end * 1e3
echo "shift_low_mv = $&shift_low_mv"
echo "shift_high_mv = $&shift_high_mv"
echo "shift_low_end_mv = $&shift_low_end_mv"
echo "shift_high_end_mv = $&shift_high_end_mv"

* Time spent nearer the ON level than the OFF level. Below 0.5 V of VDD no device
* of the macro conducts, so that part of the ramp is left out.
let powered = v(vdd) gt 0.5
let on = powered * ((low_side gt v(vdd) / 2) + (high_side gt v(vdd) / 2) gt 0)
let on_time = integ(on)
let shift_on_ns = on_time[length(on_time) - 1] * 1e9
let shift_on_vdd = vecmax(on * v(vdd))
echo "shift_on_ns = $&shift_on_ns"
echo "shift_on_vdd = $&shift_on_vdd"

* SUPPLY CURRENTS
* The bridges start the logic at t = 0 with a step into the buffers, so the peaks
* are taken from 0.5 us, before either rail moves.
let last_window = t_stop - 10e-6
meas tran vdd_peak min i(vsupply) from=0.5u to=$&t_stop
meas tran vddd_peak min i(vlogic) from=0.5u to=$&t_stop
meas tran vdd_end avg i(vsupply) from=$&last_window to=$&t_stop
meas tran vddd_end avg i(vlogic) from=$&last_window to=$&t_stop
* The floating NMOS of the class-AB pair, between the two parked output gates
meas tran rn_end avg v(xdut.xloops.xcore.xout.rn) from=$&last_window to=$&t_stop
meas tran floating_end avg @n.xdut.xloops.xcore.xout.xmabn.nsg13_hv_nmos[ids] from=$&last_window to=$&t_stop
let ifloating_end_na = floating_end * 1e9
let ivdd_peak_ua = -vdd_peak * 1e6
let ivddd_peak_ua = -vddd_peak * 1e6
let ivdd_end_na = -vdd_end * 1e9
let ivddd_end_na = -vddd_end * 1e9
echo "ivdd_peak_ua = $&ivdd_peak_ua"
echo "ivddd_peak_ua = $&ivddd_peak_ua"
echo "ivdd_end_na = $&ivdd_end_na"
echo "ivddd_end_na = $&ivddd_end_na"
echo "ifloating_end_na = $&ifloating_end_na"

* SPEAKER
* Each rail's ramp and the 10 us after it.
foreach rail vdd vddd
  let from = t_$rail
  let to = t_$rail + 15e-6
  meas tran {$rail}_out_low min v(out) from=$&from to=$&to
  meas tran {$rail}_out_high max v(out) from=$&from to=$&to
  meas tran {$rail}_load_low min v(load) from=$&from to=$&to
  meas tran {$rail}_load_high max v(load) from=$&from to=$&to
end
meas tran load_low min v(load)
meas tran load_high max v(load)
let ipeak_ma = max(abs(load_high), abs(load_low)) / 32 * 1e3
echo "ipeak_ma = $&ipeak_ma"
.endc
