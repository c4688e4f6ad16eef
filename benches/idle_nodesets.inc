* IDLE NODESETS OF THE MACRO, INSTANCE xdut
* Newton from zero finds no operating point at some corners: start it near the idle one.
* The core is simulated from its flat extraction, where the driver's CSP is xdrv_csp.
.nodeset v(out)=1.5 v(load)=0 v(xdut.xloops.inn)=1.5
.nodeset v(xdut.xloops.xcore.x)=1.0 v(xdut.xloops.xcore.pdrv)={vdd - 0.75} v(xdut.xloops.xcore.ndrv)=0.7
.nodeset v(xdut.xloops.xcore.xdrv_csp)={vdd - 0.3} v(xdut.xloops.xcore.csn)=0.3
