VDD current after power-down from RUN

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
* uic starts every node at zero but the preset coupling capacitor. An operating point
* of OFF leaves OUT and VCMB floating, which Newton cannot solve, and its transient
* fallback drops the preset.

.control
save i(vsupply) v(bias_en_l)
tran 1n 300u 0 100n uic
* Whole periods of the 1 MHz ripple, well after the bias and the ramp capacitor have discharged.
meas tran supply_run avg i(vsupply) from=130u to=150u
meas tran supply_off avg i(vsupply) from=250u to=300u
let irun_ma = -supply_run * 1e3
let ipd_ua = -supply_off * 1e6
echo "irun_ma = $&irun_ma"
echo "ipd_ua = $&ipd_ua"
.endc

.end
