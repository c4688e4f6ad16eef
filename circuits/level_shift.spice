* LATCH
* The leakers' drains are ports, so each variant picks the nodes that they pull. Their
* place between the latch and the output inverters keeps the device order of the
* flattened netlist, and with it the mismatch draws and the solver's ordering.
.subckt shift_latch VDD VDDD VSS IN Y YB X XB LEAK_DOWN LEAK_UP
* VDDD inverter for the complement input
xinp lb IN VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
xinn lb IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* 100 uA at 1.08 V and slow, seven times the latch pmos
xpd XB IN VSS VSS sg13_hv_nmos w=4u l=0.45u
xpdb X lb VSS VSS sg13_hv_nmos w=4u l=0.45u

* 15 uA, weak so that a 1.08 V input flips the latch
xpu XB X VDD VDD sg13_hv_pmos w=0.3u l=2u
xpub X XB VDD VDD sg13_hv_pmos w=0.3u l=2u

* Leakers of about 1 uA pull the latch towards OFF and conduct only when it
* is on. With VDDD absent nothing holds the low node, so its leaker lifts it
* and the latch falls to OFF.
xleak LEAK_DOWN VDD VSS VSS sg13_hv_nmos w=0.3u l=80u
xleakb LEAK_UP VSS VDD VDD sg13_hv_pmos w=0.3u l=40u

* 0.5 pF with edges under 10 ns
xop Y XB VDD VDD sg13_hv_pmos w=2u l=0.4u
xon Y XB VSS VSS sg13_hv_nmos w=1u l=0.45u
xobp YB X VDD VDD sg13_hv_pmos w=2u l=0.4u
xobn YB X VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends shift_latch

* OFF LOW
.subckt shift_off_low VDD VDDD VSS IN Y YB
xlatch VDD VDDD VSS IN Y YB x xb x xb shift_latch
.ends shift_off_low

* OFF HIGH
* OFF is the high input here, so the leakers sit on the opposite nodes.
.subckt shift_off_high VDD VDDD VSS IN Y YB
xlatch VDD VDDD VSS IN Y YB x xb xb x shift_latch
.ends shift_off_high

.subckt level_shift VDD VDDD VSS BIAS_EN_L AMP_EN_L CLAMP_L BIAS_EN BIAS_ENB AMP_EN AMP_ENB CLAMP CLAMPB
xbias VDD VDDD VSS BIAS_EN_L BIAS_EN BIAS_ENB shift_off_low
xamp VDD VDDD VSS AMP_EN_L AMP_EN AMP_ENB shift_off_low
xclamp VDD VDDD VSS CLAMP_L CLAMP CLAMPB shift_off_high
.ends level_shift
