output at idle on 3.0 V: headroom, output currents and loop margins

.param input=1.5
.control
set case = idle
.endc
.include dcpeak.inc

.end
