THD of the model in the closed loop

.include ../benches/board.inc
.param vdd=3.3 level=1m tone=1k start=20u
.param peak={0.804 * sqrt(level / 10m)}
.csparam tone={tone} start={start}
.include closed_loop.inc
.ic v(out)=1.5 v(load)=0 v(vdd)={vdd}

.control
pre_osdi mikora.osdi
set wr_singlescale
set wr_vecnames
save v(load)
* Two periods after the window's start, in steps of a 2000th of a period.
let stop = start + 2 / tone
let step = 1 / tone / 2000
tran $&step $&stop 0 $&step uic
wrdata thd_model.txt v(load)
.endc

.end
