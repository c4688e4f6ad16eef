* BIAS CURRENT CHECK
* Control lines. The deck sets the vector ibias_ua first and goes on only if the
* vector live is true. A dead bias (the reference's zero state, or a point from
* ngspice's transient fallback) prints nothing more, so the run is void.
echo "ibias_ua = $&ibias_ua"
let live = (ibias_ua gt 5) and (ibias_ua lt 15)
if not live
  echo "bias current outside 5 to 15 uA: no figures"
end
