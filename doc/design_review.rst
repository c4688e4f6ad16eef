Design review
=============

The plan was read by reviewers who had no part in it, with the requirements and the
plan alone. The table keeps each fault they showed, how it was settled, and the run
that now covers it. Rows 13 and 14 come from a second reading of the plan, and rows
15 to 22 from a review of the first landing, whose figures came from schematic runs of
its benches on a clean clone. Figures in the rows below name their source and run; the
sign-off run is `signoff run signoff/mikora.toml` on the commit that made the driver's
sink bias live in BIAS, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - One Miller loop around driver and output pair into 200 pF alone: the PDRV and
       OUT poles form a pair near 13 to 22 MHz with a damping factor under 0.1.
     - high
     - Nested Miller compensation: inner capacitors from OUT into the driver's cascode
       sources, outer capacitor from OUT to X.
     - loop bench, pm_cap and the inner-loop figures at every corner
   * - 2
     - Breaking the loop at Rf leaves the inner loop closed, so a first crossing with
       80 degrees can hide a return above 0 dB at 13 to 22 MHz.
     - medium
     - The loop bench takes the worst margin over every unity crossing, reports the
       gain margin, measures the inner loop with the outer loops held at AC ground,
       and prints the ringing of a 10 mV step into both loads.
     - loop bench; it caught a return above 0 dB near 9 MHz at fast, since mended
   * - 3
     - With the driver's input device referenced to VDD, X must follow VDD through
       the outer capacitor: about -34 dB at 20 kHz.
     - high
     - The device at X is an NMOS on VSS; VDD reaches PDRV only through
       VDD-referenced devices.
     - psrr bench, psrr_217 and psrr_20k_mismatch; pdrv_follows_vdd and its
       planted fault
   * - 4
     - Output devices sized at slow alone give 19 to 22 mA at fast on 3.0 V, and PDRV
       would have to reach 0.4 V at slow.
     - high
     - 800 um PMOS and 280 um NMOS at L = 0.5 um. In single-device runs at 3.0 V with
       0.6 V across them, the PMOS gives 26 mA (ss -40 C) and 30 mA (ff 85 C) with
       PDRV at 1.2 V, and 22 mA at ss 85 C, where PDRV must reach about 1.05 V; the
       NMOS gives 26 to 37 mA with NDRV at VDD - 1.2 V.
     - thd bench at every corner on 3.0 V (fast is ff, 85 C); make thd-hot at ss, 85 C,
       3.0 V
   * - 5
     - A wake bench that takes its own last sample as final cannot see the 220 uF
       recharging.
     - high
     - Final OUT and supply current come from an operating point of RUN with the
       coupling capacitor open, in a deck of its own.
     - wake bench (wake_run.sp and wake.sp)
   * - 6
     - A beta multiplier's zero state, left by a start-up that acts only on an edge,
       can pass the operating-point benches.
     - high
     - The start-up acts at DC whenever the bias is enabled, and every
       operating-point bench prints ibias_ua and no other figure outside 5 to 15 uA.
     - startup, psrr, loop, noise, thd, func, wake
   * - 7
     - Releasing the parked output gates slews PDRV fast enough to put a 25 mA pulse
       into the speaker; the clamp cannot hold it.
     - medium
     - The class-AB replica current ramps through a 2.5 Mohm MOS resistor and
       2.4 pF in SETTLE, with the loop closed. The peak speaker current is reported.
     - wake bench (ipeak_ma). X is now also held at its operating point until
       SETTLE; the peak is still above the 1 mA target at typical and slow.
   * - 8
     - Each supply ignored the other: with VDDD absent the shifters settle by
       mismatch.
     - medium
     - Long-channel leakers pull every shifter to its OFF level when both
       pull-downs are off; EN must stay low until both supplies are valid.
     - shift bench and the shifter_dark row; make supply-order runs both supply orders
       (Runs outside CI, Supply order), where the shifters sit nearer ON for 0.9 to 1.2 us
       of the ramp (listed)
   * - 9
     - The 1 nH feed rings against the on-chip capacitance for hundreds of points
       per 1 MHz edge.
     - high
     - 3 ohm across the 1 nH. The points per edge and CPU times are measured and
       recorded in the README.
     - func and thd benches
   * - 10
     - The THD bench left out the 1 MHz ripple.
     - medium
     - Both ripples on a two-period window, coherent with the 1 MHz edges; the tone
       steps to its peak after the operating point.
     - thd bench
   * - 11
     - The mismatch PSRR row seemed to bind every corner.
     - medium
     - None needed: a sampled row with no corners runs at typical. The locked row
       names the corner.
     - psrr_20k_mismatch
   * - 12
     - The bias spread was budgeted at 30% where 1/(mu R^2) gives -37% to +46%.
     - low
     - Budget restated; the bias measured -25% to +34% over the corners.
     - startup bench prints ibias_ua at every corner
   * - 13
     - An NMOS at X driving the cascodes directly makes X to OUT non-inverting, so
       the outer Miller capacitor feeds back positively.
     - high
     - A VDD-referenced PMOS mirror between the NMOS at X and the PDRV cascode makes
       X to OUT inverting; X is taken from the INP side of the folded cascode. The
       mirror is on VDD, so it adds no path from VDD into PDRV.
     - loop bench: one unity crossing, 67 to 77 degrees at every corner
   * - 14
     - In OFF, Rf and Rin join OUT to IN through 20 kohm, so a DAC that sleeps at 0 V
       drains the coupling capacitor (4.4 s) and the next wake-up recharges it through
       32 ohm for tens of ms.
     - medium
     - Transmission gates, opened by AMP_EN, cut both resistors from INN outside
       SETTLE and RUN. The two gates match, so the gain stays Rf/Rin.
     - offdrain bench and the off_drain row (IN at 0 V in OFF); func for the gain in
       RUN; make wake-asleep wakes the macro after the DAC slept at 0 V (Runs outside
       CI, Wake-up after the DAC slept).
   * - 15
     - The VDD-referenced PDRV did not show at the load: with the slip (VBP, and so
       PDRV, referenced to VSS) PSRR moved by under 0.1 dB from 217 Hz to 100 kHz, and
       at 1 MHz the slip was better (26.5 against 25.6 dB at typical).
     - high
     - The supply-path bench (one block's supply rippled at a time) put the 1 MHz
       ripple in the driver stack's path, through the inner Miller capacitors. The inner
       capacitor now returns to the NDRV cascode's source (CSN), the driver's NMOS at X
       is cascoded, the sink's gate is filtered, and the bias core is cascoded. Before,
       PSRR at 1 MHz read 25.6 dB against the slip's 26.5 dB at typical (schematic). On
       the extracted core (sign-off run and its faults check) it reads 49.2, 51.2 and
       45.8 dB at typical, slow and fast against the slip's 37.4, 54.6 and 31.8 dB, so
       the design leads by 11.8 and 14.0 dB at typical and fast. From 217 Hz to 100 kHz
       the slip leads by at most 0.005 dB at typical and 0.065 dB at fast, and by up to
       0.28 dB at slow, where 0.90 fF of the slip's own drawing acts (listed). At slow
       the slip's floating PMOS stops conducting, so its PDRV follows VDD through the
       output PMOS's own gate capacitance and no 6 dB separation exists there; three
       attempts are in the failure notes. The input stage's path fell from -68.2 to
       -83.9 dB at 20 kHz with the guarded drawing (paths bench, typical).
     - paths bench (make paths); psrr bench to 10 MHz; project row psrr_1meg (41 dB)
       with the fault pdrv_from_vss_1meg; the separation at slow is listed in
       signoff/pending
   * - 16
     - The output pair and the driver's cascodes leave saturation at the 25 mA peaks at
       85 C on 3.0 V.
     - medium
     - Not widened. The DC peak bench gives Vds minus Vdsat at the peaks on 3.0 V:
       output PMOS 0.010, 0.057 and -0.030 V at the source peak, PDRV cascode 0.078,
       0.313 and -0.148 V at the sink peak, NDRV cascode 0.176, 0.352 and -0.014 V at
       the source peak (typical, slow and fast, schematic). The driving device and the
       idle side's cascode reach triode by up to 30 and 150 mV at fast, while the other
       side carries the signal. THD at 10 mW on
       3.0 V: -79.1, -76.9 and -82.6 dB at typical, slow and fast (row thd_10mw,
       extracted core, sign-off run; fast is ff, 85 C), and -75.2 dB at ss, 85 C
       (extracted core, make thd-hot), 15 dB inside the -60 dB row. Comments and notes
       now state the measured margins, and the peaks are listed.
     - dcpeak bench (make dcpeak); thd at fast on 3.0 V (row thd_10mw) and at ss, 85 C,
       3.0 V (make thd-hot)
   * - 17
     - The idle output device keeps 4 to 16% of Iq at the peaks, against a quarter.
     - medium
     - Not re-ratioed. THD at 1 mW and at 0.1 mW on transistors is at least 10 dB below
       the 0.1% mark at every corner: THD at 1 mW reads -87.9, -85.9 and
       -89.7 dB, and at 0.1 mW -94.7, -86.3 and -87.0 dB, at typical, slow and fast
       (THD+N -85.6 to -76.5 dB), 15.9 dB or more below the -70 dB mark (extracted
       core, make thd-levels, Output peaks and low levels). The shortfall against the
       quarter is listed.
     - make thd-levels; dcpeak bench prints the currents at the peaks
   * - 18
     - The input tail sits 33 mV from triode at ss, 85 C, 3.0 V, against 200 mV.
     - medium
     - The tail and its reference family are four times wider at the same length:
       147 mV or more between Vds and Vdsat at the crossings (dcpeak on the schematic,
       make crossings). The psrr mismatch samples at ss,
       85 C, 3.0 V: the worst of 30 samples reads 70.4 dB at 217 Hz and 70.5 dB
       at 20 kHz on the extracted core (Runs outside CI, Crossings).
     - make crossings; dcpeak bench
   * - 19
     - Mismatch costs 8 to 19 dB of PSRR at 217 Hz, and the spread of Iq is not known.
     - medium
     - Project rows on the worst of 30 samples at typical: psrr_217_mismatch (at least
       70 dB) and iq_mismatch (at most 1.2 mA); class_ab_spread reports the spread of
       the output pair's idle current. Worst samples on the extracted core (sign-off
       run): 74.9 dB and 0.963 mA, and the output stage's idle current spreads by 10.7%
       (sigma over mean). The extraction before, with one device more, read 74.4 dB,
       0.889 mA and 8.5%; its nominal figures agree with this one's to 0.02 dB, so the
       difference comes from the mismatch samples, not from the nominal circuit. The
       schematic's worst PSRR sample was 76.8 dB, 6.8 dB above the row before the
       layout took its share.
     - psrr bench with samples
   * - 20
     - The loop bench finds no operating point at ff, -40 C, 3.6 V.
     - medium
     - Three causes (the bond inductance's branch in the DC matrix, a floating gate in
       the X precharge, and nodesets that covered eight nodes). The operating-point
       benches feed VDD through 0.2 ohm, the precharge copy keeps its current, and each
       bench settles its own circuit from rest for 50 us and starts Newton from every
       node's voltage. The void guard is unchanged. At ff, -40 C, 3.6 V the loop bench gives 66.9 and 72.9 degrees into the two
       loads (extracted core, make crossings).
     - loop bench at the crossing (make crossings)
   * - 21
     - The stated simulation cost does not hold on another machine.
     - low
     - The README gives each bench's accepted time points beside its seconds and names
       the machine. .ci/run on a clean clone, with the extracted core, took 16.1
       minutes wall and 98 CPU-minutes on 8 cores.
     - README cost table
   * - 22
     - Two documents stated what no run shows.
     - low
     - The rail-ramp note now describes the 5 us ramp from 0 V, with runs of slower
       rails; the longer power-down figures come from make pd-long.
     - failure notes; make rail-ramps; make pd-long
   * - 23
     - Three figures were stated more widely than their runs measured.
     - low
     - The supply-order figure names the DAC and VREF rising with VDD; off_drain is
       the current into Rf alone; power_down is VDD's current alone.
     - README results; datasheet
