# Mikora

Mikora is a class-AB headphone and line driver, a hard macro for an audio
microcontroller on IHP SG13G2. It drives 10 mW into 32 ohm from the MCU's shared
3.0 to 3.6 V I/O rail as an inverting unity-gain stage, beside switching logic, with
a power-down and a sequenced wake-up. The PMOS output gate drive (PDRV) comes from a
high-gain stack referenced to VDD, so a supply disturbance moves PDRV with the source
of the output PMOS. The amplifier is hand-written SPICE on sg13_hv MOS, rppd
resistors and cap_cmim capacitors; the wake-up sequencer is SystemVerilog, run in the
benches through ngspice's d_cosim on Icarus. The datasheet is doc/datasheet.md; this
file records how each figure was made.

```
VDDD ── EN, RST_N, CLK (1 MHz) ──► sequencer ──► level_shift ──► BIAS_EN, AMP_EN, CLAMP (VDD domain)
VREF ──(10 kohm, off chip)──┬── 20 pF cap_cmim
                            ├──────────────────────────────► core (+)
                            └──► cmbuf ──► VCMB ──► clamp ──┐
IN ── Rin ── switch ──► INN ──► core (-)                     │
                         └── switch ── Rf ◄──── OUT ◄────────┴── 220 uF ── speaker with 200 pF
core = input_stage ─X─► driver_stack ─► PDRV, NDRV ─► output_stage ─► OUT
       outer Miller OUT to X, inner Miller OUT to the NDRV cascode's source (CSN)
bias ─► IB_IN, IB_DRV, IB_AB, IB_CM (10 uA sinks)
```

## Results

Every figure in this section comes from one run of `signoff run signoff/mikora.toml`
by `.ci/run` on a clean clone of commit e5138bf (later commits change only documents), on
this machine. The circuits are electrically those of the last circuit change (the
driver's sink bias live in BIAS). The level shifters and the gain network have since
been written as subcircuits of the same devices, and every transistor figure below is
the same as in the run after that change, to the last printed digit. Each bench simulates Magic's extraction
of the drawn core (capacitance only) with the bias, the buffer and the level shifters
as schematics; `benches/extracted_runs.py` lists the core's netlist in every run
folder of that run. signoff labels these rows "met on the schematic", because part of
each bench is a schematic, and the pending list carries that label as a tool item.
The source column says which netlist of the core each figure comes from.

Corners: typical is tt, 3.3 V, 27 C; slow is ss, 3.0 V, -40 C with high resistance
and capacitance; fast is ff, 3.6 V, 85 C with low resistance and capacitance. The thd
row runs every corner at 3.0 V.

| Row | Limit | Typical | Slow | Fast | Source | Bench |
|---|---|---|---|---|---|---|
| function_typical, function: gain at the load | -0.2 to 0.2 dB | -0.0008 dB | -0.0008 dB | -0.0008 dB | extracted core | func |
| thd_10mw: THD at 10 mW, 3.0 V | at most -60 dB | -79.1 dB | -76.9 dB | -82.6 dB | extracted core | thd |
| psrr_217: PSRR at 217 Hz | at least 70 dB | 85.4 dB | 91.5 dB | 82.0 dB | extracted core | psrr |
| psrr_20k_mismatch: PSRR at 20 kHz, worst of 30 samples | at least 50 dB | 73.5 dB | | | extracted core | psrr |
| pm_load: phase margin, 32 ohm with 200 pF | at least 50 deg | 68.5 deg | 69.8 deg | 66.5 deg | extracted core | loop |
| pm_cap: phase margin, 200 pF alone | at least 50 deg | 74.7 deg | 76.1 deg | 72.8 deg | extracted core | loop |
| wake: enable edge to settled output and current | at most 200 us | 107.8 us | 133.2 us | 95.2 us | extracted core | wake |
| power_down: VDD current in OFF (VDDD's current not in it), bound at fast | at most 2 uA | | | 0.013 uA | extracted core | pd |
| iq: quiescent supply current | at most 1.2 mA | 0.824 mA | | | extracted core | wake |
| bias_startup: bias start-up | at most 20 us | 0.17 us | 0.33 us | 0.13 us | schematic (no core in the bench) | startup |
| cmbuf_pm: buffer phase margin | at least 50 deg | 94.7 deg | 93.3 deg | 96.2 deg | schematic (no core in the bench) | cmbuf |
| noise (stretch): output noise, 20 Hz to 20 kHz | at most 20 uVrms | 19.96 uVrms | | | extracted core | noise |
| offset (reported): output offset, mean and 3 sigma of 30 samples | no limit | -6.7 to +6.4 mV | | | extracted core | psrr |
| model_psrr_1k: the model's PSRR at 1 kHz against the transistors' | at most 3 dB | 0.14 dB | 0.09 dB | 0.54 dB | model, fitted on the extracted core | model |
| thdn_1mw_model (stretch): the model's THD at 1 mW with the .noise estimate | at most -70 dB | -78.9 dB | -79.1 dB | -77.9 dB | model, with .noise on the extracted core | model |
| sequencer_bench, sequencer_reset: failures, unknown outputs | 0, 0 | 0, 0 | | | RTL in Icarus | seq |
| flow_route, flow_setup, flow_hold: the routed sequencer, worst of the flow's slow and fast corners | 0, at least 0 ns, at least 0 ns | 0, 698.89 ns, 0.094 ns | | | routed sequencer | flow |

The project adds rows of its own in `signoff/mikora.toml`, from the same run:

| Row | Limit | Typical | Slow | Fast | Source | Bench |
|---|---|---|---|---|---|---|
| pdrv_follows_vdd: PDRV against VDD, 100 Hz to 20 kHz | at most 10% | 3.04% | 3.08% | 3.07% | extracted core | psrr |
| psrr_1meg: PSRR at 1 MHz | at least 41 dB | 49.2 dB | 51.2 dB | 45.8 dB | extracted core | psrr |
| psrr_217_mismatch: PSRR at 217 Hz, worst of 30 samples | at least 70 dB | 74.9 dB | | | extracted core | psrr |
| iq_mismatch: quiescent current, worst of 30 samples | at most 1.2 mA | 0.963 mA | | | extracted core | psrr |
| class_ab_spread (reported): output stage's idle current, sigma over mean of 30 samples | no limit | 10.7% | | | extracted core | psrr |
| shifter_dark: shifter outputs to OFF with VDDD absent | at most 1000 ns | 78 ns | 65 ns | 90 ns | schematic (no core in the bench) | shift |
| off_drain: current from OUT into Rf in OFF with IN at 0 V | at most 10 nA | 6e-5 nA | 6e-5 nA | 0.015 nA | extracted core | offdrain |

`signoff run signoff/mikora_core.toml` judges the drawn core alone (see Layout) and
ends `SIGNOFF PASS`; its row core_pm_cap reads 74.7, 76.1 and 72.8 degrees at typical,
slow and fast on the extraction.

The model bench also prints the model's PSRR at 1 kHz (85.17, 91.19 and 81.36 dB at
typical, slow and fast, against the psrr deck's 85.30, 91.28 and 81.91 dB) and its THD
at 1 mW on the corner's supply (-92.8, -85.5 and -89.9 dB). The output noise of its
.noise runs is 19.96, 17.38 and 21.98 uVrms.

Three of the macro's fault entries plant one slip of the technique (VBP, and so PDRV,
taken from a diode stack on VSS) against three rows. Two catch it: pdrv_follows_vdd
reads 43.1% at typical and 89.8% at fast, and psrr_1meg 37.4 and 31.8 dB. The entry
on psrr_217 is a listed miss (85.40, 91.48 and 82.03 dB), because the gain ahead of
PDRV suppresses whatever enters after X at 217 Hz (see Layout). The drawn core's
fault, the inner Miller capacitor's top plate on X, is caught by LVS. The fault
reference_filter_on_supply (the VREF filter capacitor on the common-mode buffer's
supply) moves model_psrr_1k to 28.4 to 40.0 dB over the three corners, and
bias_cycle_late (BIAS one cycle long) gives sequencer_bench 2,701 failures; both are
caught.

The same run prints more figures that no row bounds. The wake bench's peak speaker
current during wake-up is 1.97, 0.97 and 0.59 mA at typical, slow and fast, against
a target of 1 mA; typical misses it (pending). PSRR at 20 kHz reads 77.9, 79.5 and
75.3 dB and at 100 kHz 65.0, 67.5 and 62.3 dB. The func bench's THD+N over one period
is -87.5, -77.1 and -95.5 dB at typical, slow and fast.

The pd bench's window (90 to 140 us after EN falls) still holds floating nodes
settling by leakage at typical. `make pd-long` runs the pd bench to 400 us at the
three corners, outside CI, on the schematic; its figures are in the note Runs outside
CI, section Power-down over 240 us. At slow, which no row bounds, the VDD current in
OFF is still 12.9 uA 210 to 240 us after the edge, through the floating class-AB
NMOS (the pending list, off_current_cold).

## Layout

The core (input stage, driver stack, output stage and both Miller capacitors) is drawn
by `layout/core.py` with klayout.db and the kit's PCells. `make layout` writes
build/layout/core.gds, and `make picture` redraws doc/core_layout.png from it. The
devices stand in rows, each with a Metal3 channel above it, one track a net. Nets that
reach more than one channel meet in Metal4 columns left of the rows, and the four
capacitors stand in a column on the right. The device sizes are one table at the top
of the script, so a size change is an edit there and `make layout`.

![The drawn core](doc/core_layout.png)

- The input pair is common-centroid (ABBAABBA) in 25 um units, with a dummy at each
  end whose terminals all sit on the tail.
- The folding sinks (xm5, xm6), the input stage's mirror (xm9, xm10) and the driver's
  mirror (xmd, xmo1 to xmo4) are interleaved.
- Each output device is two PCells of 20 fingers, and its replica finger (xmrpo, 20 um;
  xmrno, 7 um) sits between them, so the quiescent ratio of 40 holds with the
  replica in the array's surroundings.
- OUT, VDD_OUT and VSS are 13 um Metal3 straps above the output pair (25 mA peak at
  2 mA/um), reached from every source and drain strip by 0.63 um of Metal2.

Nets that must stay quiet or must follow a supply are guarded. Each runs between
tracks of its own supply in every channel, and its spine column stands between
columns of that supply:

| Net | Guarded by | Why |
|---|---|---|
| X, drv.VBNF | VSS | high-impedance nodes referenced to VSS (X under the outer Miller capacitor, VBNF the filtered gate of xmsn, the sink under the NMOS cascode) |
| CSN, NDRV | VSS | referenced to VSS, CSN where the inner Miller capacitor returns |
| PDRV, RG | VDD_OUT | must follow VDD_OUT |
| in.A | VDD_IN | the input mirror's gate, must follow VDD_IN |
| drv.D, drv.CSP | VDD_DRV | the driver's mirror, must follow VDD_DRV |

EN sits at VDD in RUN, so its column stands with the supplies, away from the input
stage's columns. Metal4 on VDD_OUT lies under xcr's bottom plate (RG), xcr stands
6 um further from xcf, and TopMetal1 on xcf's bottom plate (VSS) runs between xcf's
top plate (VBNF) and xcr. In a first drawing with no guards, 63 fF from X to VDD_IN
and to the input mirror's gate took PSRR at 20 kHz from 71.7 to 64.4 dB, and 44 fF
from RG to VSS took pdrv_follows_vdd from 2.4% to 4.1% (psrr bench, typical, with the
driver's input not yet cascoded). With X and RG guarded alone, the extraction still
held these couplings (fF, from the netlist of the typical psrr run):

| Coupling | X and RG guarded | All guarded |
|---|---|---|
| in.A to in.F1 | 29.5 | 0 |
| in.A to VSS and ENB | 20.2 | 6.9 (VSS only, the tracks over the substrate) |
| drv.VBNF to the driver's cascode bias drv.VBPC | 17.0 | 0 |
| drv.VBNF to VDD_OUT | 2.46 | 0.12 |
| CSN to EN | 13.9 | 0.18 |
| PDRV to NDRV | 42.2 | 2.3 |
| PDRV to VSS, out.RN and out.RNA | 26.6 | 15.2 |
| X to nets that follow a supply | 4.9 | 5.4 |
| Total wiring capacitance | 3367 | 3934 |

The couplings into the input mirror's gate and into VBNF mattered most. In the
supply-path bench (`make paths`, typical) the input stage's path to the load fell
from -68.2 to -83.9 dB at 20 kHz and from -54.3 to -74.5 dB at 100 kHz. Before, that
path nearly cancelled the driver stack's (-73.7 and -54.8 dB), so the sum depended on
stray capacitance. Now the driver stack's own path (-74.6 and -60.5 dB, almost all
from the devices) sets PSRR from 20 to 100 kHz. Of X's remaining 5.4 fF, 2.4 fF lie
between the drain and gate stubs of xm11 (X and in.VBPC), and the rest is where X's
tracks cross other nets' spine columns.

`signoff run signoff/mikora_core.toml` checks the core alone and ends `SIGNOFF PASS`:

| Check | Result |
|---|---|
| DRC, the kit's KLayout decks | no violation |
| LVS, Magic and netgen | 76 devices and 14 ports match |
| Area | 64,236 um2 (265.3 x 242.1 um) |
| Wiring capacitance | 3921 fF |
| core_pm_cap, coreloop bench | 74.7, 76.1 and 72.8 deg at typical, slow and fast (at least 50) |
| Planted fault | the inner Miller capacitor's top plate on X, caught by LVS |

signoff/mikora.toml lists the core as a drawn leaf, so every bench simulates Magic's
extraction of the core, with the bias, the buffer and the level shifters as
schematics. A command bench names these blocks in `cell`, so that signoff hands them
to it in `$SIGNOFF_NETLIST`. dcpeak reads device operating points by name, which the
extraction does not keep, so it stays on the schematics. For the same reason the psrr
bench reads the output stage's idle current at its supply pin (iout_ua, which
class_ab_spread reports).

The figures below come from `signoff sim signoff/mikora.toml BENCH --corner typical
--samples 0`, with `--schematic` for the schematic, the two runs of a bench side by
side on this machine beside other jobs, on the commit before the driver's sink bias
became live in BIAS. That change acts only while the bias runs with the stages off,
and the sign-off run of Results gives the same extracted figures in RUN:

| Figure | Schematic | Extracted core | Bench |
|---|---|---|---|
| psrr_217 | 85.13 dB | 85.40 dB | psrr |
| PSRR at 20 kHz | 75.5 dB | 77.9 dB | psrr |
| PSRR at 100 kHz | 62.4 dB | 65.0 dB | psrr |
| psrr_1meg | 50.1 dB | 49.2 dB | psrr |
| pdrv_follows_vdd | 2.65% | 3.04% | psrr |
| pm_load | 69.11 deg | 68.54 deg | loop |
| pm_cap | 75.45 deg | 74.74 deg | loop |
| thd_10mw, 3.0 V | -79.11 dB | -79.09 dB | thd |
| Wall time of psrr, loop and thd | 10.9, 28 and 204 s | 20, 70 and 419 s | |

The thd run keeps its number of accepted time points (116,027 on the schematic,
117,481 extracted), so the extracted core costs about twice the time a point. At
slow and fast the extracted core reads psrr_217 91.48 and 81.99 dB, PSRR at 20 kHz
79.5 and 75.3 dB, PSRR at 100 kHz 67.5 and 62.3 dB, psrr_1meg 51.2 and 45.8 dB,
pdrv_follows_vdd 3.08% and 3.07%, pm_load 69.84 and 66.47 deg and pm_cap 76.14 and
72.83 deg. At typical, noise reads 19.96 uVrms.

PSRR at 1 MHz was 61.2, 54.5 and 52.6 dB on the drawing with only X and RG guarded,
more than the schematic's 50.1, 57.9 and 46.3 dB at typical, slow and fast. That
margin came from the strays of the input mirror's gate, which cancelled part of the
driver stack's path there. With them gone, psrr_1meg at fast is 45.8 dB, 4.8 dB above its row.
The guard on the driver's mirror added 0.4 to 1.0 dB at 1 MHz. What is left at fast
comes mostly from the devices, and the largest strays are in.A to the substrate
(6.9 fF) and drv.D to VSS (6.2 fF), which the guards do not reach. With the guards
the peak speaker current during wake-up at typical rose from 1.75 to 1.91 mA (wake
bench, before the sink bias was made live in BIAS); the sign-off run reads 1.97 mA.

The planted slip of the technique lands in the schematic and in the drawing alike.
On the extraction it leaves psrr_217 within 0.05 dB, and fails pdrv_follows_vdd
(43.1% at typical, 89.8% at fast) and psrr_1meg (37.4 and 31.8 dB). Against the
slip, with the patch applied to a copy of this tree and `make layout`, both run with
`signoff sim signoff/mikora.toml psrr --corner typical,slow,fast --samples 0` on the
extracted core:

| Corner | 217 Hz | 20 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|
| typical, design / slip | 85.395 / 85.400 dB | 77.94 / 77.87 dB | 64.99 / 64.43 dB | 49.2 / 37.4 dB |
| slow, design / slip | 91.481 / 91.481 dB | 79.50 / 79.77 dB | 67.47 / 67.69 dB | 51.2 / 54.6 dB |
| fast, design / slip | 81.988 / 82.030 dB | 75.26 / 75.31 dB | 62.33 / 61.60 dB | 45.8 / 31.8 dB |

With only X and RG guarded the slip led at typical by 0.51 dB at 20 kHz and 2.03 dB
at 100 kHz. Over the sweep from 217 Hz to 100 kHz the slip still leads in three
places:

- At typical by at most 0.005 dB from 217 Hz to 2.5 kHz, and at fast by 0.04 dB from
  217 Hz to 6 kHz. The schematics show the same (0.005 dB up to 1 kHz at typical,
  0.04 dB up to 16 kHz at fast), so the drawing plays no part. At fast and 217 Hz the
  slip's driver-stack path is -102.7 dB against the design's -103.0 dB (paths bench),
  and it opposes the input stage's path (-83.0 dB), so it cancels slightly more of
  it. At typical the slip's output-stage path (-144.0 dB against -150.3 dB) does the
  same.
- At slow over the whole sweep, by 0.001 dB at 217 Hz and at most 0.28 dB at 35 kHz.
  The slip's drawing has taller rows, so xcr joins the input stage's NMOS channel and
  0.90 fF from VDD_OUT reaches in.F1, against 0.06 fF in the design. That coupling
  opposes the driver stack's path. With it taken out of the slip's extracted netlist
  (the same run's deck, rerun in ngspice), the slip reads 79.40 and 67.23 dB at 20
  and 100 kHz, and the design leads or equals it over the whole sweep. On the
  schematics the design leads at slow by up to 0.12 dB.
- At fast by up to 0.065 dB from 6 to 32 kHz, where the same 0.90 fF acts. Without it
  the slip leads only below 6 kHz (on the schematics, below 16 kHz).

A deliberate capacitor from VDD to in.F1, of the order of 20 fF by the share that the
29 fF from in.A to in.F1 had in the old extraction, could cancel most of the driver
stack's path as that coupling once did by accident. It would be a change to the
circuit, and it would hold only as well as the two paths track over the corners.

## Model

model/mikora.va is a Verilog-A model of the amplifier (core and bias), compiled by
OpenVAF. Its equations are continuous-time only:

- the open-loop gain a0 with a dominant pole f1 and two poles f2 and f3;
- the supply paths: the input stage's, with the feedback switches', level shifters' and clamp's
  at INN, referred to the input (kx0, kx1, kx2 on the ripple and its derivatives), and
  the one after X (driver stack, output stage and bias), referred to the output pair's
  drive at PDRV (kp0, kp1);
- the class-AB output pair, two EKV channel currents on one drive with the least
  current that the class-AB loop keeps in the device that is not driving, so the
  pair's transconductance dips at crossover around the quiescent current iq;
- soft clipping of the output's target at the rails, less the headroom measured into
  32 ohm.

The bench model (`model/bench.py`) fits every parameter at the corner from one deck on
the transistors, model/blocks.sp, run on the extracted core: the loop gain at Rf into
the headphone and into 200 pF by Tian's probe (gain, poles, and the output pair's
transconductance from the loss into 32 ohm), the closed-loop supply transfers of each
group of supply pins (referred to the input through the loop gain), and the DC
transfer into 32 ohm to mid-rail (the class-AB law from the output stage's supply pin,
and the clipping levels). It then runs the psrr and noise decks on the transistors and
the model in the macro's closed loop, with the macro's own gain resistors and feedback
switches (circuits/feedback.spice) and the headphone, and prints:

- psrr_1k_err_db, the model's PSRR at 1 kHz against the psrr deck's at the same corner
  (row model_psrr_1k);
- thdn_1mw_db, the model's THD at 1 mW with the output noise of the .noise run added in
  power (stretch row thdn_1mw_model);
- model_psrr_1k_db and model_thd_1mw_db, which no row reads.

The model leaves out the common-mode buffer's supply path, which feeds VREF. The
planted fault reference_filter_on_supply returns the VREF filter capacitor to that
supply, which moves the transistors' PSRR at 1 kHz and not the model's, and row
model_psrr_1k catches it.

`make sweeps` runs the model's long sweeps at each corner (THD against power and
against frequency on 3.0 V, PSRR from 20 Hz to 1 MHz) with THD points on the
transistors beside them, and writes doc/sweeps/ (its README has the commands and the
points against the model). `make model` builds the model and runs the bench at the
three corners.

## Sequencer

rtl/sequencer.sv wakes the macro in four states. EN low or RST_N low returns it to
OFF at once, and the release passes through a two-stage synchroniser.

| State | bias_en | amp_en | clamp | READY | Leaves after |
|---|---|---|---|---|---|
| OFF | 0 | 0 | 1 | 0 | 2 clock edges with EN and RST_N high |
| BIAS | 1 | 0 | 1 | 0 | 32 cycles |
| SETTLE | 1 | 1 | 1 | 0 | 64 cycles |
| RUN | 1 | 1 | 0 | 1 | EN or RST_N low |

The bench seq runs two Icarus testbenches on the RTL of the copy it starts in, so a
planted fault reaches it. `make seq` runs it through `signoff sim`.

- benches/sequencer_tb.sv drives the RTL beside benches/sequencer_reference.sv, a
  model that counts clock edges since EN and RST_N both went high and decodes the
  outputs from that count. A second pair runs on the same inputs with short counts
  (3 synchroniser stages, BIAS 5, SETTLE 3), where BIAS is the longer count.
- 800 episodes from a fixed seed each wake the sequencer and disturb it in one
  state: EN low, a pulse on RST_N, EN low and high again, or a stopped clock during
  which EN may fall and rise. Inputs never change within 20 ns of a clock edge.
- Every output is compared 1 ns after and 1 ns before each rising edge, and just
  before and after each input change. `failures` counts the cycles with any
  difference.
- The testbench stops with an error, and prints no `failures`, if a state (OFF, the
  synchroniser, BIAS, SETTLE, RUN) was never reached or never saw EN fall, or if one
  kind of disturbance never ran.
- benches/sequencer_reset_tb.sv starts three copies with every flop unknown and no
  clock edge. It resets them through RST_N with EN unknown, through EN, and through
  RST_N with the clock stopped, then wakes them to RUN and resets them again with the
  clock stopped. `unknown_outputs` counts X or Z on any output over 303 checks.

Note that Icarus takes an unknown `if` or `case` condition as false, so a flop left
out of the reset can still give known outputs. With the reset of the phase or of the
counter removed, the reset test reads 0 while the testbench fails on 55,512 and
12,128 cycles.

From `signoff sim signoff/mikora.toml seq --corner typical --samples 0`:

| Figure | Value |
|---|---|
| cycles compared | 64,747 |
| failures (sequencer_bench) | 0 |
| unknown_outputs (sequencer_reset) | 0 |
| failures with the fault bias_cycle_late | 2,701 |

The planted fault bias_cycle_late ends BIAS when its counter reaches 32 instead of 31,
so every later output comes one cycle late. Its figure in the table is the one that
signoff's faults check read on a copy with the patch applied.

## Sequencer flow

The sequencer is taken through the stock OpenROAD flow (OpenROAD-flow-scripts on the
ihp-sg13g2 platform) by `flow/run.sh WORK_FOLDER`, which needs `$FLOW_HOME` to name
the flow folder of OpenROAD-flow-scripts and writes nothing outside the work folder.
The bench flow runs it once, with no analog corner, and `make flow` runs that bench
through `signoff sim`. Yosys reads the RTL with read_slang. The flow times and repairs
the block against the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
standard-cell Liberty together.

The constraints are in flow/sequencer.sdc:

- CLK at 1 MHz with 0.1 ns of uncertainty, and 5% early and late derates.
- EN and RST_N come from the MCU's logic through a buf_2 and arrive 0 to 300 ns after
  the clock edge. They only clear the reset synchroniser, so they have no removal
  check.
- Every output leaves 300 ns to the level shifters or the MCU and drives 20 fF.

measure/flow_report.py reads the figures. route_violations is the sum of detailed
routing's DRC errors and the nets that break the antenna rule (the route step's
metrics). The slacks come from a report of each corner's worst setup and hold slack,
which flow/corner_slack.tcl writes at the end of the flow. Setup slack includes
recovery and hold slack includes removal.

One run of `signoff sim signoff/mikora.toml flow --corner typical --samples 0` on this
machine gave:

| Figure | Value |
|---|---|
| Worst setup slack, slow and fast | 698.89 and 699.49 ns |
| Worst hold slack, slow and fast | 0.382 and 0.094 ns |
| Routing violations (DRC and antenna) | 0 |
| Cells without fill | 63 (14 flip-flops, 9 buffers added by repair, 3 clock buffers) |
| Core and die | 100.32 x 102.06 um (27 rows) and 140.64 x 144.90 um |
| Wall time, CPU time and peak memory (3 cores) | 46 s, 59 s and 0.6 GB |

Two runs gave the same slack report. The flow leaves pictures of the routed block in
the work folder, under reports/ihp-sg13g2/sequencer/base (final_all.webp.png and
others). They are not committed.

## Set-up

Two commands set up a fresh machine and run the work. The first runs the
whole-circuit bench (the sequencer wakes the macro, then a 10 mW tone with both
supply ripples) at the typical corner; the second builds the sequencer and runs the
tests of the measurement code.

```
make typical
make test
```

`make typical` first draws the core (`make layout`), which needs KLayout's Python
(`$PYTHON_EXE`) and the kit under `$PDK_ROOT`.

`make records` runs the benches that CI leaves out (each block's bench at the
crossings of the corners, both supply orders, a wake-up after the DAC slept, supply
ramps and a longer power-down) through `signoff sim`, and writes their tables into
the note Runs outside CI. Each of them also has a target of its own, listed there. The
supply-order, rail and long power-down benches read device currents by name, which
the extracted core does not keep, so their records run with `--schematic`.

`signoff` is a required tool: it runs every bench at every corner and holds each
figure to the specification. `.ci/run` ends with `signoff run signoff/mikora.toml`
and on `signoff/mikora_core.toml`, lists the core's netlist in every run of the
macro, and prints `signoff/pending`, the list of everything not met or not built yet.
Nothing is signed off unless the last line of `signoff run` reads `SIGNOFF PASS`.
Today it reads `SIGNOFF OPEN` on the macro: every row is met, the transistor rows on
the extracted core, and the one open item of the run is the slip's entry on psrr_217,
a listed miss. The project's own open items (targets missed, found outside CI) stand in
the same list. On the drawn core it reads `SIGNOFF PASS`.

`signoff run` leaves out a bench that no row reads, so these make targets run such
benches through `signoff sim`, outside CI:

| Target | Bench | Wall time | Results in |
|---|---|---|---|
| `make paths` | supply transfer from each block's pin to the load | 30 s, two runs at a time | Supply paths to the load |
| `make dcpeak` | 25 mA DC peaks on 3.0 V: headroom, crossover current, loop margins | 2 min, two runs at a time | Output peaks and low levels |
| `make thd-levels` | thd at 1 mW and 0.1 mW on 3.0 V, six runs | 11 min, two runs at a time | Output peaks and low levels |
| `make thd-hot` | thd at 10 mW at ss, 85 C, 3.0 V, one run | 7 min | Output peaks and low levels |
| `make sweeps` | the model's THD and PSRR sweeps at each corner, with 15 thd runs on transistors | 38 min for six model runs and twelve thd runs, four at a time; the three 1 mW thd runs took 10 min more | doc/sweeps |
| `make datasheet` | a wake run at typical, then the datasheet's curves from doc/sweeps | 7 min | doc/datasheet.md |

`make model`, `make flow` and `make seq` run the benches of those rows through `signoff
sim` while working on them.

## Simulation cost

One run of `signoff run signoff/mikora.toml` (the run of Results, inside `.ci/run`)
ran every bench at its corners, eight runs at a time, one ngspice thread each, on this
machine: 8 cores of an AMD EPYC with 23 GiB. Its spec check took 15.4 minutes and its
faults check 4.2 minutes, with the 30 mismatch samples of psrr and the six planted
faults. The table gives each run's wall time (from the first to the last file of its
run folder, so with seven other runs beside it) and ngspice's data rows summed over
the run's analyses (its `No. of Data Rows`). In a transient that stores from its start
these are the accepted time points, the figure that compares between machines: the
same bench has taken ten times as long on another machine. psrr, loop, noise, wake
and model first settle their circuit from rest for 50 us and store only the last
0.5 us of it, so the points of that settling are not counted. Each bench simulates the
extracted core, but startup, cmbuf and shift, which hold no part of it, and seq and
flow, which hold no circuit.

| Bench | Analysis | Data rows, typical / slow / fast | Seconds, typical / slow / fast |
|---|---|---|---|
| func | transient from rest through the sequencer, 1.2 ms | 138,697 / 141,856 / 132,337 | 649 / 664 / 633 |
| thd | transient from rest through the enables, 2.16 ms, on 3.0 V | 116,460 / 122,497 / 115,686 | 520 / 542 / 526 |
| wake | operating point of RUN, then 400 us from rest through the sequencer | 92,447 / 90,301 / 89,379 | 409 / 400 / 395 |
| pd | 300 us from rest, wake-up then EN low, at fast | 67,649 (fast) | 280 (fast) |
| loop | ten AC runs and two 12 us steps | 15,453 / 15,455 / 15,391 | 88 / 92 / 88 |
| model | the block deck (loop gains, supply transfers, DC transfers), psrr, noise, and the model's AC and 1 mW transient | 6,448 / 6,416 / 6,515 | 76 / 105 / 77 |
| psrr | operating point and AC to 10 MHz (and 30 samples at typical) | 153 / 153 / 153 | 32 / 31 / 27 |
| noise | operating point and .noise, at typical | 114 | 21 |
| shift | 120 us of the sequencer and the level shifters | 14,619 / 14,610 / 14,631 | 12 / 10 / 11 |
| offdrain | 30 us in OFF | 504 / 520 / 491 | 3 / 3 / 3 |
| startup | operating point and 30 us | 3,062 / 3,057 / 3,061 | 1 / 1 / 1 |
| cmbuf | operating points and AC | 446 / 446 / 446 | 1 / 1 / 1 |
| seq | the sequencer's testbench and reset test in Icarus, once | | 1 |
| flow | the sequencer through the stock OpenROAD flow, once (3 cores) | | 49 |

A 1 MHz supply edge costs 26 to 35 accepted time points in thd and 52 to 70 in func,
where the d_cosim instance makes ngspice lower its truncation tolerance (counted on
the schematic). On the schematic, in runs side by side, thd kept its count of points
and took half the time (see Layout).

That run was the whole `.ci/run` on a clean clone beside the project, with an empty
HOME, on commit e5138bf (later commits change only documents). It took 20.8 minutes
wall and 111 CPU-minutes on the same machine, alone on it. An earlier run of it on the
commit before, with the model's sweeps running beside it, gave the same figures to the
last printed digit.

## Ports

| Port | Type | Range | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply, shared with switching logic |
| VDDD | supply | 1.08 to 1.32 V | level-shifter inputs (the sequencer's supply) |
| VSS | ground | 0 V | common ground |
| IN | analog input | 1.5 V +- 0.8 V | audio from the DAC, into Rin |
| VREF | analog input | 1.5 V | reference, fed through 10 kohm off chip |
| OUT | analog output | 1.5 V +- 0.8 V | to the 220 uF coupling capacitor |
| BIAS_EN_L, AMP_EN_L, CLAMP_L | logic inputs | VDDD | from the sequencer (rtl/sequencer.sv) |

The sequencer's own ports are EN, RST_N, CLK and READY. EN must stay low until VDD
and VDDD are both valid. In OFF the output gates are parked, VCMB floats and both
gain resistors are cut from INN, so nothing discharges the coupling capacitor, even
with the DAC asleep at 0 V.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file; core.spice and mikora.spice are the levels above |
| rtl/ | sequencer.sv |
| model/ | mikora.va, the model bench with its fit and block deck, the closed-loop decks and the sweeps |
| flow/ | the sequencer's OpenROAD configuration, SDC and run script |
| benches/ | ngspice decks, the sequencer's d_cosim wrapper, its Icarus testbenches and reference model, run_decks.py for two-deck benches |
| measure/ | THD, PSRR, settling, ringing, loop-margin and flow-report code for the benches' scripts |
| layout/ | core.py, which draws the core, and picture.py, which draws doc/core_layout.png |
| tests/ | pytest of the measurement code; tests/faults holds planted faults |
| signoff/ | configurations of the macro and of the drawn core, the copied limits, the pending list |
| doc/ | the datasheet and its curves (plots.py draws them), the sweeps' tables, design review table, design failure notes, notes on the supply paths, the output peaks and the runs outside CI, the picture of the layout |
