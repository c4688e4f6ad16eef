supply paths to the load, one block's supply pin rippled at a time, in RUN

.include ../circuits/mikora.spice
.include board.inc
.param vdd=3.3 vddd=1.2

* SUPPLIES
* Each block has a source and feed of its own, clean unless the run names the block, and
* then carrying 1 V of AC ripple.
vsupply_bias source_bias 0 dc {vdd} ac 0
xfeed_bias source_bias vdd_bias supply_feed_dc
vsupply_input source_input 0 dc {vdd} ac 0
xfeed_input source_input vdd_input supply_feed_dc
vsupply_driver source_driver 0 dc {vdd} ac 0
xfeed_driver source_driver vdd_driver supply_feed_dc
vsupply_output source_output 0 dc {vdd} ac 0
xfeed_output source_output vdd_output supply_feed_dc
vsupply_cmbuf source_cmbuf 0 dc {vdd} ac 0
xfeed_cmbuf source_cmbuf vdd_cmbuf supply_feed_dc
vsupply_shift source_shift 0 dc {vdd} ac 0
xfeed_shift source_shift vdd_shift supply_feed_dc
vsupply_switches source_switches 0 dc {vdd} ac 0
xfeed_switches source_switches vdd_switches supply_feed_dc
vsupply_clamp source_clamp 0 dc {vdd} ac 0
xfeed_clamp source_clamp vdd_clamp supply_feed_dc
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

* MACRO WITH ITS SUPPLY PINS APART
* The wrapper is mikora with the pins of mikora_loops brought out, so the node names
* are those of the idle point.
.subckt mikora_apart VDD_BIAS VDD_IN VDD_DRV VDD_OUT VDD_CM VDD_SHIFT VDD_SWITCH VDD_CLAMP VDDD VSS
+ IN VREF OUT BIAS_EN_L AMP_EN_L CLAMP_L
xloops VDD_BIAS VDD_IN VDD_DRV VDD_OUT VDD_CM VDD_SHIFT VDD_SWITCH VDD_CLAMP VDDD VSS
+ IN VREF OUT OUT OUT OUT BIAS_EN_L AMP_EN_L CLAMP_L mikora_loops
.ends mikora_apart

xdut vdd_bias vdd_input vdd_driver vdd_output vdd_cmbuf vdd_shift vdd_switches vdd_clamp vddd 0
+ in vref out bias_en_l amp_en_l clamp_l mikora_apart
xload out load headphone

.control
set bias_block = xdut.xloops.xbias
.include idle_point.inc

if idle
  set wr_singlescale
  set wr_vecnames

  * ONE BLOCK A RUN
  foreach path bias input driver output cmbuf shift switches clamp
    alter vsupply_{$path} ac = 1
    ac dec 40 100 10meg
    wrdata path_{$path}.txt v(load)
    foreach frequency 217 20k 100k 1meg
      meas ac path_{$path}_{$frequency}_db find vdb(load) at=$frequency
    end
    alter vsupply_{$path} ac = 0
  end

  * DRIVER AND OUTPUT STAGE TOGETHER
  * PDRV is referenced to the driver's supply, so the output PMOS sees the ripple on its
  * gate and source as built only when both pins carry it.
  set path = driver_output
  alter vsupply_driver ac = 1
  alter vsupply_output ac = 1
  ac dec 40 100 10meg
  wrdata path_{$path}.txt v(load)
  foreach frequency 217 20k 100k 1meg
    meas ac path_{$path}_{$frequency}_db find vdb(load) at=$frequency
  end

  * EVERY BLOCK
  set path = all
  foreach block bias input cmbuf shift switches clamp
    alter vsupply_{$block} ac = 1
  end
  ac dec 40 100 10meg
  wrdata path_{$path}.txt v(load)
  foreach frequency 217 20k 100k 1meg
    meas ac path_{$path}_{$frequency}_db find vdb(load) at=$frequency
  end
else
  * No row reads this bench, so a void point must fail the run itself.
  echo "Error: no idle operating point"
end
.endc

.end
