VDD before VDDD from rest, EN low

.include ../circuits/mikora.spice
.include sequencer.inc
.include board.inc
.param vdd=3.3 vddd=1.2
.param t_vdd=1u t_vddd=40u t_stop=100u
.include supply_order.inc

.end
