wake-up from rest after the DAC slept at 0 V in OFF, both supply ripples

.include ../circuits/mikora.spice
.include sequencer.inc
.include board.inc
.param vdd=3.3 vddd=1.2

* SUPPLY
.include rippled_supply.inc
vvddd vddd 0 {vddd}

* LOGIC
* EN rises at 50 us.
xpins vddd en rst_n clk logic_pins params: t_enable=50u
xseq vddd 0 en rst_n clk bias_en_l amp_en_l clamp_l ready sequencer

* REFERENCE AND DAC
* The DAC sits at 0 V until 40 us and returns to mid-scale over 1 us, before EN.
vref_source ref_source 0 1.5
rref ref_source vref 10k
vdac dac 0 pwl(0 0 40u 0 41u 1.5)
rdac dac in 50

xdut vdd vddd 0 in vref out bias_en_l amp_en_l clamp_l mikora
xload out load headphone
.ic v(out)=1.5 v(load)=0

* FROM REST
* As in the wake bench, uic starts every node at zero but the preset coupling capacitor.

.control
set wr_singlescale
set wr_vecnames
save v(out) v(load) v(xdut.xloops.inn) i(vsupply)
tran 1n 440u 0 100n uic
let supply = -i(vsupply)

* BEFORE EN
meas tran out_before find v(out) at=49.9u
meas tran load_before find v(load) at=49.9u
meas tran inn_before_v find v(xdut.xloops.inn) at=49.9u
let couple_before_v = out_before - load_before
echo "couple_before_v = $&couple_before_v"

* WAKE-UP
meas tran load_high max v(load) from=50u to=440u
meas tran load_low min v(load) from=50u to=440u
let ipeak_ma = max(abs(load_high), abs(load_low)) / 32 * 1e3
echo "ipeak_ma = $&ipeak_ma"
wrdata wake_asleep.txt v(out) supply
.endc

.end
