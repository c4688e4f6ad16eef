current from OUT into Rf in OFF while the DAC sleeps at 0 V

.include ../circuits/mikora.spice
.include board.inc
.param vdd=3.3 vddd=1.2

* SUPPLY
vsupply source 0 pwl(0 0 5u {vdd})
xfeed source vdd supply_feed
vvddd vddd 0 {vddd}

* OFF STATE
vbias_en bias_en_l 0 0
vamp_en amp_en_l 0 0
vclamp clamp_l 0 {vddd}

* REFERENCE AND SLEEPING DAC
vref_source ref_source 0 1.5
rref ref_source vref 10k
vdac dac 0 0
rdac dac in 50

xdut vdd vddd 0 in vref out bias_en_l amp_en_l clamp_l mikora
xload out load headphone
.ic v(out)=1.5 v(load)=0

.control
* From rest, as in the wake bench. Without the feedback switches Rf and Rin would carry
* 75 uA from the 1.5 V on OUT to the DAC.
save v(out) v(xdut.xloops.xfeedback.rf1)
tran 1n 30u 0 100n uic
let across = v(out) - v(xdut.xloops.xfeedback.rf1)
meas tran across_avg avg across from=10u to=30u
let drain_na = abs(across_avg) / 2490 * 1e9
echo "drain_na = $&drain_na"
.endc

.end
