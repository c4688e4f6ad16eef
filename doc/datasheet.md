# Mikora headphone and line driver

Mikora is a class-AB headphone and line driver, a hard macro for an audio
microcontroller on IHP SG13G2. It delivers 10 mW into a 32 ohm headphone from the MCU's
shared 3.0 to 3.6 V I/O rail as an inverting unity-gain stage, and keeps 0.1% THD+N
with the rail shared with switching logic. The PMOS output gate drive (PDRV) comes
from a high-gain stack referenced to VDD, so a supply disturbance moves PDRV together
with the source of the output PMOS. A sequencer on the 1.2 V logic supply wakes the
amplifier in a fixed order from one enable and powers it down.

```
VDDD ── EN, RST_N, CLK (1 MHz) ──► sequencer ──► level_shift ──► BIAS_EN, AMP_EN, CLAMP (VDD domain)
VREF ──(10 kohm, off chip)──┬── 20 pF
                            ├──────────────────────────────► core (+)
                            └──► cmbuf ──► VCMB ──► clamp ──┐
IN ── Rin ── switch ──► INN ──► core (-)                     │
                         └── switch ── Rf ◄──── OUT ◄────────┴── 220 uF ── speaker with 200 pF
core = input_stage ─X─► driver_stack ─► PDRV, NDRV ─► output_stage ─► OUT
bias ─► 10 uA sinks for the input stage, driver, class-AB control and cmbuf
```

Rin and Rf are 10 kohm rppd resistors built from the same units, so the gain is -1
at every corner. VREF goes straight to the non-inverting input and, through the
common-mode buffer, to the output clamp.

## Ports

| Port | Type | Range | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply, shared with switching logic |
| VDDD | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| VSS | ground | 0 V | common ground |
| IN | analog input | 1.5 V ± 0.8 V | audio from the DAC, into Rin |
| VREF | analog input | 1.5 V | reference, fed through 10 kohm off chip |
| OUT | analog output | 1.5 V ± 0.8 V | to the 220 uF coupling capacitor |
| EN | logic input | VDDD | enable, asynchronous |
| RST_N | logic input | VDDD | reset, active low, asynchronous |
| CLK | logic input | VDDD | 1 MHz sequencer clock |
| READY | logic output | VDDD | high once the output is released |

## Operating conditions

| Condition | Range |
|---|---|
| VDD | 3.0 to 3.6 V |
| VDDD | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| CLK | 1 MHz |
| Load | 32 ohm headphone behind 220 uF, with up to 200 pF of cable; or 200 pF alone (line) |
| Source at IN | DAC with 50 ohm or less, 1.5 V ± 0.8 V |

The corners of every figure below are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V,
-40 C, high resistance and capacitance) and fast (ff, 3.6 V, 85 C, low resistance and
capacitance). THD rows are on 3.0 V at every corner.

## Sequence

| State | BIAS_EN | AMP_EN | CLAMP | READY | Leaves after |
|---|---|---|---|---|---|
| OFF | 0 | 0 | 1 | 0 | 2 clock edges with EN and RST_N high |
| BIAS | 1 | 0 | 1 | 0 | 32 cycles |
| SETTLE | 1 | 1 | 1 | 0 | 64 cycles |
| RUN | 1 | 1 | 0 | 1 | EN or RST_N low |

EN low or RST_N low returns the sequencer to OFF at once. In OFF the output gates are
parked, OUT is held only by the clamp at VCMB, and VCMB floats, so the coupling
capacitor keeps its charge. In SETTLE the stages start with the output clamped and the
class-AB current ramps up from zero over about 20 us. READY rises with the release of
the clamp, on the 98th rising clock edge after EN rises, and OUT and the supply
current are settled within the wake-up time of the table below (108 us at typical,
wake bench on the extracted core, sign-off). The curve below is the same bench at
typical, run by make datasheet.

![Wake-up at typical](datasheet_wake.png)

## Application notes

- Hold EN low until VDD and VDDD are both valid. Both supply orders were run from rest
  with EN low and with the DAC and VREF rising together with VDD (make supply-order,
  on the schematic). OUT and the speaker then stay within 0.7 mV of 0 V while VDD
  ramps. With IN and VREF already at 1.5 V as VDD rises, which no bench of ours runs,
  OUT and the speaker go beyond 0.7 mV. With VDDD absent the level shifters sit nearer
  ON for up to 1.2 us of a 5 us VDD ramp, until VDD passes 1.16 to 1.25 V. This does
  not reach the speaker (listed below as open).
- IN may sit at 0 V during OFF. The feedback switches cut Rin and Rf from INN while
  AMP_EN is low, so a DAC that sleeps at 0 V drains at most 0.015 nA from OUT and the
  coupling capacitor keeps its charge (offdrain bench, extracted core, sign-off).
- Mikora is stable into the 32 ohm headphone with 200 pF of cable and into 200 pF
  alone, with 66 degrees of margin or more at every corner (loop bench, extracted core,
  sign-off). At the 25 mA DC peaks on 3.0 V the outer loop keeps 70 degrees or more,
  but with the NMOS sinking 25 mA into 200 pF alone the inner Miller loop keeps only
  40 degrees at typical and 31 at slow (make dcpeak, on the schematic).
- VREF must be fed through 10 kohm. The 20 pF on chip and the 10 kohm filter the
  reference, which reaches the load with a gain of two.
- The VDD current in OFF is 0.013 uA at fast, 90 to 140 us after EN falls (pd bench,
  extracted core, sign-off). VDDD's current in OFF (the level shifters' inputs and the
  sequencer's logic) is not in that figure. At slow the VDD current is still 12.9 uA
  210 to 240 us after EN falls, through the floating class-AB NMOS, and 1.1 uA 4 ms
  after a power-up with EN low (make pd-long and make supply-order, on the schematic).

## Electrical characteristics

Min and max are over the three corners, typical is the typical corner. The source says
whether a figure comes from the transistors with Magic's extraction of the drawn core
(extracted core), from the transistors on the schematic alone, or from the Verilog-A
model. The run names the bench and the command that made it. "Sign-off" is the run of
`signoff run signoff/mikora.toml` that the README's Results come from, made by
`.ci/run` on a clean clone.

| Parameter | Conditions | Min | Typical | Max | Limit | Source | Run |
|---|---|---|---|---|---|---|---|
| Gain at the load | 1 kHz | -0.0008 dB | -0.0008 dB | -0.0008 dB | -0.2 to 0.2 dB | extracted core | func, sign-off |
| THD | 10 mW, 1 kHz, 3.0 V | -82.6 dB | -79.1 dB | -76.9 dB | at most -60 dB | extracted core | thd, sign-off |
| THD+N | 10 mW, 1 kHz, 3.0 V | -81.5 dB | -78.7 dB | -76.7 dB | | extracted core, with the .noise estimate | thd, and the model bench's .noise runs, sign-off |
| THD+N | 1 mW, 1 kHz, 3.0 V | -79.2 dB | -78.5 dB | -77.9 dB | | extracted core, with the .noise estimate | thd at 1 mW (make sweeps), and the model bench's .noise runs, sign-off |
| PSRR | 217 Hz | 82.0 dB | 85.4 dB | 91.5 dB | at least 70 dB | extracted core | psrr, sign-off |
| PSRR | 20 kHz | 75.3 dB | 77.9 dB | 79.5 dB | | extracted core | psrr, sign-off |
| PSRR | 20 kHz, worst of 30 mismatch samples at typical | | 73.5 dB | | at least 50 dB | extracted core | psrr, sign-off |
| PSRR | 1 MHz | 45.8 dB | 49.2 dB | 51.2 dB | at least 41 dB (project row) | extracted core | psrr, sign-off |
| Phase margin | 32 ohm with 200 pF | 66.5 deg | 68.5 deg | 69.8 deg | at least 50 deg | extracted core | loop, sign-off |
| Phase margin | 200 pF alone | 72.8 deg | 74.7 deg | 76.1 deg | at least 50 deg | extracted core | loop, sign-off |
| Wake-up time | EN edge to settled OUT and supply current | 95.2 us | 107.8 us | 133.2 us | at most 200 us | extracted core | wake, sign-off |
| Peak speaker current during wake-up | | 0.59 mA | 1.97 mA | 1.97 mA | 1 mA target, missed at typical | extracted core | wake, sign-off |
| Quiescent supply current | RUN, idle | | 0.824 mA | | at most 1.2 mA | extracted core | wake, sign-off |
| VDD current in OFF | 90 to 140 us after EN falls, fast, VDDD's current not included | | | 0.013 uA | at most 2 uA | extracted core | pd, sign-off |
| Output noise | 20 Hz to 20 kHz, at the load | 17.4 uVrms | 19.96 uVrms | 22.0 uVrms | at most 20 uVrms at typical (stretch) | extracted core, .noise | noise (typical) and model bench (all corners), sign-off |
| Output offset | mean and 3 sigma of 30 mismatch samples | -6.7 mV | | 6.4 mV | reported | extracted core | psrr, sign-off |
| Bias start-up | from BIAS_EN | 0.13 us | 0.17 us | 0.33 us | at most 20 us | schematic | startup, sign-off |
| Model PSRR error | 1 kHz, model against the psrr deck | 0.09 dB | 0.14 dB | 0.54 dB | at most 3 dB | model, fitted on the extracted core | model, sign-off |

THD+N combines the thd bench's THD, which holds the harmonics up to 20 kHz of a
transient without device noise, with the output noise in 20 Hz to 20 kHz of the .noise
analysis at the same corner, added in power. The noise part is an estimate from .noise,
not from a transient, and it is taken at the corner's own supply (3.3, 3.0 and 3.6 V)
while THD is on 3.0 V. At 10 mW the noise is 19.96 uVrms against 566 mVrms at the load
(-89.0 dB at typical); at 1 mW it is -79.0 dB against 179 mVrms and sets THD+N there.
THD at 10 mW comes from the feedback switches, whose on-resistance carries the signal
current outside the loop's correction (design failure notes, Model THD under the
transistors').

## Curves

THD against output power at 1 kHz on 3.0 V, from the model fitted at each corner and
run in the macro's gain network, with the thd bench's own points on the extracted core
(make sweeps, doc/sweeps). At 10 and 20 mW the model lies within 0.8 dB of the
transistors and at 1 mW within 1.5 dB. At 0.1 mW the two are 2.0 to 5.1 dB apart, where
the harmonics at the load are a few microvolts. The table above takes THD from the
transistors only.

![THD against output power](datasheet_thd_power.png)

PSRR from 20 Hz to 1 MHz on the extracted core and from the model (make sweeps), with
the design against the planted slip (PDRV's reference taken from VSS) at 1 MHz from the
design review. The model tracks the transistors within 2.6 dB from 200 Hz to 1 MHz at
every corner, and reads up to 3.2 dB high at 20 Hz.

![PSRR against frequency](datasheet_psrr.png)

Loop gain at Rf by Tian's probe, into the 32 ohm headphone with its cable and into
200 pF alone, on the extracted core (the model bench's block run, make sweeps).

![Loop gain and phase](datasheet_loop.png)

## Layout

The core is drawn in 265.3 by 242.1 um (64,236 um2, make layout), with the input pair
in common centroid, interleaved mirrors and the output devices' replica fingers inside
their arrays. The bias, buffer, level shifters, gain resistors and clamp are not drawn yet.
The sequencer goes through the stock OpenROAD flow of ihp-sg13g2 with 63 cells in a
100 by 102 um core, with no routing violation and 698.9 ns of setup slack and 0.094 ns
of hold slack at the slow and fast corners with a 5% derate (flow bench, sign-off).

![The drawn core](core_layout.png)

## Open items

- The peak speaker current during wake-up is 1.97 mA at typical against the 1 mA
  target (wake bench, extracted core, sign-off).
- The gate of the floating class-AB NMOS floats in OFF, which leaves 12.9 uA in OFF at
  slow 210 to 240 us after EN falls (make pd-long, schematic).
- Above 10 mW the output devices and the driver's cascodes leave saturation at the
  25 mA peaks on 3.0 V (make dcpeak, schematic). THD at 10 mW stays below -75 dB
  there, also at ss, 85 C (make thd-hot, extracted core).
- The design does not beat the planted slip by 6 dB at 1 MHz at slow (51.2 against
  54.6 dB, psrr bench and its faults check, extracted core).
- With VDDD absent the level shifters sit nearer ON for up to 1.2 us while VDD ramps.

signoff/pending in the repository lists every open item with its figures.
