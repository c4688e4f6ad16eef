loop gain at Rf and of the inner Miller loop, into both loads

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
* The DAC steps by 10 mV at 2 us for the ringing runs.
vref_source ref_source 0 1.5
rref ref_source vref 10k
vdac dac 0 dc 1.5 pulse(1.5 1.51 2u 1n 1n 1 2)
rdac dac in 50

* PROBES
* Tian's probe, a series source and a shunt current source on the driving side,
* at RF_TOP and at the inner Miller return. The source at the outer Miller return
* only serves to hold it, and RF_TOP, at AC ground by superposition.
xdut vdd vdd vdd vdd vdd vdd vdd vdd vddd 0 in vref out rf_top inner outer bias_en_l amp_en_l clamp_l mikora_loops
vrf out rf_top dc 0 ac 0
irf 0 out dc 0 ac 0
vinner out inner dc 0 ac 0
iinner 0 out dc 0 ac 0
vouter out outer dc 0 ac 0

* LOAD
* rvoice goes to 100 Mohm for the 200 pF case; fully open, it leaves the speaker side
* floating at DC for Newton.
ccouple out load 220u
ccable load 0 200p
rvoice load coil 32
lvoice coil 0 50u
rshunt coil 0 0.63

.control
set wr_singlescale
set wr_vecnames
set bias_block = xdut.xbias
.include idle_point.inc

if idle
  foreach case 1 2
    set load = load
    if $case = 2
      alter rvoice = 100meg
      set load = cap
    end

    set tag = $load
    .include tian_probe.inc

    * 10 MV STEP
    tran 2n 12u
    wrdata step_{$load}.txt v(out)
  end
end
.endc

.end
