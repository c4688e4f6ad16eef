whole circuit woken by the sequencer, then 10 mW at 1 kHz with both supply ripples

.include ../circuits/mikora.spice
.include sequencer.inc
.include board.inc
.param vdd=3.3 vddd=1.2

* SUPPLY
.include rippled_supply.inc
vvddd vddd 0 {vddd}

* LOGIC
* EN rises at 10 us, so RUN begins near 108 us.
xpins vddd en rst_n clk logic_pins params: t_enable=10u
xseq vddd 0 en rst_n clk bias_en_l amp_en_l clamp_l ready sequencer

* REFERENCE AND DAC
* The DAC idles at 1.5 V and plays 0.804 V peak, 10 mW at the load, from 150 us.
* The tone starts at its peak, so the preset coupling capacitor needs no settling.
vref_source ref_source 0 1.5
rref ref_source vref 10k
vmid mid 0 1.5
vtone tone mid sin(0 0.804 1k 150u 0 90)
vhold dac tone pulse(-0.804 0 150u 1n 1n 1 2)
rdac dac in 50

xdut vdd vddd 0 in vref out bias_en_l amp_en_l clamp_l mikora
xload out load headphone
.ic v(out)=1.5 v(load)=0

* FROM REST
* uic starts every node at zero but the preset coupling capacitor. An operating point
* of OFF leaves OUT and VCMB floating, which Newton cannot solve, and its transient
* fallback drops the preset.

.control
set wr_singlescale
set wr_vecnames
save v(in) v(load) @n.xdut.xloops.xbias.xmref.nsg13_hv_nmos[ids]
tran 1n 1.201m 0 100n uic
meas tran ibias_a avg @n.xdut.xloops.xbias.xmref.nsg13_hv_nmos[ids] from=200u to=1.2m
let ibias_ua = ibias_a * 1e6
.include bias_check.inc
if live
  wrdata func.txt v(load) v(in)
end
.endc

.end
