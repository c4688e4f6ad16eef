loop gain at Rf of the drawn core into 200 pF alone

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

* PROBES
* The loop bench's: Tian's probe at RF_TOP and at the inner Miller return, and a
* source that holds the outer Miller return.
xdut vdd vdd vdd vdd vdd vdd vdd vdd vddd 0 in vref out rf_top inner outer bias_en_l amp_en_l clamp_l mikora_loops
vrf out rf_top dc 0 ac 0
irf 0 out dc 0 ac 0
vinner out inner dc 0 ac 0
iinner 0 out dc 0 ac 0
vouter out outer dc 0 ac 0

* LOAD
* 200 pF of cable behind the coupling capacitor; 100 Mohm in place of the coil keeps
* the speaker side defined at DC.
ccouple out load 220u
ccable load 0 200p
rcoil load 0 100meg

.control
set wr_singlescale
set wr_vecnames
set bias_block = xdut.xbias
.include idle_point.inc

if idle
  set tag = cap
  .include tian_probe.inc
end
.endc

.end
