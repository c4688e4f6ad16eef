loop gain at Rf of the drawn core into 200 pF alone

.include ../circuits/mikora.spice
.include board.inc
.param vdd=3.3 vddd=1.2

* SUPPLY
vsupply source 0 {vdd}
xfeed source vdd supply_feed_dc
vvddd vddd 0 {vddd}

* RUN STATE
vbias_en bias_en_l 0 {vddd}
vamp_en amp_en_l 0 {vddd}
vclamp clamp_l 0 0

* REFERENCE AND DAC
vref_source ref_source 0 1.5
rref ref_source vref 10k
vdac dac 0 1.5
rdac dac in 50

* PROBE
* Tian's probe at RF_TOP, as in the loop bench; the Miller loops stay closed.
xdut vdd vdd vdd vdd vdd vdd vdd vdd vddd 0 in vref out rf_top out out bias_en_l amp_en_l clamp_l mikora_loops
vrf out rf_top dc 0 ac 0
irf 0 out dc 0 ac 0

* LOAD
* 200 pF of cable behind the coupling capacitor; 100 Mohm stands in for the open coil
* so the speaker side is defined at DC.
ccouple out load 220u
ccable load 0 200p
rcoil load 0 100meg

* Newton from zero finds no operating point at some corners: start it near the idle one
.nodeset v(out)=1.5 v(load)=0 v(xdut.inn)=1.5
.nodeset v(xdut.xcore.x)=1.0 v(xdut.xcore.pdrv)={vdd - 0.75} v(xdut.xcore.ndrv)=0.7
.nodeset v(xdut.xcore.csn)=0.3

.control
set wr_singlescale
set wr_vecnames
op
let ibias_ua = @n.xdut.xbias.xmref.nsg13_hv_nmos[ids] * 1e6
echo "ibias_ua = $&ibias_ua"
let idle_load_mv = abs(v(load)) * 1e3
echo "idle_load_mv = $&idle_load_mv"

* A dead bias or an unsettled point prints nothing more, so the run is void.
if (ibias_ua gt 5) and (ibias_ua lt 15) and (idle_load_mv lt 1)
  alter vrf ac = 1
  ac dec 40 10 1g
  set rf_voltage = $curplot
  alter vrf ac = 0
  alter irf ac = 1
  ac dec 40 10 1g
  set rf_current = $curplot

  let vv = {$rf_voltage}.v(out)
  let iv = {$rf_voltage}.i(vrf)
  let vi = {$rf_current}.v(out)
  let ii = {$rf_current}.i(vrf)
  let t = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))
  wrdata coreloop.txt t
else
  echo "bias current outside 5 to 15 uA, or the speaker not idle: no figures"
end
.endc

.end
