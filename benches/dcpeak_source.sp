output at its 25 mA source peak on 3.0 V: headroom, output currents and loop margins

.param input=0.7
.control
set case = source
.endc
.include dcpeak.inc

.end
