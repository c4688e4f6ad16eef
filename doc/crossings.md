# Runs outside CI

CI judges the macro at three corners. The runs in this note look where those corners
do not: at the crossings of process, supply and temperature, through both supply
orders, through a wake-up after the DAC slept, through supply ramps of other speeds and
across a longer power-down. No row of the specification reads their benches, so
`signoff run` leaves them out, and each make target runs them through `signoff sim`,
two at a time. psrr and loop simulate the extracted core, with the bias, the buffer and
the level shifters as schematics. signoff labels such a row "on the schematic" because
part of the bench is. The other benches run on the schematics: startup, cmbuf and shift
hold no part of the core, and dcpeak and the benches of the later sections read device
operating points by name, which the extraction does not keep.

| Target | Benches | Section |
|---|---|---|
| `make crossings` | startup, cmbuf, shift, psrr, loop, dcpeak | Crossings |
| `make supply-order` | supply_vdd_first, supply_vddd_first | Supply order |
| `make wake-asleep` | wake_asleep, wake, offdrain | Wake-up after the DAC slept |
| `make rail-ramps` | rail, rail_cycle | Supply ramps |
| `make pd-long` | pd_long | Power-down over 240 us |
| `make records` | all of the above | |

Each run leaves its log in build/records/RECORD/RUN.log, which begins with the
command, and its decks and ngspice logs in the folder of the same name. The tables
between the marker comments are written by benches/record_tables.py from those logs
whenever a target runs. The text around them is written by hand from those runs.
The records of the crossings, the supply orders, the supply ramps and the longer
power-down were made on the commit before the driver's sink bias (VBN) lost its switch
to VSS. That change acts only while the bias is off or runs with the stages off:
there VBN now sits on its diode instead of the switch. The record of the wake-up after
the DAC slept was made again after it.

## Crossings

Each block's shortest bench runs once at every crossing that the specification's
ranges allow and the three corners leave out. The benches are startup for the bias,
cmbuf, shift for the level shifters, and psrr, loop and dcpeak for the amplifier core.
The crossings are:
- ss at 3.6 V and -40 C, and ff at 3.0 V and 85 C (the corner with `--at vdd`);
- ss at 85 C and 3.0 V, and ff at -40 C and 3.6 V (the corner with `--at temp`);
- passives against transistors: ss MOS with bcs resistors and capacitors at 3.0 V and
  -40 C, and ff MOS with wcs resistors and capacitors at 3.6 V and 85 C.

signoff takes corners only from the limits file, so the two passive corners run from
a scratch copy of the project in build/records/crossings/project, whose copy of the
limits file gains the two [[corner]] entries of benches/passive_corners.toml. The
locked limits file is not touched and the copy is never committed. A crossing keeps
its corner's VDDD (1.08 V from slow, 1.32 V from fast). signoff judges each figure
against the row that reads it, and the table quotes its verdict. The column As run is
read from the header that signoff wrote for the run.

<!-- begin crossings: written by benches/record_tables.py -->
| Block | Bench | Crossing | As run | Rows of the specification | Command |
|---|---|---|---|---|---|
| bias | startup | ss, -40 C, 3.6 V | ss, 3.6 V, -40 C, res wcs, cap wcs, VDDD 1.08 V | bias_startup: 0.175 us (at most 20), met on the schematic | `signoff sim signoff/mikora.toml startup --corner slow --at vdd=3.6 --samples 0` |
| bias | startup | ff, 85 C, 3.0 V | ff, 3 V, 85 C, res bcs, cap bcs, VDDD 1.32 V | bias_startup: 0.1709 us (at most 20), met on the schematic | `signoff sim signoff/mikora.toml startup --corner fast --at vdd=3.0 --samples 0` |
| bias | startup | ss, 85 C, 3.0 V | ss, 3 V, 85 C, res wcs, cap wcs, VDDD 1.08 V | bias_startup: 0.2364 us (at most 20), met on the schematic | `signoff sim signoff/mikora.toml startup --corner slow --at temp=85 --samples 0` |
| bias | startup | ff, -40 C, 3.6 V | ff, 3.6 V, -40 C, res bcs, cap bcs, VDDD 1.32 V | bias_startup: 0.1234 us (at most 20), met on the schematic | `signoff sim signoff/mikora.toml startup --corner fast --at temp=-40 --samples 0` |
| bias | startup | ss MOS, bcs R and C | ss, 3 V, -40 C, res bcs, cap bcs, VDDD 1.08 V | bias_startup: 0.3119 us (at most 20), met on the schematic | in the scratch copy build/records/crossings/project: `signoff sim signoff/mikora.toml startup --corner ss_low_rc --samples 0` |
| bias | startup | ff MOS, wcs R and C | ff, 3.6 V, 85 C, res wcs, cap wcs, VDDD 1.32 V | bias_startup: 0.1356 us (at most 20), met on the schematic | in the scratch copy build/records/crossings/project: `signoff sim signoff/mikora.toml startup --corner ff_high_rc --samples 0` |
| cmbuf | cmbuf | ss, -40 C, 3.6 V | ss, 3.6 V, -40 C, res wcs, cap wcs, VDDD 1.08 V | cmbuf_pm: 95.76 deg (at least 50), met on the schematic | `signoff sim signoff/mikora.toml cmbuf --corner slow --at vdd=3.6 --samples 0` |
| cmbuf | cmbuf | ff, 85 C, 3.0 V | ff, 3 V, 85 C, res bcs, cap bcs, VDDD 1.32 V | cmbuf_pm: 94.46 deg (at least 50), met on the schematic | `signoff sim signoff/mikora.toml cmbuf --corner fast --at vdd=3.0 --samples 0` |
| cmbuf | cmbuf | ss, 85 C, 3.0 V | ss, 3 V, 85 C, res wcs, cap wcs, VDDD 1.08 V | cmbuf_pm: 92.32 deg (at least 50), met on the schematic | `signoff sim signoff/mikora.toml cmbuf --corner slow --at temp=85 --samples 0` |
| cmbuf | cmbuf | ff, -40 C, 3.6 V | ff, 3.6 V, -40 C, res bcs, cap bcs, VDDD 1.32 V | cmbuf_pm: 96.66 deg (at least 50), met on the schematic | `signoff sim signoff/mikora.toml cmbuf --corner fast --at temp=-40 --samples 0` |
| cmbuf | cmbuf | ss MOS, bcs R and C | ss, 3 V, -40 C, res bcs, cap bcs, VDDD 1.08 V | cmbuf_pm: 93.17 deg (at least 50), met on the schematic | in the scratch copy build/records/crossings/project: `signoff sim signoff/mikora.toml cmbuf --corner ss_low_rc --samples 0` |
| cmbuf | cmbuf | ff MOS, wcs R and C | ff, 3.6 V, 85 C, res wcs, cap wcs, VDDD 1.32 V | cmbuf_pm: 96.31 deg (at least 50), met on the schematic | in the scratch copy build/records/crossings/project: `signoff sim signoff/mikora.toml cmbuf --corner ff_high_rc --samples 0` |
| level_shift | shift | ss, -40 C, 3.6 V | ss, 3.6 V, -40 C, res wcs, cap wcs, VDDD 1.08 V | shifter_dark: 58.81 ns (at most 1000), met on the schematic | `signoff sim signoff/mikora.toml shift --corner slow --at vdd=3.6 --samples 0` |
| level_shift | shift | ff, 85 C, 3.0 V | ff, 3 V, 85 C, res bcs, cap bcs, VDDD 1.32 V | shifter_dark: 100.9 ns (at most 1000), met on the schematic | `signoff sim signoff/mikora.toml shift --corner fast --at vdd=3.0 --samples 0` |
| level_shift | shift | ss, 85 C, 3.0 V | ss, 3 V, 85 C, res wcs, cap wcs, VDDD 1.08 V | shifter_dark: 103.8 ns (at most 1000), met on the schematic | `signoff sim signoff/mikora.toml shift --corner slow --at temp=85 --samples 0` |
| level_shift | shift | ff, -40 C, 3.6 V | ff, 3.6 V, -40 C, res bcs, cap bcs, VDDD 1.32 V | shifter_dark: 56.11 ns (at most 1000), met on the schematic | `signoff sim signoff/mikora.toml shift --corner fast --at temp=-40 --samples 0` |
| level_shift | shift | ss MOS, bcs R and C | ss, 3 V, -40 C, res bcs, cap bcs, VDDD 1.08 V | shifter_dark: 65.12 ns (at most 1000), met on the schematic | in the scratch copy build/records/crossings/project: `signoff sim signoff/mikora.toml shift --corner ss_low_rc --samples 0` |
| level_shift | shift | ff MOS, wcs R and C | ff, 3.6 V, 85 C, res wcs, cap wcs, VDDD 1.32 V | shifter_dark: 89.54 ns (at most 1000), met on the schematic | in the scratch copy build/records/crossings/project: `signoff sim signoff/mikora.toml shift --corner ff_high_rc --samples 0` |
| core | psrr | ss, -40 C, 3.6 V | ss, 3.6 V, -40 C, res wcs, cap wcs, VDDD 1.08 V | psrr_217: 78.84 dB (at least 70), met on the schematic<br>pdrv_follows_vdd: 2.668 % (at most 10), met on the schematic<br>psrr_1meg: 51.25 dB (at least 41), met on the schematic | `signoff sim signoff/mikora.toml psrr --corner slow --at vdd=3.6 --samples 0` |
| core | psrr | ff, 85 C, 3.0 V | ff, 3 V, 85 C, res bcs, cap bcs, VDDD 1.32 V | psrr_217: 81.39 dB (at least 70), met on the schematic<br>pdrv_follows_vdd: 3.342 % (at most 10), met on the schematic<br>psrr_1meg: 46.53 dB (at least 41), met on the schematic | `signoff sim signoff/mikora.toml psrr --corner fast --at vdd=3.0 --samples 0` |
| core | psrr | ss, 85 C, 3.0 V | ss, 3 V, 85 C, res wcs, cap wcs, VDDD 1.08 V | psrr_217: 82.74 dB (at least 70), met on the schematic<br>pdrv_follows_vdd: 2.968 % (at most 10), met on the schematic<br>psrr_1meg: 46.6 dB (at least 41), met on the schematic | `signoff sim signoff/mikora.toml psrr --corner slow --at temp=85 --samples 0` |
| core | psrr | ff, -40 C, 3.6 V | ff, 3.6 V, -40 C, res bcs, cap bcs, VDDD 1.32 V | psrr_217: 78.26 dB (at least 70), met on the schematic<br>pdrv_follows_vdd: 2.806 % (at most 10), met on the schematic<br>psrr_1meg: 46.5 dB (at least 41), met on the schematic | `signoff sim signoff/mikora.toml psrr --corner fast --at temp=-40 --samples 0` |
| core | psrr | ss MOS, bcs R and C | ss, 3 V, -40 C, res bcs, cap bcs, VDDD 1.08 V | psrr_217: 95.14 dB (at least 70), met on the schematic<br>pdrv_follows_vdd: 3.524 % (at most 10), met on the schematic<br>psrr_1meg: 49.41 dB (at least 41), met on the schematic | in the scratch copy build/records/crossings/project: `signoff sim signoff/mikora.toml psrr --corner ss_low_rc --samples 0` |
| core | psrr | ff MOS, wcs R and C | ff, 3.6 V, 85 C, res wcs, cap wcs, VDDD 1.32 V | psrr_217: 78.88 dB (at least 70), met on the schematic<br>pdrv_follows_vdd: 2.702 % (at most 10), met on the schematic<br>psrr_1meg: 49.7 dB (at least 41), met on the schematic | in the scratch copy build/records/crossings/project: `signoff sim signoff/mikora.toml psrr --corner ff_high_rc --samples 0` |
| core | loop | ss, -40 C, 3.6 V | ss, 3.6 V, -40 C, res wcs, cap wcs, VDDD 1.08 V | pm_load: 70.3 deg (at least 50), met on the schematic<br>pm_cap: 76.18 deg (at least 50), met on the schematic | `signoff sim signoff/mikora.toml loop --corner slow --at vdd=3.6 --samples 0` |
| core | loop | ff, 85 C, 3.0 V | ff, 3 V, 85 C, res bcs, cap bcs, VDDD 1.32 V | pm_load: 66.12 deg (at least 50), met on the schematic<br>pm_cap: 72.79 deg (at least 50), met on the schematic | `signoff sim signoff/mikora.toml loop --corner fast --at vdd=3.0 --samples 0` |
| core | loop | ss, 85 C, 3.0 V | ss, 3 V, 85 C, res wcs, cap wcs, VDDD 1.08 V | pm_load: 69.72 deg (at least 50), met on the schematic<br>pm_cap: 76.2 deg (at least 50), met on the schematic | `signoff sim signoff/mikora.toml loop --corner slow --at temp=85 --samples 0` |
| core | loop | ff, -40 C, 3.6 V | ff, 3.6 V, -40 C, res bcs, cap bcs, VDDD 1.32 V | pm_load: 66.86 deg (at least 50), met on the schematic<br>pm_cap: 72.87 deg (at least 50), met on the schematic | `signoff sim signoff/mikora.toml loop --corner fast --at temp=-40 --samples 0` |
| core | loop | ss MOS, bcs R and C | ss, 3 V, -40 C, res bcs, cap bcs, VDDD 1.08 V | pm_load: 66.99 deg (at least 50), met on the schematic<br>pm_cap: 73.54 deg (at least 50), met on the schematic | in the scratch copy build/records/crossings/project: `signoff sim signoff/mikora.toml loop --corner ss_low_rc --samples 0` |
| core | loop | ff MOS, wcs R and C | ff, 3.6 V, 85 C, res wcs, cap wcs, VDDD 1.32 V | pm_load: 69.58 deg (at least 50), met on the schematic<br>pm_cap: 75.67 deg (at least 50), met on the schematic | in the scratch copy build/records/crossings/project: `signoff sim signoff/mikora.toml loop --corner ff_high_rc --samples 0` |
| core | dcpeak | ss, -40 C, 3.6 V | ss, 3.6 V, -40 C, res wcs, cap wcs, VDDD 1.08 V | Rf loop into 32 ohm and 200 pF, worst of idle, source and sink: 70.78 deg (pm_load, at least 50), no row reads it<br>Rf loop into 200 pF, worst of idle, source and sink: 76.8 deg (pm_cap, at least 50), no row reads it<br>Input tail, Vds minus Vdsat, worst of idle, source and sink: 0.8222 V (the input stage's aim of 0.1 V), no row reads it | `signoff sim signoff/mikora.toml dcpeak --corner slow --at vdd=3.6 --samples 0` |
| core | dcpeak | ff, 85 C, 3.0 V | ff, 3 V, 85 C, res bcs, cap bcs, VDDD 1.32 V | Rf loop into 32 ohm and 200 pF, worst of idle, source and sink: 66.58 deg (pm_load, at least 50), no row reads it<br>Rf loop into 200 pF, worst of idle, source and sink: 72.72 deg (pm_cap, at least 50), no row reads it<br>Input tail, Vds minus Vdsat, worst of idle, source and sink: 0.1861 V (the input stage's aim of 0.1 V), no row reads it | `signoff sim signoff/mikora.toml dcpeak --corner fast --at vdd=3.0 --samples 0` |
| core | dcpeak | ss, 85 C, 3.0 V | ss, 3 V, 85 C, res wcs, cap wcs, VDDD 1.08 V | Rf loop into 32 ohm and 200 pF, worst of idle, source and sink: 70.17 deg (pm_load, at least 50), no row reads it<br>Rf loop into 200 pF, worst of idle, source and sink: 75.86 deg (pm_cap, at least 50), no row reads it<br>Input tail, Vds minus Vdsat, worst of idle, source and sink: 0.147 V (the input stage's aim of 0.1 V), no row reads it | `signoff sim signoff/mikora.toml dcpeak --corner slow --at temp=85 --samples 0` |
| core | dcpeak | ff, -40 C, 3.6 V | ff, 3.6 V, -40 C, res bcs, cap bcs, VDDD 1.32 V | Rf loop into 32 ohm and 200 pF, worst of idle, source and sink: 67.34 deg (pm_load, at least 50), no row reads it<br>Rf loop into 200 pF, worst of idle, source and sink: 73.58 deg (pm_cap, at least 50), no row reads it<br>Input tail, Vds minus Vdsat, worst of idle, source and sink: 0.8857 V (the input stage's aim of 0.1 V), no row reads it | `signoff sim signoff/mikora.toml dcpeak --corner fast --at temp=-40 --samples 0` |
| core | dcpeak | ss MOS, bcs R and C | ss, 3 V, -40 C, res bcs, cap bcs, VDDD 1.08 V | Rf loop into 32 ohm and 200 pF, worst of idle, source and sink: 67.59 deg (pm_load, at least 50), no row reads it<br>Rf loop into 200 pF, worst of idle, source and sink: 73.76 deg (pm_cap, at least 50), no row reads it<br>Input tail, Vds minus Vdsat, worst of idle, source and sink: 0.1589 V (the input stage's aim of 0.1 V), no row reads it | in the scratch copy build/records/crossings/project: `signoff sim signoff/mikora.toml dcpeak --corner ss_low_rc --samples 0` |
| core | dcpeak | ff MOS, wcs R and C | ff, 3.6 V, 85 C, res wcs, cap wcs, VDDD 1.32 V | Rf loop into 32 ohm and 200 pF, worst of idle, source and sink: 69.92 deg (pm_load, at least 50), no row reads it<br>Rf loop into 200 pF, worst of idle, source and sink: 76.1 deg (pm_cap, at least 50), no row reads it<br>Input tail, Vds minus Vdsat, worst of idle, source and sink: 0.8763 V (the input stage's aim of 0.1 V), no row reads it | in the scratch copy build/records/crossings/project: `signoff sim signoff/mikora.toml dcpeak --corner ff_high_rc --samples 0` |

Every run gave its figures.
<!-- end crossings -->

Every run met every row that it bears on. The operating-point benches (psrr, loop and
dcpeak) found their operating point at every crossing, with the bias current inside
its window and the speaker idle, so none of them ran from the transient fallback. The
smallest margins are:
- psrr_217 at 78.3 dB at ff, -40 C, 3.6 V, and psrr_1meg at 46.5 dB at the same and
  at ff, 85 C, 3.0 V;
- pm_load at 66.1 degrees and pm_cap at 72.8 degrees, both at ff, 85 C, 3.0 V;
- at the 25 mA peaks of dcpeak, 66.6 and 72.7 degrees into the two loads, also at ff,
  85 C, 3.0 V, against the 50 degrees of the same rows (no row reads dcpeak);
- the input tail's Vds minus Vdsat at 0.147 V at ss, 85 C, 3.0 V (dcpeak), above the
  0.1 V the input stage aims for;
- cmbuf_pm at 92.3 degrees and shifter_dark at 104 ns, both at ss, 85 C, 3.0 V;
- pdrv_follows_vdd at 3.5% and bias_startup at 0.31 us, both with ss MOS and bcs
  resistors and capacitors.

The psrr bench also ran its 30 mismatch samples once at ss, 85 C, 3.0 V, on the
extracted core: `signoff sim signoff/mikora.toml psrr --corner slow --at temp=85
--samples 30 -j 4`. The worst sample reads 70.4 dB at 217 Hz and 70.5 dB at 20 kHz,
and the quiescent current 0.69 to 0.87 mA. The row psrr_217_mismatch binds the samples
at typical alone; at this crossing the worst sample keeps 0.4 dB above its 70 dB.

## Supply order

supply_vdd_first and supply_vddd_first start from rest with EN low for the whole run.
Each rail rises from 0 V in 5 us, as in the from-rest benches, the first at 1 us and
the second at 40 us, and the run ends at 100 us. The feed and the headphone are those
of benches/board.inc. The coupling capacitor starts empty, as after a long time without
supply, and the DAC and VREF rise with VDD because they sit on the MCU's analog rail.
The sequencer of benches/sequencer.inc drives its pins through two inverters on VDDD,
so that they follow VDDD while it ramps (its bridges alone drive fixed levels).

An output counts as nearer ON when BIAS_EN, AMP_EN or CLAMPB is above VDD/2, or
BIAS_ENB, AMP_ENB or CLAMP is more than VDD/2 below VDD, while VDD is above 0.5 V. One
more run of supply_vdd_first at slow lasts 4 ms, to see where the supply current goes.

<!-- begin supply_order: written by benches/record_tables.py -->
Commands:

- `signoff sim signoff/mikora.toml supply_vdd_first --corner typical --samples 0`
- `signoff sim signoff/mikora.toml supply_vdd_first --corner slow --samples 0`
- `signoff sim signoff/mikora.toml supply_vdd_first --corner fast --samples 0`
- `signoff sim signoff/mikora.toml supply_vdd_first --corner slow --at t_stop=4e-3 --samples 0`
- `signoff sim signoff/mikora.toml supply_vddd_first --corner typical --samples 0`
- `signoff sim signoff/mikora.toml supply_vddd_first --corner slow --samples 0`
- `signoff sim signoff/mikora.toml supply_vddd_first --corner fast --samples 0`

| Figure | supply_vdd_first typical | supply_vdd_first slow | supply_vdd_first fast | supply_vdd_first slow, to 4 ms | supply_vddd_first typical | supply_vddd_first slow | supply_vddd_first fast |
|---|---|---|---|---|---|---|---|
| Shifter outputs nearer ON than OFF (ns) | 1036 | 1229 | 914 | 1229 | 309 | 535 | 96.9 |
| Highest VDD with an output nearer ON (V) | 1.18 | 1.25 | 1.16 | 1.25 | 0.701 | 0.828 | 0.565 |
| Highest OFF-low output (mV) | 1048 | 1104 | 995 | 1104 | 424 | 512 | 375 |
| Largest drop of an OFF-high output below VDD (mV) | 1134 | 1198 | 1112 | 1198 | 364 | 519 | 211 |
| Both rails up: OFF-low, OFF-high error (mV) | 2.45e-06 to 3.21e-07 | 8.62e-07 to 4.62e-08 | 1.06e-04 to 5.85e-05 | 3.41e-08 to 1.14e-08 | 9.46e-07 to 3.71e-07 | 9.19e-08 to 6.12e-08 | 1.05e-04 to 5.85e-05 |
| Peak VDD current (uA) | 18.7 | 17.7 | 24 | 17.7 | 16.8 | 11.8 | 7.12 |
| Peak VDDD current (uA) | 0.0228 | 0.0644 | 0.0318 | 0.0644 | 0.0201 | 0.0404 | 0.0318 |
| VDD current over the last 10 us (nA) | 179 | 7044 | 21.9 | 1122 | 585 | 7451 | 22.6 |
| VDDD current over the last 10 us (nA) | 0.307 | 0.0122 | 20 | 0.0122 | 0.307 | 0.0122 | 20 |
| Floating class-AB NMOS, current over the last 10 us (nA) | 175 | 6992 | 2.95 | 1112 | 574 | 7397 | 3.52 |
| Its gate RN over the last 10 us (V) | 0.55 | 0.853 | 0.264 | 0.728 | 0.599 | 0.858 | 0.272 |
| OUT while VDD ramps, lowest and highest (mV) | -1.65e-05 to 0.685 | -9.72e-06 to 0.65 | 5.54e-15 to 0.68 | -9.72e-06 to 0.65 | -1.02e-06 to 0.244 | -8.16e-06 to 0.261 | 3.39e-04 to 0.2 |
| Speaker while VDD ramps (mV) | -6.20e-05 to 0.685 | -2.97e-05 to 0.65 | 5.54e-15 to 0.68 | -2.97e-05 to 0.65 | -1.88e-05 to 0.244 | -2.56e-05 to 0.261 | 3.39e-04 to 0.2 |
| OUT while VDDD ramps (mV) | 2.28e-06 to 1.07e-05 | -1.74e-06 to 1.97e-06 | 5.24e-04 to 5.33e-04 | -1.74e-06 to 1.97e-06 | -1.90e-06 to 1.10e-06 | -3.67e-06 to 2.14e-06 | -7.38e-07 to 6.64e-07 |
| Speaker while VDDD ramps (mV) | -4.32e-05 to -3.48e-05 | -2.18e-05 to -1.80e-05 | 4.69e-04 to 4.77e-04 | -2.18e-05 to -1.80e-05 | -1.90e-06 to 1.10e-06 | -3.67e-06 to 2.14e-06 | -7.38e-07 to 6.64e-07 |
| Peak speaker current (mA) | 0.0214 | 0.0203 | 0.0213 | 0.0203 | 0.00764 | 0.00815 | 0.00625 |
<!-- end supply_order -->

- With VDD first, the shifter outputs are not at their OFF levels over the whole ramp.
  While VDDD is absent they sit nearer their ON levels for 0.9 to 1.2 us, until VDD
  reaches 1.16 to 1.25 V. BIAS_EN, AMP_EN or CLAMPB rises to 1.0 to 1.1 V, and
  BIAS_ENB, AMP_ENB or CLAMP falls up to 1.2 V below VDD, before the leakers pull the
  latches to OFF. With VDDD first the inputs are defined, and the outputs only sit
  between levels while VDD is below 0.57 to 0.83 V (97 to 535 ns). Above those
  supplies every output holds its OFF level, within 0.11 uV once both rails are up.
- Nothing reaches the speaker. OUT and the load move together by at most 0.69 mV,
  because the capacitor is empty, and the peak speaker current is 21 uA.
- The VDD ramp draws at most 24 uA and the VDDD ramp at most 64 nA.
- With both rails up and EN low, the VDD current settles slowly at slow: 7.0 uA (VDD
  first) and 7.5 uA (VDDD first) over 90 to 100 us, and still 1.1 uA after 4 ms.
  Nearly all of it flows through the floating NMOS of the class-AB pair, from the
  parked PDRV to the parked NDRV. Its gate RN floats in OFF, the power-up leaves it
  near 0.85 V, and at -40 C only the subthreshold current of the NMOS replica drains
  it. At typical the same path carries 0.17 to 0.57 uA after 100 us, and at fast 3 to
  3.5 nA. The power-down row binds only at fast, so CI does not see this current.

## Wake-up after the DAC slept

wake_asleep is the wake bench with the DAC at 0 V through OFF. It returns to 1.5 V over
1 us at 40 us, and EN rises at 50 us instead of 10 us. The supply, the preset coupling
capacitor, the sequencer and the RUN operating point that gives the final values are
those of the wake bench, and the wake-up time is counted from EN by the same
measurement. The table sets it beside the wake bench at the same corners, and beside
offdrain, which measures the current from OUT into Rf in OFF while IN sits at 0 V.

<!-- begin wake_dac_asleep: written by benches/record_tables.py -->
Commands:

- `signoff sim signoff/mikora.toml offdrain --corner typical --samples 0`
- `signoff sim signoff/mikora.toml offdrain --corner slow --samples 0`
- `signoff sim signoff/mikora.toml offdrain --corner fast --samples 0`
- `signoff sim signoff/mikora.toml wake --corner typical --samples 0`
- `signoff sim signoff/mikora.toml wake --corner slow --samples 0`
- `signoff sim signoff/mikora.toml wake --corner fast --samples 0`
- `signoff sim signoff/mikora.toml wake_asleep --corner typical --samples 0`
- `signoff sim signoff/mikora.toml wake_asleep --corner slow --samples 0`
- `signoff sim signoff/mikora.toml wake_asleep --corner fast --samples 0`

| Run | Coupling capacitor before EN (V) | INN before EN (V) | Peak speaker current after EN (mA) | Wake-up (us) | Quiescent current (mA) | Final OUT (V) |
|---|---|---|---|---|---|---|
| wake typical | not printed | not printed | 1.97 | 108 | 0.824 | 1.4999 |
| wake slow | not printed | not printed | 0.967 | 133 | 0.588 | 1.5 |
| wake fast | not printed | not printed | 0.593 | 95.2 | 1.13 | 1.4998 |
| wake_asleep typical | 1.4999 | 1.535 | 1.93 | 108 | 0.824 | 1.4999 |
| wake_asleep slow | 1.4999 | 1.537 | 1.08 | 133 | 0.588 | 1.5 |
| wake_asleep fast | 1.4999 | 1.53 | 0.595 | 95 | 1.13 | 1.4998 |

| Figure | offdrain typical | offdrain slow | offdrain fast |
|---|---|---|---|
| Current from OUT into Rf in OFF with IN at 0 V (nA) | 5.60e-05 | 5.87e-05 | 0.0149 |
<!-- end wake_dac_asleep -->

- The feedback switches hold the capacitor while the DAC sleeps: it reads 1.4999 V
  before EN at every corner. INN, cut from both resistors, stays at 1.53 to 1.54 V.
- The wake-up is that of the ordinary bench, both on the extracted core. The peak
  speaker current is 1.93, 1.08 and 0.60 mA at typical, slow and fast against 1.97,
  0.97 and 0.59 mA, and the output settles 108, 133 and 95 us after EN against 108,
  133 and 95 us. Both benches miss the 1 mA target of the peak current at typical,
  and wake_asleep misses it by 0.08 mA at slow (Design failures, section Open).
- The run holds the DAC at 0 V for 40 us only. offdrain's figure is the current into
  Rf alone. OUT also leaks in OFF through the parked output stage and the clamp, and no
  bench here measures that current, so the capacitor's hold over a longer OFF is not
  given by these runs.

## Supply ramps

The from-rest benches start with the coupling capacitor preset to 1.5 V and the rail
at 0 V, and the rail rises in 5 us. rail repeats that start with the enables held at
OFF, for ramps of 5 us, 100 us and 1 ms, with the capacitor at 1.5 V and empty.
rail_cycle starts with VDD present and the capacitor at 1.5 V, as after a long OFF,
lets VDD fall to 0 V over the same ramps, holds it there for 100 us and brings it back.
In rail_cycle the DAC and VREF fall and rise with VDD, while in rail they are present
from the start as in the from-rest benches. The time to the dip is printed only with
the capacitor charged.

<!-- begin rail: written by benches/record_tables.py -->
Commands:

- `signoff sim signoff/mikora.toml rail --corner typical --at t_ramp=5e-6,1e-4,1e-3 --at v_couple=0,1.5 --samples 0`
- `signoff sim signoff/mikora.toml rail --corner fast --at vdd=3.0 --at t_ramp=5e-6,1e-4,1e-3 --at v_couple=0,1.5 --samples 0`
- `signoff sim signoff/mikora.toml rail_cycle --corner typical --at t_ramp=5e-6,1e-4,1e-3 --samples 0`
- `signoff sim signoff/mikora.toml rail_cycle --corner fast --at vdd=3.0 --at t_ramp=5e-6,1e-4,1e-3 --samples 0`

From 0 V:

| Run | OUT in the first us, lowest (V) | Time to that dip (ns) | Speaker, lowest and highest (V) | Peak speaker current (mA) | Time over 0.1 V on the speaker (us) | Current returned into the rail, peak (mA) | Output PMOS current from OUT into VDD, peak (mA) | PDRV, lowest (V) | Capacitor at the end (V) |
|---|---|---|---|---|---|---|---|---|---|
| rail typical, ramp 5 us, capacitor 0 V | 1.62e-07 | not printed | -4.91e-07 to 0.00209 | 0.0652 | 0 | 0.0884 | 3.81e-07 | 3.99e-05 | 2.869e-07 |
| rail typical, ramp 5 us, capacitor 1.5 V | 0.666 | 9.72 | -0.834 to 1.82e-04 | 26.1 | 1.2 | 53.9 | 42.8 | -0.674 | 1.5 |
| rail typical, ramp 100 us, capacitor 0 V | 1.50e-07 | not printed | -5.95e-06 to 0.00215 | 0.0673 | 0 | 0.0886 | 1.99e-07 | 3.51e-05 | 5.684e-06 |
| rail typical, ramp 100 us, capacitor 1.5 V | 0.662 | 9.9 | -0.838 to 0.00194 | 26.2 | 23.7 | 53.9 | 42.8 | -0.678 | 1.498 |
| rail typical, ramp 1 ms, capacitor 0 V | 1.50e-07 | not printed | -5.42e-06 to 0.00221 | 0.0689 | 0 | 0.0886 | 1.33e-07 | 3.49e-05 | 5.769e-05 |
| rail typical, ramp 1 ms, capacitor 1.5 V | 0.662 | 9.91 | -0.838 to 0.00124 | 26.2 | 232 | 53.9 | 42.8 | -0.678 | 1.486 |
| rail fast, 3 V, ramp 5 us, capacitor 0 V | 2.17e-07 | not printed | -3.41e-07 to 0.0024 | 0.0751 | 0 | 0.113 | 2.96e-05 | 6.47e-05 | 3.954e-07 |
| rail fast, 3 V, ramp 5 us, capacitor 1.5 V | 0.65 | 9.59 | -0.85 to 1.84e-04 | 26.6 | 1.43 | 54.2 | 41.7 | -0.669 | 1.5 |
| rail fast, 3 V, ramp 100 us, capacitor 0 V | 2.07e-07 | not printed | -7.78e-06 to 0.00245 | 0.0767 | 0 | 0.113 | 1.48e-05 | 5.97e-05 | 7.747e-06 |
| rail fast, 3 V, ramp 100 us, capacitor 1.5 V | 0.647 | 9.71 | -0.853 to 0.0019 | 26.7 | 28.4 | 54.2 | 41.7 | -0.672 | 1.498 |
| rail fast, 3 V, ramp 1 ms, capacitor 0 V | 2.07e-07 | not printed | -4.30e-06 to 0.00244 | 0.0764 | 0 | 0.113 | 9.18e-06 | 5.22e-05 | 7.750e-05 |
| rail fast, 3 V, ramp 1 ms, capacitor 1.5 V | 0.647 | 9.72 | -0.853 to 8.27e-04 | 26.7 | 278 | 54.2 | 41.7 | -0.672 | 1.485 |


Falling and returning:

| Run | Speaker from 10 us to the fall (V) | Capacitor before the fall (V) | OUT while VDD is low, lowest (V) | Speaker while VDD falls and is off, lowest (V) | Peak speaker current, fall and off (mA) | Peak speaker current, rise (mA) | Time over 0.1 V on the speaker (us) | Capacitor when VDD returns (V) | Capacitor at the end (V) |
|---|---|---|---|---|---|---|---|---|---|
| rail_cycle typical, ramp 5 us | -3.57e-07 to -3.15e-07 | 1.5 | 0.964 | -0.529 | 16.5 | 16.5 | 102 | 1.493 | 1.492 |
| rail_cycle typical, ramp 100 us | -3.57e-07 to -3.15e-07 | 1.5 | 0.958 | -0.533 | 16.7 | 16.7 | 147 | 1.491 | 1.49 |
| rail_cycle typical, ramp 1 ms | -3.57e-07 to -3.15e-07 | 1.5 | 0.948 | -0.534 | 16.7 | 16.7 | 565 | 1.481 | 1.47 |
| rail_cycle fast, 3 V, ramp 5 us | -2.87e-07 to -2.35e-07 | 1.5 | 0.898 | -0.594 | 18.6 | 18.6 | 103 | 1.492 | 1.492 |
| rail_cycle fast, 3 V, ramp 100 us | -2.87e-07 to -2.35e-07 | 1.5 | 0.896 | -0.594 | 18.6 | 18.6 | 156 | 1.49 | 1.489 |
| rail_cycle fast, 3 V, ramp 1 ms | -2.87e-07 to -2.35e-07 | 1.5 | 0.89 | -0.587 | 18.4 | 18.3 | 655 | 1.478 | 1.464 |
<!-- end rail -->

- With the capacitor empty, as at a first power-up after a long time without supply,
  the speaker sees at most 2.5 mV at every ramp. The 0.09 to 0.11 mA returned into
  the rail comes from the DAC and VREF sources, present from the start, through the
  unpowered macro.
- With the capacitor at 1.5 V the output PMOS conducts backwards from OUT into the
  rail, up to 43 mA, with its gate coupled to -0.67 to -0.68 V. OUT falls to 0.65 to
  0.67 V within 10 ns at every ramp, and the speaker takes 26 to 27 mA. A slower ramp
  only makes it last longer (1.2 to 1.4 us over 0.1 V with 5 us, 232 to 278 us with
  1 ms).
- A falling rail under a charged capacitor does the same at power removal. OUT
  follows VDD down to 0.89 to 0.96 V and the speaker carries 16.5 to 18.6 mA for as
  long as the rail stays low.

The design failure notes draw the conclusion (Design failures, section Charged
coupling capacitor on a low rail).

## Power-down over 240 us

pd_long is the pd bench run to 400 us. EN falls at 160 us, and the supply current is
averaged over whole periods of the 1 MHz ripple in windows counted from that edge.
The pd bench itself reads the window from 90 to 140 us.

<!-- begin pd_long: written by benches/record_tables.py -->
Commands:

- `signoff sim signoff/mikora.toml pd_long --corner typical --samples 0`
- `signoff sim signoff/mikora.toml pd_long --corner slow --samples 0`
- `signoff sim signoff/mikora.toml pd_long --corner fast --samples 0`

| Figure | pd_long typical | pd_long slow | pd_long fast |
|---|---|---|---|
| RUN current before EN falls (mA) | 0.818 | 0.564 | 1.13 |
| 10 to 20 us after EN falls (nA) | 3474 | 38799 | 29.8 |
| 20 to 30 us after EN falls (nA) | 1877 | 32796 | 18.1 |
| 40 to 50 us after EN falls (nA) | 770 | 26544 | 14.1 |
| 90 to 140 us after EN falls (nA) | 113 | 18019 | 12.6 |
| 140 to 190 us after EN falls (nA) | 45.7 | 15150 | 12.5 |
| 210 to 240 us after EN falls (nA) | 21 | 12921 | 12.5 |
| Floating class-AB NMOS, 210 to 240 us (nA) | 20.1 | 12240 | 3 |
| Its gate RN, 210 to 240 us (V) | 0.473 | 0.912 | 0.264 |
<!-- end pd_long -->

- At typical the supply current falls from 3.5 uA 10 us after the edge to 113 nA in the
  pd bench's window and 21 nA from 210 to 240 us.
- At fast it is 14 nA from 40 to 50 us and 12.5 nA from 90 us on, against the 2 uA of
  the power-down row.
- At slow it is still 12.9 uA from 210 to 240 us. 12.2 uA of it flows through the
  floating class-AB NMOS, whose gate RN is left at 0.91 V by the RUN state, the path
  that the supply-order runs show after power-up. No row bounds the OFF current at
  slow, but a datasheet that quotes it must give the cold figure.

## Where the records are

| Open item | Record | Logs |
|---|---|---|
| crossings | section Crossings of this note | build/records/crossings |
| supply_order | section Supply order of this note | build/records/supply_order |
| wake_dac_asleep | section Wake-up after the DAC slept of this note | build/records/wake_dac_asleep |
