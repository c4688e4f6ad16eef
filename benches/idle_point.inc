* IDLE OPERATING POINT OF THE MACRO, INSTANCE xdut, SPEAKER ON NODE load
* A deck that includes this file goes on only if the vector idle is true. Its nodesets
* come from benches/run_decks.py, which first runs the circuit from rest.

.control
op
let ibias_ua = @n.xdut.xloops.xbias.xmref.nsg13_hv_nmos[ids] * 1e6
echo "ibias_ua = $&ibias_ua"

* At DC the coupling capacitor is open and the speaker idle: a load voltage means the
* point came from ngspice's transient fallback, unsettled, and the run is void.
let idle_load_mv = abs(v(load)) * 1e3
echo "idle_load_mv = $&idle_load_mv"

* A dead bias prints nothing more, so the run is void.
let idle = (ibias_ua gt 5) and (ibias_ua lt 15) and (idle_load_mv lt 1)
if not idle
  echo "bias current outside 5 to 15 uA, or the speaker not idle: no figures"
end
.endc
