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

* OUTPUT STAGE'S SUPPLY PIN
* Its current is read through a 0 V source, since the extracted core keeps no device
* names. It holds the output pair and the four 10 uA replica and bias branches.
.subckt mikora_metered VDD VDD_OUT VDDD VSS IN VREF OUT BIAS_EN_L AMP_EN_L CLAMP_L
xloops VDD VDD VDD VDD_OUT VDD VDD VDD VDD VDDD VSS IN VREF OUT OUT OUT OUT BIAS_EN_L AMP_EN_L CLAMP_L mikora_loops
.ends mikora_metered

vout_pin vdd vdd_out 0
xdut vdd vdd_out vddd 0 in vref out bias_en_l amp_en_l clamp_l mikora_metered
xload out load headphone

.control
set bias_block = xdut.xloops.xbias
.include idle_point.inc

if idle
  let vos_mv = (v(out) - 1.5) * 1e3
  let iq_ma = -i(vsupply) * 1e3
  let iout_ua = i(vout_pin) * 1e6
  echo "vos_mv = $&vos_mv"
  echo "iq_ma = $&iq_ma"
  echo "iout_ua = $&iout_ua"
  ac dec 20 100 10meg
  set wr_singlescale
  set wr_vecnames
  wrdata psrr.txt v(vdd) v(load) v(xdut.xloops.xcore.pdrv)
end
.endc

.end
