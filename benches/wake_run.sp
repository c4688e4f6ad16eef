operating point of RUN, the final values of the wake-up

.include ../circuits/mikora.spice
.include board.inc
.param vdd=3.3 vddd=1.2

* SUPPLY
vsupply source 0 {vdd}
xfeed source vdd supply_feed_dc
vvddd vddd 0 {vddd}

* RUN STATE
vbias_en bias_en_l 0 {vddd}
vamp_en amp_en_l 0 {vddd}
vclamp clamp_l 0 0

* REFERENCE AND DAC
vref_source ref_source 0 1.5
rref ref_source vref 10k
vdac dac 0 1.5
rdac dac in 50

* The coupling capacitor is open at DC, so OUT and the supply current are final
* values that a slow recharge of the 220 uF cannot fake.
xdut vdd vddd 0 in vref out bias_en_l amp_en_l clamp_l mikora
xload out load headphone

.control
set bias_block = xdut.xloops.xbias
.include idle_point.inc

if idle
  let out_final = v(out)
  let supply_final = -i(vsupply)
  let iq_ma = supply_final * 1e3
  echo "out_final = $&out_final"
  echo "supply_final = $&supply_final"
  echo "iq_ma = $&iq_ma"
end
.endc

.end
