supply rejection of the model in the closed loop

.include ../benches/board.inc
.param vdd=3.3 peak=0 tone=1k
.include closed_loop.inc

.control
pre_osdi mikora.osdi
ac dec 20 20 1meg
set wr_singlescale
set wr_vecnames
wrdata psrr_model.txt v(vdd) v(load)
.endc

.end
