* IDLE OPERATING POINT, SPEAKER ON NODE load
* Control lines. The deck sets bias_block to the bias block's instance path and goes on
* only if the vector idle is true. Its nodesets come from benches/run_decks.py, which
* first runs the circuit from rest.
op
let ibias_ua = @n.{$bias_block}.xmref.nsg13_hv_nmos[ids] * 1e6
.include bias_check.inc

* At DC the coupling capacitor is open and the speaker idle: a load voltage means the
* point came from ngspice's transient fallback, unsettled, and the run is void.
let idle_load_mv = abs(v(load)) * 1e3
echo "idle_load_mv = $&idle_load_mv"
let idle = live and (idle_load_mv lt 1)
if live and not idle
  echo "speaker not idle: no figures"
end
