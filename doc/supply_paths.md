# Supply paths to the load

The ripple at the load is the sum of the supply's paths through every block. The
macro's top brings out one supply pin for each block (the pins of mikora_loops), so
each path can be measured alone. Because PDRV is referenced to the driver stack's
supply, the output PMOS sees the ripple as built only when the driver stack and the
output stage carry it together, and that pair is judged as one path.

`make paths` runs `signoff sim signoff/mikora.toml paths --corner typical,slow,fast
-j 2` (benches/paths.sp, about 20 seconds a corner). No row reads the bench, so
`signoff run` leaves it out. The macro sits in RUN on its headphone load and starts
from the idle operating point of the psrr bench. Each block has a supply source and a
0.2 ohm feed of its own, and each run puts 1 V of AC ripple on the sources it names.
The figures are the transfer from that ripple to the load in dB, from the schematic
on the commit that adds this note. The output clamp is off in RUN, and its path stays
below -135 dB at every corner.

The run with every block rippled gives the psrr bench's figures at each corner within
0.01 dB, and at each corner the complex sum of the eight single paths equals that run
to a few parts in 10^10, so no supply pin is left out.

Typical (tt, 3.3 V, 27 C):

| Supply of | 217 Hz | 20 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|
| bias | -109.3 | -70.2 | -58.8 | -48.5 |
| input stage | -85.1 | -85.1 | -81.0 | -49.5 |
| driver stack | -126.9 | -88.7 | -75.4 | -56.6 |
| output stage | -150.8 | -106.5 | -81.4 | -45.3 |
| cmbuf | -136.0 | -96.6 | -82.4 | -66.6 |
| level shifters | -121.5 | -82.2 | -68.4 | -52.2 |
| feedback switches | -127.0 | -87.6 | -73.7 | -57.0 |
| driver stack and output stage | -126.4 | -88.0 | -74.1 | -46.5 |
| every block | -85.2 | -71.7 | -60.7 | -46.3 |

Slow (ss, 3.0 V, -40 C):

| Supply of | 217 Hz | 20 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|
| bias | -107.9 | -69.5 | -58.8 | -50.4 |
| input stage | -91.7 | -88.8 | -75.4 | -46.6 |
| driver stack | -124.8 | -85.8 | -75.0 | -59.0 |
| output stage | -154.5 | -106.2 | -80.0 | -44.8 |
| cmbuf | -135.8 | -96.4 | -82.2 | -68.1 |
| level shifters | -121.5 | -82.1 | -68.3 | -53.2 |
| feedback switches | -125.7 | -86.3 | -72.4 | -56.8 |
| driver stack and output stage | -124.5 | -85.5 | -75.8 | -46.4 |
| every block | -92.2 | -72.2 | -61.9 | -42.5 |

Fast (ff, 3.6 V, 85 C):

| Supply of | 217 Hz | 20 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|
| bias | -99.3 | -70.7 | -58.7 | -46.6 |
| input stage | -83.0 | -82.3 | -75.3 | -48.5 |
| driver stack | -130.2 | -109.0 | -91.5 | -58.2 |
| output stage | -125.3 | -98.7 | -80.5 | -45.3 |
| cmbuf | -136.2 | -96.8 | -82.6 | -65.3 |
| level shifters | -97.0 | -82.4 | -68.6 | -51.3 |
| feedback switches | -128.2 | -89.0 | -75.0 | -57.1 |
| driver stack and output stage | -121.4 | -96.4 | -79.0 | -47.3 |
| every block | -80.5 | -71.9 | -60.6 | -44.9 |

What the paths show:
- At 217 Hz the input stage is the largest path at every corner. It is the whole
  rejection at typical and slow, and at fast the level shifters (-97 dB) and the bias
  (-99 dB) add 2.5 dB to it.
- From 20 kHz to 100 kHz the bias block leads. At 20 kHz it is 1.5 dB above the whole
  macro, which the other paths partly cancel, and the level shifters come next at
  100 kHz.
- The driver stack and output stage together stay below -121 dB at 217 Hz and -85 dB
  at 20 kHz. At 1 MHz the output stage is the largest single path (-45 dB), and the
  driver stack takes 1 to 2 dB of it back when both carry the ripple.
