output noise at the load, 20 Hz to 20 kHz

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
* The DAC is ideal and silent; the 10 kohm reference feed and the 50 ohm source are in.
vref_source ref_source 0 1.5
rref ref_source vref 10k
vdac dac 0 dc 1.5 ac 1
rdac dac in 50

xdut vdd vddd 0 in vref out bias_en_l amp_en_l clamp_l mikora
xload out load headphone

.control
* No KLU here: it breaks .noise.
set bias_block = xdut.xloops.xbias
.include idle_point.inc

if idle
  noise v(load) vdac dec 20 20 20k 1
  setplot noise2
  let vn_uvrms = onoise_total * 1e6
  echo "vn_uvrms = $&vn_uvrms"
end
.endc

.end
