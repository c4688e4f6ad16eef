# Output peaks and low levels

At 10 mW the output swings 0.8 V about 1.5 V, so the output pair carries 25 mA at
each peak with about 0.7 V across the driving device on a 3.0 V supply. The class-AB
control should keep the other device conducting, and the loop should stay stable while
the transconductance of the driving device rises about tenfold. At the other end of
the range, THD at low levels shows the crossover region, where the quiescent current
carries the whole signal.

Every figure here is from the schematic (no layout is drawn yet) at 3.0 V, run on the
commit that adds this note. Corners are the specification's typical, slow and fast,
each with its supply set to 3.0 V.

## DC peaks

`make dcpeak` runs `signoff sim signoff/mikora.toml dcpeak --corner typical,slow,fast
--at vdd=3.0 -j 2` (benches/dcpeak.sp, about 1 minute a corner). No row reads the
bench, so `signoff run` leaves it out. OUT is loaded by 32 ohm to 1.5 V with no
coupling capacitor, and by the 200 pF of cable. The DAC drives IN through 50 ohm at
three levels:

| Case | IN | OUT | Load current |
|---|---|---|---|
| idle | 1.5 V | 1.5 V | 0 |
| source | 0.7 V | 2.30 V | 24.9 mA from the PMOS |
| sink | 2.3 V | 0.70 V | 24.9 mA into the NMOS |

Headroom is Vds minus Vdsat (PSP's vds and vdss) in volts. A negative value means
the device is in triode.

| Device | Case | Typical | Slow | Fast |
|---|---|---|---|---|
| output PMOS (xmp) | idle | 1.353 | 1.382 | 1.325 |
| | source | 0.010 | 0.057 | -0.030 |
| output NMOS (xmn) | idle | 1.351 | 1.381 | 1.321 |
| | sink | 0.106 | 0.192 | 0.029 |
| PDRV cascode (xmcp) | idle | 0.250 | 0.442 | 0.055 |
| | source | 1.216 | 1.359 | 1.054 |
| | sink | 0.074 | 0.308 | -0.150 |
| NDRV cascode (xmcn) | idle | 0.285 | 0.443 | 0.117 |
| | source | 0.173 | 0.348 | -0.016 |
| | sink | 1.088 | 1.180 | 0.983 |
| input tail (xmtail) | idle | 0.109 | 0.140 | 0.057 |
| | source | 0.105 | 0.135 | 0.053 |
| | sink | 0.110 | 0.140 | 0.057 |

| Figure | Case | Typical | Slow | Fast |
|---|---|---|---|---|
| PDRV | idle | 2.278 V | 2.181 V | 2.370 V |
| | source | 1.304 V | 1.256 V | 1.361 V |
| | sink | 2.456 V | 2.316 V | 2.596 V |
| NDRV | idle | 0.716 V | 0.790 V | 0.645 V |
| | source | 0.602 V | 0.694 V | 0.508 V |
| | sink | 1.532 V | 1.539 V | 1.525 V |
| output pair current | idle | 479 uA | 353 uA | 638 uA |
| NMOS current, share of idle | source | 17.0% | 15.3% | 17.1% |
| PMOS current, share of idle | sink | 4.95% | 6.14% | 3.89% |

The loop gains come from the loop bench's Tian probe: at RF_TOP with every other loop
closed, and of the inner Miller loop with RF_TOP and the outer Miller return held. The
32 ohm load is the DC-coupled one above with its 200 pF. For 200 pF alone the 32 ohm
opens and an ideal current source draws the same DC current, so the operating point
stays the same (OUT moved by under 4 uV).

| Loop | Load | Case | Typical | Slow | Fast |
|---|---|---|---|---|---|
| Rf | 32 ohm, 200 pF | idle | 68.9 | 70.6 | 66.6 |
| | | source | 73.0 | 74.9 | 70.5 |
| | | sink | 74.8 | 76.4 | 72.5 |
| | 200 pF | idle | 75.4 | 76.9 | 73.4 |
| | | source | 74.8 | 76.4 | 72.6 |
| | | sink | 75.3 | 76.8 | 73.2 |
| inner | 32 ohm, 200 pF | idle | below 0 dB | below 0 dB | below 0 dB |
| | | source | below 0 dB (peak -0.9 dB) | 131.8 | below 0 dB (peak -2.7 dB) |
| | | sink | 64.5 | 52.8 | 79.7 |
| | 200 pF | idle | 96.7 | 94.5 | 98.5 |
| | | source | 70.4 | 52.7 | 87.8 |
| | | sink | 40.4 | 31.0 | 52.0 |

Phase margins are in degrees, the worst over every unity crossing. The Rf loop keeps
one crossing in every case, and its gain margin is 15.2 dB or more.

What the peaks show:
- The loop margin at Rf rises at the peaks, 70.5 degrees or more at every corner into
  both loads, against the specification's 50 degrees.
- The inner Miller loop loses margin where the NMOS sinks 25 mA into 200 pF alone,
  to 40 degrees at typical and 31 at slow. The damping of 0.5 that Mikora
  architecture (Loop) asks of the inner pole pair, about 50 degrees, is not held there.
- The device that is not driving keeps 15 to 17% of its idle current at the source
  peak and only 3.9 to 6.1% at the sink peak, against the quarter that Mikora
  architecture (Blocks and budgets) gives the output stage.
- At fast on 3.0 V the output PMOS is 30 mV into triode at the source peak, the NDRV
  cascode 16 mV at the source peak, and the PDRV cascode 150 mV at the sink peak.
  At idle the PDRV cascode keeps only 55 mV and the input tail 57 mV at fast.
- PDRV stays at or above 1.256 V at the source peak and NDRV at or below 1.539 V at
  the sink peak, inside the driver stack's budget of 1.0 V from each rail.

Newton converges at these points for some starts and not for others, and where it
fails ngspice falls back to 10 us of transient, which leaves the class-AB ramp
capacitor and the driver's sink filter still charging. The bench therefore tries up
to five starts (nodesets moved by 0, -60, +30, -30 and +60 mV) and accepts a point
only when both of those capacitors take under 1 nA, the bias is within 5 to 15 uA,
OUT is within 20 mV of VREF less the input's swing and, at idle, each output device
carries over 100 uA. At slow the first start failed at idle into both loads, and the
second was accepted. A run with no accepted start stops with an error.

## THD at low levels

`make thd-levels` runs the thd bench (benches/thd.sp, both supply ripples, from rest
in RUN) at 1 mW and 0.1 mW through `signoff sim signoff/mikora.toml thd --corner C
--at vdd=3.0 --at level=L`, two runs at a time, and prints THD, THD+N, the accepted time
points and the wall time of each run. The deck's level parameter defaults to 10 mW,
so the CI row thd_10mw is unchanged. `signoff sim` also prints that row against these
runs, which means nothing at the lower levels. THD takes the harmonics up to 20 kHz
over two periods, and THD+N everything else in 20 Hz to 20 kHz. The transient holds
no device noise, so THD+N here is distortion and supply ripple only.

The mark is 10 dB below 0.1%, that is -70 dB.

| Level | Corner | THD | THD+N | Accepted time points | Wall time |
|---|---|---|---|---|---|
| 1 mW | typical | -87.8 dB | -84.2 dB | 119180 | 213 s |
| 1 mW | slow | -86.0 dB | -83.9 dB | 124795 | 229 s |
| 1 mW | fast | -89.2 dB | -81.5 dB | 117147 | 208 s |
| 0.1 mW | typical | -92.5 dB | -83.1 dB | 114410 | 198 s |
| 0.1 mW | slow | -92.7 dB | -86.2 dB | 117730 | 226 s |
| 0.1 mW | fast | -85.9 dB | -75.4 dB | 113177 | 215 s |

Every run meets the mark, by 16 dB or more. The worst THD is at slow for 1 mW and at
fast for 0.1 mW. At 0.1 mW the harmonics are 2 to 4 uV at the load, close to
ngspice's voltage tolerance (vntol, 1 uV), and we have not checked the solver's floor
at that level.

Wall times are from one run each on this machine with two runs at a time, and include
`signoff sim`'s set-up and the THD script. They can differ tenfold between machines, so
the accepted time points are the figure to compare. The thd bench at its default
10 mW, rerun at typical after the level parameter went in, read -79.1 dB as before and
accepted 114805 points in 219 s, so the 1 MHz supply edges, not the tone, set the cost.
