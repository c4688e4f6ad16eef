supply rejection of the whole amplifier in RUN

.include ../circuits/mikora.spice
.include board.inc
.param vdd=3.3 vddd=1.2

* SUPPLY
vsupply source 0 dc {vdd} ac 1
xfeed source vdd supply_feed_dc
vvddd vddd 0 {vddd}

* RUN STATE
* The enables sit at their RUN levels; the sequence itself is in the wake bench.
vbias_en bias_en_l 0 {vddd}
vamp_en amp_en_l 0 {vddd}
vclamp clamp_l 0 0

* REFERENCE AND DAC
vref_source ref_source 0 1.5
rref ref_source vref 10k
vdac dac 0 1.5
rdac dac in 50

xdut vdd vddd 0 in vref out bias_en_l amp_en_l clamp_l mikora
xload out load headphone

.include idle_point.inc

.control
if idle
  let vos_mv = (v(out) - 1.5) * 1e3
  let iq_ma = -i(vsupply) * 1e3
  let iab_ua = @n.xdut.xloops.xcore.xout.xmp.nsg13_hv_pmos[ids] * 1e6
  echo "vos_mv = $&vos_mv"
  echo "iq_ma = $&iq_ma"
  echo "iab_ua = $&iab_ua"
  ac dec 20 100 10meg
  set wr_singlescale
  set wr_vecnames
  wrdata psrr.txt v(vdd) v(load) v(xdut.xloops.xcore.pdrv)
end
.endc

.end
