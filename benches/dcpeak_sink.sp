output at its 25 mA sink peak on 3.0 V: headroom, output currents and loop margins

.param input=2.3
.control
set case = sink
.endc
.include dcpeak.inc

.end
