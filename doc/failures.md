# Design failures

Each note gives what failed, why, and what was done. Figures are from schematic runs
of the benches named, unless a note says otherwise.

## Outer Miller capacitor around a non-inverting path
A driver with its NMOS at X driving the PDRV and NDRV cascodes directly makes X to OUT
non-inverting, so the outer capacitor from OUT to X would have fed back positively.
A VDD-referenced PMOS mirror (xmd into xmo1 to xmo4) now stands between the NMOS at X
and the PDRV cascode, and X is taken from the INP side of the folded cascode. The
outer loop then showed one unity crossing with 67 to 77 degrees of margin in the loop
bench.

## Driver cascodes in triode
The first driver stack used strong-inversion mirrors and cascodes. PDRV idles only
about 0.7 V below VDD and NDRV about 0.7 V above VSS, so the PMOS cascode had 0.17 V
and the NMOS cascode 0.19 V across them, and the P/N node lost its gain. The mirror,
cascodes and sink now run in weak inversion with their gates biased at Vth + 0.3 V.
At idle on 3.0 V the dcpeak bench gives Vds minus Vdsat of 0.25, 0.44 and 0.06 V for
the PMOS cascode and 0.29, 0.45 and 0.12 V for the NMOS cascode at typical, slow and
fast. At the 25 mA peaks the cascode of the side that is turning off reaches triode
(by 0.15 V for the PMOS cascode at fast), which THD at 10 mW does not show (Output
peaks and low levels).

## Supply rejection flat at 67 dB
PSRR at the load sat at 67 dB from 217 Hz to 20 kHz with the first input stage. The
mirror diode node A of the folded cascode follows VDD, and the NMOS cascode and sink
under it (L of 1 and 2 um) let 13.5 nA/V into A, which the mirror copies to X. Sinks of
L = 6 um and cascodes of L = 2 um raised PSRR to 77 dB at 217 Hz (core with ideal bias
currents, typical).

## Input pair at half its current
The tail was written as w=9u ng=2 for twice the reference, but w is the total width
of all fingers in the kit's model, so the pair ran at 5 uA a side and the crossover
fell to 214 kHz. The tail is now w=27u ng=3 (30 uA).

## Loop gain at 1 kHz under 55 dB
With 10 pF of outer Miller capacitance the loop crossed at 400 kHz, 52 dB at 1 kHz.
7 pF moves the crossing to 590 kHz and gives 55.4 dB at 1 kHz (core with ideal bias,
typical).

## Resonance near 9 MHz at fast into 200 pF
At fast the Rf loop gain came back above 0 dB between 8.4 and 8.9 MHz, three unity
crossings, and a phase margin of -126 degrees at the last one. The driver mirror
(L = 2 um in weak inversion, 1.6 pF on its gate node) put a pole near 8.7 MHz inside
the outer Miller loop. Halving L to 1 um removed it: one crossing, 78 degrees.

## No operating point at ss below 3.6 V
Newton, gmin stepping and source stepping all failed for the whole macro at ss and
3.0 V (also at tt and -40 C), while a DC sweep of VDD down from 3.6 V followed the
solution smoothly. ngspice's transient fallback then ran with the 220 uF in circuit
and left 45 mA flowing in the speaker, so psrr, loop and the RUN point of wake were
computed at a false operating point for a while. Three changes were needed:
- The bias block's outputs lost their cascodes, which Newton could not settle. The
  outputs now run some 5% above the reference current.
- The benches that start from an operating point set nodes of the loop (X, PDRV,
  NDRV, the cascode sources, INN, OUT and the speaker) near their idle values, which
  let gmin stepping converge at every corner.
Setting optran at all turned off ngspice's dynamic gmin stepping, so its fallback ran
where Newton alone would have converged; the benches leave it unset. Before the
nodesets, a slip of the driver moved one run onto the fallback at slow, which read
psrr_217 at 11 dB, and the faults check took that for a catch. Every such bench now
also voids a run whose speaker is not idle (over 1 mV) at the operating point, the
mark of a point from the transient fallback.

## Tone at its peak in the operating point
ngspice takes a transient's operating point at the sources' t = 0 values. With the
DAC already at the tone's peak, OUT sat at 0.7 V in that point and the coupling
capacitor was charged to 0.7 V instead of 1.5 V, and thd read -25 dB. The DAC now
idles at 1.5 V while the macro powers up and steps to the peak at 150 us.

## Coupling capacitor preset lost from rest
An operating point of OFF leaves OUT, VCMB and INN floating, Newton fails, and the
transient fallback does not keep the preset, so OUT woke from 0 V and pushed 47 mA
into the speaker. The benches that start from rest (func, wake, pd, offdrain, and thd,
which powers up in RUN) now start with uic and only the coupling capacitor preset.
Their rail rises from 0 V in 5 us. With the capacitor charged and the rail at 0 V, the
output PMOS conducts backwards from OUT into VDD, its gate left at the dead rail and
coupled below it. OUT falls to 0.65 V within 10 ns at ff, 85 C, 3.0 V and the speaker
sees -0.85 V, which is back under 0.1 V after 1.4 us, long before EN rises at 10 us.
The rail bench repeats that start with the enables at OFF (Runs outside CI, section
Supply ramps).

## Charged coupling capacitor on a low rail
The pull of OUT towards the rail in the from-rest benches raised the question whether
a real supply does the same. The rail and rail_cycle benches (Runs outside CI, section
Supply ramps) show that it depends on the charge of the capacitor, not on the ramp:
- A first power-up after a long time without supply finds the capacitor empty, and the
  speaker sees at most 2.5 mV for ramps of 5 us, 100 us and 1 ms.
- With the capacitor at 1.5 V the backwards PMOS pulls OUT to 0.65 to 0.67 V within
  10 ns at every ramp, and the speaker takes 26 to 27 mA. A slower ramp only makes it
  last longer: over 0.1 V for 1.2 to 1.4 us with 5 us, 24 to 28 us with 100 us and 232
  to 278 us with 1 ms.
- The capacitor keeps its charge through a long OFF with VDD present, and then meets a
  low rail whenever the supply is removed. As VDD falls, OUT follows it down to 0.89 to
  0.96 V and the speaker carries 16.5 to 18.6 mA for as long as the rail stays low,
  because 32 ohm and 220 uF discharge the capacitor with a time constant of 7 ms.

So a real supply does this at power removal and when it returns after a dropout
shorter than a few time constants, which is the state the from-rest benches start in.
It does not at a first power-up. The macro cannot hold OUT while it has no supply, so
this is left to the system (a supply that stays up until the capacitor is discharged,
or the pop-suppressed ramp of later work).

## d_cosim runs once in a process
The wake bench needs an operating point of RUN and a transient with the sequencer.
The second analysis in one ngspice process stops with "This VVP simulation has
already run and can not be reused". benches/run_decks.py runs the two decks in two
processes of one command bench.

## Inner loop read through the outer loops
Tian's probe at the inner Miller return, with Rf and the outer Miller capacitor
connected, gave -50 degrees into 200 pF for an amplifier whose step response and
closed-loop response show no peaking: the circuit left when the inner loop is cut
is itself unstable, so its Bode margins mean nothing. The loop bench now holds RF_TOP
and the outer Miller return at AC ground by superposition of a third unit run, and
reads 92 to 96 degrees into 200 pF.

## Output noise three times the stretch row
The first input stage gave 59 uVrms at the load over 20 Hz to 20 kHz. The flicker
noise of the folding sinks (7.5/6 um) and of the PMOS mirror (9/2 um) made 41 uV
each, because the degenerated pair has only 80 uS to refer them against. Sixteen
times their area at the same W/L brought the noise bench to 20.2 uVrms at typical,
and psrr_217 rose to 85 dB.

## Level shifter and co-simulation
- Digital nodes named en, rst_n and clk joined the analog pins EN, RST_N and CLK,
  because SPICE names ignore case. They now carry a _bit suffix.
- A d_cosim output event a rounding error after a 5 ns CLK edge stopped the run with a
  time step of 1e-20 s. The input bridge delay is 0.2 ns and the d_cosim delay 0.7 ns.

## Click at wake-up
The speaker took 3.0 mA at typical and 17 mA at slow while the stages started in
SETTLE. X came up from 0 V, so the driver's mirror gave no current while its sink
pulled 40 uA, and the floating NMOS (its gate RN left floating in OFF) passed that
pull to PDRV and turned the output PMOS on. X is now held, while the bias runs and the
stages are off, at the gate voltage of a copy of its input device at the idle 10 uA.
The wake bench now reads 1.7 mA at typical and at slow and 0.6 mA at fast.
Parking RN and VBP in OFF as well moved the pulse to the moment the ramped replica
current turns the floating pair on and made it worse, so that was not kept.

## Supply ripple at 1 MHz through the inner Miller capacitor
With the first nested Miller network, PSRR at the load was 25.6 dB at 1 MHz at typical,
and the planted slip (VBP, and so PDRV, referenced to VSS) read 26.5 dB, so the
VDD-referenced PDRV did not show at the load. The supply-path bench put 1 MHz on the
driver's supply alone at -27 dB. Half of the inner Miller capacitance went from OUT
into the source of the PMOS cascode, a node that follows VDD, so it carried
jwC times the ripple into the stack, where the inner loop turns current into output
voltage. Both Miller capacitors now return to nodes referenced to VSS (X and the NMOS
cascode's source, 2 pF), which took 1 MHz to 38.9 dB at typical with no change in the
phase margins. The driver's mirror then copied its input node's small error with the
supply four times into the stack, and the cascode under xmx (gate near 1.3 V from its
own diode) removed it. The beta multiplier's current moved 10% per volt of its supply,
through the drain of its wide NMOS, which followed VDD; a cascode there took the bias
path at 20 kHz from -70 dB to -86 dB. The figures after these changes are in the
README and in the design review table.

## Operating point lost after every small change
Newton, gmin stepping and source stepping failed again after the driver's sink got
its filter, at slow, at typical and -40 C, and for the loop bench at ff, -40 C and
3.6 V. Three causes were found:
- the bond inductance of the supply feed, a zero-volt branch beside 3 ohm in the DC
  matrix: a 1 mohm resistor in its place let the same deck converge;
- XR, the gate of the X precharge copy, floated in RUN behind two open switches;
- the nodesets covered eight nodes, and pivoting settings (pivrel, KLU) or dropping
  the nodesets each fixed one failing case and broke another.
The operating-point benches now feed VDD through 0.2 ohm alone, the precharge copy
keeps its 10 uA in RUN, and every operating-point bench first runs its own circuit
from rest for 50 us with the coupling capacitor preset. benches/run_decks.py writes
every node's settled voltage as a nodeset and Newton starts there. The guard that voids
a run from ngspice's transient fallback is unchanged.

## Input tail near triode at 3.0 V and 85 C
xmtail (27/2 um, 30 uA) had 39 mV between Vds and Vdsat at ss, 85 C, 3.0 V and 62 mV
at ff, 85 C, 3.0 V. The tail and its reference family are four times wider at the
same length, which gives 152 mV and 191 mV there. A tail of 216/4 um gave the same
headroom but cost 3 to 4 dB of PSRR at 1 MHz through its drain capacitance.

## The technique at 1 MHz against the slip at slow
The design must reach at least 6 dB more PSRR at 1 MHz than the same design with the
slip at every corner. It does at typical and fast, and does not at slow. The slip
sizes its VSS diode stack for the design's idle current at typical. At slow, 3.0 V
and -40 C that stack leaves the floating PMOS without gate drive, so the slip's PDRV
is held by nothing but the output PMOS's own gate capacitance, which makes it follow
VDD at 1 MHz as well as the design's does. Three attempts, PSRR at 1 MHz at slow on
the schematic (design, slip):
1. Inner Miller capacitor on the NMOS cascode alone and the driver's sink filtered:
   42.5 and 43.5 dB.
2. Attempt 1 with the cascode under xmx: 51.2 and 50.9 dB.
3. Attempt 2 with the bias core's cascode and the wider input tail: 57.9 and 56.4 dB.
Each attempt raised both figures together, as the analysis predicts. The row psrr_1meg
(41 dB) separates the two at typical and fast, and the separation at slow stays
listed in signoff/pending.

## Supply rejection lost to strays in the first drawing
On the first extraction of the core the design read 72.3 dB at 20 kHz and 61.4 dB at
100 kHz at typical, against 72.8 and 63.4 dB for the planted slip, and 2 to 5 dB less
at 100 kHz than on the schematic. Removing couplings from the extracted netlist one
at a time showed the cause: 29.5 fF from the input mirror's gate (A) to the folding
node F1, and 17 fF from the driver's filtered sink gate (VBNF) to the PMOS cascode's
gate. The drawing now runs X, VBNF, CSN and NDRV between VSS tracks, PDRV and RG
between VDD_OUT tracks, A between VDD_IN tracks and the driver's D and CSP between
VDD_DRV tracks, each spine column between columns of its own supply, and screens
xcf's top plate with TopMetal1 on VSS. The design then reads 77.9 and 65.0 dB at
typical and leads the slip from 2.5 kHz to 100 kHz there. The first drawing's better
psrr_1meg (61.2 dB at typical) came from the A to F1 coupling cancelling the driver's
path, and the guarded drawing reads 49.2, 51.2 and 45.8 dB, close to the schematic's.
At slow the slip still reads up to 0.28 dB more from 217 Hz to 100 kHz, through
0.90 fF from VDD_OUT onto F1 in the slip's own, taller drawing; that stays listed.

## Time step too small while the rail ramped in thd
On the guarded drawing the thd bench at fast stopped at 3.07 us, during the 5 us rail
ramp from rest, with a time step of 1e-19 s at the supply feed. The bench powered up
with every stage enabled, so the bias, the output pair and the level shifters all
started on a rail still rising. rshunt, a smaller maximum step, trapezoidal
integration, trtol, abstol or a 10 us ramp each got the same deck past that point,
which marks the failure as numerical, not as a fault of the circuit. The bench now
steps its enables through the sequencer's states after the rail is up (BIAS at 8 us,
SETTLE at 40 us, RUN at 104 us, the tone at 150 us), as func and wake do with the RTL,
and runs at all three corners.

## Click at wake-up on the extracted core at slow
The final sign-off run on the guarded drawing read 12.7 mA of peak speaker current at
slow in the wake bench (1.91 mA at typical, 0.59 mA at fast), against 1.74 mA on the
schematic at slow. Node voltages saved from the same deck at slow showed NDRV rising
to 1.2 V at the start of SETTLE, with the clamp still holding OUT, so the output NMOS
pulled OUT to 1.24 V for 3 us. The sink xmsn had no gate voltage: its switch held VBN
at VSS until EN, and the sink filter added for supply rejection (0.3u/20u into 5 pF)
then took about 5 us to charge VBNF. Until then nothing held NDRV down, and the
floating pair passed the driver's current into it. The schematic sat on the edge of
the same fault, with NDRV at 0.31 V. Parking RN at VSS in OFF (tried on the extracted
netlist) changed nothing of this and read 15.2 mA at slow and 3.0 mA at typical. The
switch on VBN is gone: VBN follows IB, which is live in BIAS, so the filter is charged
before SETTLE. On the extracted netlist with the switch deleted, the wake deck read
0.97 mA at slow and 1.97 mA at typical. BIAS now costs the 10 uA of VBN's diode and
10 uA in xmpc against VBPC's switch; RUN and OFF are unchanged. Parking RN at VSS in
OFF on top of this (the same extracted netlist with a switch added) read 3.08 and
4.09 mA at typical and slow, so RN still floats in OFF (section Open).

## Model operating point at megavolts
The first model's operating point put OUT at 4.6 kV. With a DC gain of 5 x 10^7 and
nothing to bound it, the first stage wound up to megavolts while Newton searched, the
soft clip then took the difference of two numbers of that size, and ngspice accepted a
point that held no equation. The first stage now swings no further than the supply
either way (a clamp of 10^6 S beyond it), and the drive's inversion level saturates at
the level where the driving device carries 1.5 times the largest DC current of the fit.

## Model supply paths as raw derivatives
The supply paths were first written as k0 v + k1 dv/dt + k2 d2v/dt2 of the rail. In the
THD run the rail sits behind the feed's 0.2 ohm, so the output current's steps made
dv/dt large, the drive term took the output pair to its limit within a nanosecond, and
OUT left the rails. The ripple and its rate now pass one pole at 10 MHz, above the
band the paths are fitted in (100 Hz to 1 MHz). THD at 1 mW then read -98 dB.

## Model PSRR low above 10 kHz
With the input stage's path into X and the path after X alone, the model's PSRR at
typical read up to 5 dB below the psrr deck's from 20 kHz to 1 MHz (72.9 against
77.4 dB at 21.5 kHz). The paths of the level shifters and feedback switches, which the
model left out, are of opposite sign to the driver's there and cancel part of it. That
path acts at INN, so it now joins the input stage's path, and the model tracks the
transistors within 1.6 dB from 200 Hz to 1 MHz at typical (make sweeps). The
common-mode buffer's path stays out of the model (-96 dB at 20 kHz in the paths bench).

## Model THD under the transistors'
The fitted model first read THD at 1 kHz and 10 mW on 3.0 V about 20 dB below the thd
bench (-100.9 against -79.1 dB at typical), with ideal Rin and Rf in its closed loop.
The kit's rppd resistors in their place read -99.8 dB, and a thd run on transistors
with both supply ripples set to zero (a scratch copy of benches/rippled_supply.inc)
read -78.5 dB, so neither the resistors nor the ripple account for it. With the
feedback switches added as well, the model read -78.7 dB. The switches carry the
signal current (80 uA at 10 mW) through an on-resistance that depends on the current's
sign, and they sit outside the loop's correction, so they set THD at 10 mW. The
model's closed loop now holds the macro's own gain network (circuits/feedback.spice,
drawn out of mikora.spice for this), with the switches' supply on a quiet source
because the model's path at INN holds their supply path already.

## Open
- The peak speaker current during wake-up is still above the 1 mA target at typical
  (1.97 mA, wake bench on the extracted core), and at slow after the DAC slept
  (1.08 mA, make wake-asleep); it comes in SETTLE, while the class-AB current ramps.
- RN, the gate of the floating class-AB NMOS, floats in OFF, and the RUN state or a
  power-up leaves it high enough for that NMOS to conduct between the parked PDRV and
  NDRV. At slow the OFF current is still 12.9 uA 210 to 240 us after EN falls and
  7.0 uA 100 us after a power-up with EN low, 1.1 uA after 4 ms (Runs outside CI,
  sections Supply order and Power-down over 240 us). At fast it is 3 nA, so the
  power-down row does not see it. Parking RN and VBP in OFF made the wake-up click
  worse (section Click at wake-up), so a fix must leave the wake-up as it is. Parking
  RN alone at VSS in OFF cut the current at slow to 0.86 uA but raised the wake-up's
  peak speaker current to 2.35 mA at typical and 3.59 mA at slow (schematic, pd_long
  and wake benches), so it was not kept. The wake bench starts from rest, with RN
  floating while the rail ramps. A wake-up after an OFF long enough for RN to leak
  down to VSS starts as the parked one did, and may see the larger peak; it has not
  been run.
- With VDDD absent, the level shifters sit nearer their ON levels for 0.9 to 1.2 us of
  a 5 us VDD ramp, until VDD reaches 1.16 to 1.25 V and the leakers turn them OFF
  (Runs outside CI, section Supply order). Nothing reaches the speaker.
- The rppd resistors' noise was not yet checked against 4kTR in a .noise run.
