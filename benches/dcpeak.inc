* OUTPUT AT ITS DC PEAKS ON 3.0 V
* The deck that includes this sets input and the control variable case.

.include ../circuits/mikora.spice
.include board.inc
.param vdd=3.0 vddd=1.2

* SUPPLY
* A corner's own supply overrides vdd, so make dcpeak holds it at 3.0 V with --at.
vsupply source 0 {vdd}
xfeed source vdd supply_feed_dc
vvddd vddd 0 {vddd}

* RUN STATE
vbias_en bias_en_l 0 {vddd}
vamp_en amp_en_l 0 {vddd}
vclamp clamp_l 0 0

* REFERENCE AND DAC
* IN at 0.7 V drives OUT to 2.3 V, where the PMOS sources 25 mA into the 32 ohm, and
* IN at 2.3 V has the NMOS sink it.
vref_source ref_source 0 1.5
rref ref_source vref 10k
vdac dac 0 {input}
rdac dac in 50

* PROBES
* The Tian probe of the loop bench, at RF_TOP and at the inner Miller return, with the
* outer Miller return held.
xdut vdd vdd vdd vdd vdd vdd vdd vdd vddd 0 in vref out rf_top inner outer bias_en_l amp_en_l clamp_l mikora_loops
vrf out rf_top dc 0 ac 0
irf 0 out dc 0 ac 0
vinner out inner dc 0 ac 0
iinner 0 out dc 0 ac 0
vouter out outer dc 0 ac 0

* LOAD
* 32 ohm to mid-rail with no coupling capacitor, and the cable. For 200 pF alone the
* 32 ohm opens and iload carries the same DC current.
vmid mid 0 1.5
rload out mid 32
iload out mid dc 0
ccable out 0 200p

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
* The nodesets come from benches/run_decks.py, which runs this circuit from rest first.
* A point from ngspice's transient fallback leaves the class-AB ramp capacitor and the
* sink filter still charging, so their currents void the run. This check stays here
* rather than in idle_point.inc because each case's figures carry the case in their
* names and the load has no speaker node.
op
let ibias_ua = @n.xdut.xbias.xmref.nsg13_hv_nmos[ids] * 1e6
let ramp_na = abs(@n.xdut.xcore.xout.xmr.nsg13_hv_pmos[ids]) * 1e9
let filter_na = abs(@n.xdut.xcore.xdrv.xmrf.nsg13_hv_nmos[ids]) * 1e9
let out_error_mv = abs(v(out) - (3 - v(dac))) * 1e3
echo "ibias_{$case}_ua = $&ibias_ua"
echo "out_error_{$case}_mv = $&out_error_mv"
if (ibias_ua lt 5) or (ibias_ua gt 15) or (out_error_mv gt 20) or (ramp_na gt 1) or (filter_na gt 1)
  echo "Error: no settled, live operating point in the $case case"
  quit
end
let load_a = i(vmid)
set load_a = $&load_a
set out_v = $&v(out)

* HEADROOM AND OUTPUT CURRENTS
let load_ma = i(vmid) * 1e3
let xmp_ua = @n.xdut.xcore.xout.xmp.nsg13_hv_pmos[ids] * 1e6
let xmn_ua = @n.xdut.xcore.xout.xmn.nsg13_hv_nmos[ids] * 1e6
let mp_v = @n.xdut.xcore.xout.xmp.nsg13_hv_pmos[vds] - @n.xdut.xcore.xout.xmp.nsg13_hv_pmos[vdss]
let mn_v = @n.xdut.xcore.xout.xmn.nsg13_hv_nmos[vds] - @n.xdut.xcore.xout.xmn.nsg13_hv_nmos[vdss]
let mcp_v = @n.xdut.xcore.xdrv.xmcp.nsg13_hv_pmos[vds] - @n.xdut.xcore.xdrv.xmcp.nsg13_hv_pmos[vdss]
let mcn_v = @n.xdut.xcore.xdrv.xmcn.nsg13_hv_nmos[vds] - @n.xdut.xcore.xdrv.xmcn.nsg13_hv_nmos[vdss]
let mtail_v = @n.xdut.xcore.xin.xmtail.nsg13_hv_pmos[vds] - @n.xdut.xcore.xin.xmtail.nsg13_hv_pmos[vdss]
let pdrv_v = v(xdut.xcore.pdrv)
let ndrv_v = v(xdut.xcore.ndrv)
echo "load_{$case}_ma = $&load_ma"
echo "xmp_{$case}_ua = $&xmp_ua"
echo "xmn_{$case}_ua = $&xmn_ua"
echo "xmp_{$case}_margin_v = $&mp_v"
echo "xmn_{$case}_margin_v = $&mn_v"
echo "xmcp_{$case}_margin_v = $&mcp_v"
echo "xmcn_{$case}_margin_v = $&mcn_v"
echo "xmtail_{$case}_margin_v = $&mtail_v"
echo "pdrv_{$case}_v = $&pdrv_v"
echo "ndrv_{$case}_v = $&ndrv_v"

* LOOP GAINS INTO 32 OHM WITH 200 PF
set tag = {$case}_load
.include tian_probe.inc

* LOOP GAINS INTO 200 PF ALONE
* iload draws the same DC current, so the operating point stays where it was.
alter rload = 100meg
alter iload = $load_a
op
let moved_mv = abs(v(out) - $out_v) * 1e3
echo "moved_{$case}_mv = $&moved_mv"
set tag = {$case}_cap
.include tian_probe.inc
.endc
