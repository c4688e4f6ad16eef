THD of a tone at 10 mW and 1 kHz, or at level and tone, in RUN with both supply ripples

.include ../circuits/mikora.spice
.include board.inc
.param vdd=3.0 vddd=1.2
.param level=10m tone=1k
.param power={level}
.param peak={0.804 * sqrt(power / 10m)}

* SUPPLY
.include rippled_supply.inc
vvddd vddd 0 {vddd}

* WAKE-UP
* The enables step through the sequencer's states once the rail is up (BIAS at 8 us,
* SETTLE at 40 us, RUN at 104 us). With every stage enabled while the rail ramped, a
* run at fast stopped on a time step too small during the ramp.
vbias_en bias_en_l 0 pwl(0 0 8u 0 8.0001u {vddd})
vamp_en amp_en_l 0 pwl(0 0 40u 0 40.0001u {vddd})
vclamp clamp_l 0 pwl(0 {vddd} 104u {vddd} 104.0001u 0)

* REFERENCE AND DAC
* 0.804 V at the DAC puts 0.8 V, 10 mW, on the 32 ohm, and level scales the power. The
* DAC idles at 1.5 V while the macro wakes and steps to the tone's peak at
* 150 us (vhold cancels the tone until then), so the preset coupling capacitor needs no
* settling.
vref_source ref_source 0 1.5
rref ref_source vref 10k
vmid mid 0 1.5
vtone tone mid sin(0 {peak} {tone} 150u 0 90)
vhold dac tone pulse({-peak} 0 150u 1n 1n 1 2)
rdac dac in 50

xdut vdd vddd 0 in vref out bias_en_l amp_en_l clamp_l mikora
xload out load headphone

* FROM REST
* uic starts every node at zero but the preset coupling capacitor; an
* operating point with the supply ripple and the 220 uF is where Newton fails most.
.ic v(out)=1.5 v(load)=0

.control
set wr_singlescale
set wr_vecnames
save v(load) @n.xdut.xloops.xbias.xmref.nsg13_hv_nmos[ids]
tran 1n 2.16m 0 100n uic
meas tran ibias_a avg @n.xdut.xloops.xbias.xmref.nsg13_hv_nmos[ids] from=160u to=2.16m
let ibias_ua = ibias_a * 1e6
.include bias_check.inc
if live
  wrdata thd.txt v(load)
end
.endc

.end
