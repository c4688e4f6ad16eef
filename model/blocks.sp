loop gain, supply transfers and output DC transfer of the amplifier in RUN, for the model's fit

.include ../circuits/mikora.spice
.include ../benches/board.inc
.param vdd=3.3 vddd=1.2
.csparam vdd={vdd}

* SUPPLIES
* The input stage, the blocks after X (bias, driver stack and output stage), the blocks
* around INN (level shifters, feedback switches and clamp) and the common-mode buffer
* have a source each, clean unless a run names it. vsupply_after carries the output
* stage's pin through its own 0 V source, which reads the output PMOS current.
vsupply_input source_input 0 dc {vdd} ac 0
xfeed_input source_input vdd_input supply_feed_dc
vsupply_after source_after 0 dc {vdd} ac 0
xfeed_after source_after vdd_after supply_feed_dc
vout_pin vdd_after vdd_out 0
vsupply_around source_around 0 dc {vdd} ac 0
xfeed_around source_around vdd_around supply_feed_dc
vsupply_buffer source_buffer 0 dc {vdd} ac 0
xfeed_buffer source_buffer vdd_buffer supply_feed_dc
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

* MACRO WITH ITS SUPPLY PINS APART AND THE LOOP PROBE
.subckt mikora_probed VDD_IN VDD_AFTER VDD_OUT VDD_AROUND VDD_BUFFER VDDD VSS IN VREF OUT RF_TOP BIAS_EN_L AMP_EN_L CLAMP_L
xloops VDD_AFTER VDD_IN VDD_AFTER VDD_OUT VDD_BUFFER VDD_AROUND VDD_AROUND VDD_AROUND VDDD VSS
+ IN VREF OUT RF_TOP OUT OUT BIAS_EN_L AMP_EN_L CLAMP_L mikora_loops
.ends mikora_probed

xdut vdd_input vdd_after vdd_out vdd_around vdd_buffer vddd 0 in vref out rf_top bias_en_l amp_en_l clamp_l mikora_probed

* TIAN'S PROBE AT RF_TOP
vrf out rf_top dc 0 ac 0
irf 0 out dc 0 ac 0

* LOAD
* The headphone, and a DC path of 32 ohm to mid-rail that is open (1 Gohm) but for the
* DC transfer. rvoice goes to 100 Mohm for the 200 pF case.
ccouple out load 220u
ccable load 0 200p
rvoice load coil 32
lvoice coil 0 50u
rshunt coil 0 0.63
vmid mid 0 1.5
rdc out mid 1g

.control
set bias_block = xdut.xloops.xbias
.include ../benches/idle_point.inc

if idle
  set wr_singlescale
  set wr_vecnames

  * LOOP GAIN AT RF INTO THE HEADPHONE AND INTO 200 PF
  foreach case 1 2
    set load = headphone
    if $case = 2
      alter rvoice = 100meg
      set load = cable
    end
    alter vrf ac = 1
    ac dec 20 10 100meg
    set voltage_run = $curplot
    alter vrf ac = 0
    alter irf ac = 1
    ac dec 20 10 100meg
    alter irf ac = 0
    let vv = {$voltage_run}.v(out)
    let iv = {$voltage_run}.i(vrf)
    let vi = v(out)
    let ii = i(vrf)
    let t = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))
    wrdata model_loop_{$load}.txt t
  end
  alter rvoice = 32

  * SUPPLY TRANSFERS IN THE CLOSED LOOP
  foreach path input after around buffer
    alter vsupply_{$path} ac = 1
    ac dec 20 10 100meg
    wrdata model_supply_{$path}.txt v(out)
    alter vsupply_{$path} ac = 0
  end

  * OUTPUT STAGE'S DC TRANSFER
  * 32 ohm to mid-rail carries the DC output current; IN swings both ways from idle,
  * far enough to clip OUT at both rails on every supply. The upward sweep starts by
  * asking OUT for VDD + 0.2 V; at slow, a start at VDD + 0.6 V took 9 minutes.
  alter rdc = 32
  dc vdac 1.5 3.3 5m
  wrdata model_dc_sink.txt v(out) i(vout_pin)
  let bottom = 2.8 - vdd
  dc vdac $&bottom 1.5 5m
  wrdata model_dc_source.txt v(out) i(vout_pin)

end
.endc

.end
