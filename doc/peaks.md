# Output peaks and low levels

At 10 mW the output swings 0.8 V about 1.5 V, so the output pair carries 25 mA at
each peak with about 0.7 V across the driving device on a 3.0 V supply. The class-AB
control should keep the other device conducting, and the loop should stay stable while
the transconductance of the driving device rises about tenfold. At the other end of
the range, THD at low levels shows the crossover region, where the quiescent current
carries the whole signal.

The DC peaks come from the schematic, since the bench reads device operating points
by name and the extraction of the core does not keep them. The THD runs simulate the
extracted core. Corners are the specification's typical, slow and fast, each with its
supply set to 3.0 V.

## DC peaks

`make dcpeak` runs `signoff sim signoff/mikora.toml dcpeak --corner typical,slow,fast
--at vdd=3.0 -j 2` (benches/dcpeak_idle.sp, dcpeak_source.sp and dcpeak_sink.sp around
benches/dcpeak.inc). No row reads the bench, so `signoff run` leaves it out. OUT is
loaded by 32 ohm to 1.5 V with no coupling capacitor, and by the 200 pF of cable. The
DAC drives IN through 50 ohm at three levels, one settled run each:

| Case | IN | OUT | Load current |
|---|---|---|---|
| idle | 1.5 V | 1.5 V | 0 |
| source | 0.7 V | 2.30 V | 24.9 mA from the PMOS |
| sink | 2.3 V | 0.70 V | 24.9 mA into the NMOS |

Headroom is Vds minus Vdsat (PSP's vds and vdss) in volts. A negative value means
the device is in triode.

| Device | Case | Typical | Slow | Fast |
|---|---|---|---|---|
| output PMOS (xmp) | idle | 1.354 | 1.383 | 1.325 |
| | source | 0.010 | 0.057 | -0.030 |
| output NMOS (xmn) | idle | 1.352 | 1.382 | 1.321 |
| | sink | 0.106 | 0.192 | 0.029 |
| PDRV cascode (xmcp) | idle | 0.253 | 0.445 | 0.056 |
| | source | 1.220 | 1.364 | 1.057 |
| | sink | 0.078 | 0.313 | -0.148 |
| NDRV cascode (xmcn) | idle | 0.287 | 0.446 | 0.118 |
| | source | 0.176 | 0.352 | -0.014 |
| | sink | 1.092 | 1.185 | 0.985 |
| input tail (xmtail) | idle | 0.223 | 0.234 | 0.191 |
| | source | 0.218 | 0.229 | 0.186 |
| | sink | 0.223 | 0.234 | 0.191 |

| Figure | Case | Typical | Slow | Fast |
|---|---|---|---|---|
| PDRV | idle | 2.280 V | 2.183 V | 2.371 V |
| | source | 1.304 V | 1.256 V | 1.361 V |
| | sink | 2.455 V | 2.315 V | 2.596 V |
| NDRV | idle | 0.714 V | 0.788 V | 0.644 V |
| | source | 0.602 V | 0.693 V | 0.508 V |
| | sink | 1.532 V | 1.539 V | 1.525 V |
| output PMOS current | idle | 468 uA | 341 uA | 632 uA |
| output NMOS current | idle | 471 uA | 342 uA | 638 uA |
| NMOS current, share of idle | source | 17.2% | 15.6% | 17.2% |
| PMOS current, share of idle | sink | 5.1% | 6.4% | 3.9% |

The shares are the printed currents at the peak over those at idle. The loop gains
come from the loop bench's Tian probe: at RF_TOP with every other loop closed, and of
the inner Miller loop with RF_TOP and the outer Miller return held. The 32 ohm load is
the DC-coupled one above with its 200 pF. For 200 pF alone the 32 ohm opens and an
ideal current source draws the same DC current, so the operating point stays the same
(OUT moved by under 5 uV).

| Loop | Load | Case | Typical | Slow | Fast |
|---|---|---|---|---|---|
| Rf | 32 ohm, 200 pF | idle | 68.8 | 70.3 | 66.6 |
| | | source | 73.0 | 74.8 | 70.6 |
| | | sink | 74.7 | 76.3 | 72.6 |
| | 200 pF | idle | 75.4 | 76.8 | 73.6 |
| | | source | 74.8 | 76.3 | 72.7 |
| | | sink | 75.3 | 76.8 | 73.3 |
| inner | 32 ohm, 200 pF | idle | below 0 dB (peak -9.2 dB) | below 0 dB (peak -8.8 dB) | below 0 dB (peak -9.7 dB) |
| | | source | below 0 dB (peak -1.0 dB) | 131.5 | below 0 dB (peak -2.7 dB) |
| | | sink | 64.4 | 52.7 | 79.6 |
| | 200 pF | idle | 96.7 | 94.4 | 98.7 |
| | | source | 69.9 | 51.9 | 87.6 |
| | | sink | 40.2 | 30.7 | 51.9 |

Phase margins are in degrees, the worst over every unity crossing. The Rf loop keeps
one crossing in every case, and its gain margin is 15.2 dB or more.

What the peaks show:
- The loop margin at Rf rises at the peaks, 70.6 degrees or more at every corner into
  both loads, against the specification's 50 degrees.
- The inner Miller loop loses margin where the NMOS sinks 25 mA into 200 pF alone,
  to 40 degrees at typical and 31 at slow. The damping of 0.5 that Mikora
  architecture (Loop) asks of the inner pole pair, about 50 degrees, is not held there.
- The device that is not driving keeps 16 to 17% of its idle current at the source
  peak and 3.9 to 6.4% at the sink peak, against the quarter that Mikora
  architecture (Blocks and budgets) gives the output stage. THD at 1 mW and 0.1 mW
  (below) shows what that costs.
- At fast on 3.0 V the output PMOS is 30 mV into triode at the source peak, the NDRV
  cascode 14 mV at the source peak, and the PDRV cascode 148 mV at the sink peak. At
  idle the PDRV cascode keeps 56 mV at fast. The device that reaches triode belongs to
  the side that is turning off, or drives the load with the loop's whole gain behind
  it, and THD at 10 mW on 3.0 V stays below -75 dB at fast and at ss and 85 C
  (below).
- The input tail keeps 186 mV or more at every case and corner.
- PDRV stays at or above 1.256 V at the source peak and NDRV at or below 1.539 V at
  the sink peak, inside the driver stack's budget of 1.0 V from each rail.

Each case starts from a run of its own circuit from rest (benches/run_decks.py), and
a point that still shows the class-AB ramp capacitor or the driver's sink filter
charging (over 1 nA), a bias outside 5 to 15 uA, or OUT more than 20 mV from VREF
less the input's swing stops the run with an error.

## THD at low levels

`make thd-levels` runs the thd bench (benches/thd.sp, both supply ripples, from rest
through the sequencer's states, on the extracted core) at 1 mW and 0.1 mW through `signoff sim signoff/mikora.toml thd --corner C
--at vdd=3.0 --at level=L`, two runs at a time, and prints THD, THD+N, the accepted time
points and the wall time of each run. The deck's level parameter defaults to 10 mW,
so the CI row thd_10mw is unchanged. `signoff sim` also prints that row against these
runs, which means nothing at the lower levels. THD takes the harmonics up to 20 kHz
over two periods, and THD+N everything else in 20 Hz to 20 kHz. The transient holds
no device noise, so THD+N here is distortion and supply ripple only.

The mark is 10 dB below 0.1%, that is -70 dB.

| Level | Corner | THD | THD+N | Accepted time points | Wall time |
|---|---|---|---|---|---|
| 1 mW | typical | -87.9 dB | -85.6 dB | 116452 | 552 s |
| 1 mW | slow | -85.9 dB | -85.0 dB | 121639 | 570 s |
| 1 mW | fast | -89.7 dB | -82.2 dB | 115164 | 539 s |
| 0.1 mW | typical | -94.7 dB | -89.5 dB | 117876 | 569 s |
| 0.1 mW | slow | -86.3 dB | -78.9 dB | 122836 | 501 s |
| 0.1 mW | fast | -87.0 dB | -76.5 dB | 116146 | 461 s |

Every run meets the mark, by 15.9 dB or more. The worst THD is at slow at both
levels. At 0.1 mW the harmonics are 2 to 4 uV at the load, close to ngspice's voltage
tolerance (vntol, 1 uV), and the solver's floor at that level was not checked.

Wall times are from one run each on this machine (8 cores, AMD EPYC) with two runs at
a time, and include `signoff sim`'s set-up and the THD script. They can differ tenfold
between machines, so the accepted time points are the figure to compare. The 1 MHz
supply edges, not the tone, set the cost.

## THD at 10 mW at ss, 85 C, 3.0 V

`make thd-hot` runs the thd bench once at ss, 85 C, 3.0 V, the crossing where the
output PMOS has the least drive: `signoff sim signoff/mikora.toml thd --corner slow
--at temp=85 --at vdd=3.0`, on the extracted core. It reads THD -75.2 dB and THD+N
-75.0 dB at 10 mW (114,808 accepted time points, 414 s beside four other runs),
against -60 dB for the row thd_10mw, which CI judges at typical, slow and fast on
3.0 V: -79.1, -76.9 and -82.6 dB there (fast is ff, 85 C).
