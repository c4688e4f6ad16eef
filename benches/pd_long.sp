supply current after power-down from RUN, over 240 us

.include ../circuits/mikora.spice
.include sequencer.inc
.include board.inc
.param vdd=3.6 vddd=1.32

* SUPPLY
.include rippled_supply.inc
vvddd vddd 0 {vddd}

* LOGIC
* EN rises at 10 us, the macro is in RUN from about 108 us, and EN falls at 160 us.
xpins vddd en rst_n clk logic_pins params: t_enable=10u t_disable=160u
xseq vddd 0 en rst_n clk bias_en_l amp_en_l clamp_l ready sequencer

* REFERENCE AND DAC
vref_source ref_source 0 1.5
rref ref_source vref 10k
vdac dac 0 1.5
rdac dac in 50

xdut vdd vddd 0 in vref out bias_en_l amp_en_l clamp_l mikora
xload out load headphone
.ic v(out)=1.5 v(load)=0

* FROM REST
* As in the pd bench, uic starts every node at zero but the preset coupling capacitor.

.control
save i(vsupply) v(xdut.xloops.xcore.xout.rn) @n.xdut.xloops.xcore.xout.xmabn.nsg13_hv_nmos[ids]
tran 1n 400u 0 100n uic
meas tran supply_run avg i(vsupply) from=130u to=150u
let irun_ma = -supply_run * 1e3
echo "irun_ma = $&irun_ma"

* WINDOWS AFTER EN FALLS
* Whole periods of the 1 MHz ripple, named by their start after the edge in us.
meas tran supply_10 avg i(vsupply) from=170u to=180u
meas tran supply_20 avg i(vsupply) from=180u to=190u
meas tran supply_40 avg i(vsupply) from=200u to=210u
meas tran supply_90 avg i(vsupply) from=250u to=300u
meas tran supply_140 avg i(vsupply) from=300u to=350u
meas tran supply_210 avg i(vsupply) from=370u to=400u
let ipd_10us_na = -supply_10 * 1e9
let ipd_20us_na = -supply_20 * 1e9
let ipd_40us_na = -supply_40 * 1e9
let ipd_90us_na = -supply_90 * 1e9
let ipd_140us_na = -supply_140 * 1e9
let ipd_210us_na = -supply_210 * 1e9
echo "ipd_10us_na = $&ipd_10us_na"
echo "ipd_20us_na = $&ipd_20us_na"
echo "ipd_40us_na = $&ipd_40us_na"
echo "ipd_90us_na = $&ipd_90us_na"
echo "ipd_140us_na = $&ipd_140us_na"
echo "ipd_210us_na = $&ipd_210us_na"

* The floating NMOS of the class-AB pair, between the two parked output gates
meas tran rn_last avg v(xdut.xloops.xcore.xout.rn) from=370u to=400u
meas tran floating_last avg @n.xdut.xloops.xcore.xout.xmabn.nsg13_hv_nmos[ids] from=370u to=400u
let ifloating_210us_na = floating_last * 1e9
echo "ifloating_210us_na = $&ifloating_210us_na"
.endc

.end
