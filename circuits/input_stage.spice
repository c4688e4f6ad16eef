.subckt input_stage VDD VSS EN ENB IB INP INN X

* BIAS
xmb IB IB VDD VDD sg13_hv_pmos w=36u l=2u ng=2          $ 10 uA reference at 0.13 V overdrive
xmboff IB EN VDD VDD sg13_hv_pmos w=1u l=0.4u
xmbn VBN IB VDD VDD sg13_hv_pmos w=36u l=2u ng=2         $ copies of the reference, 10 uA each
xmnd VBN VBN VSS VSS sg13_hv_nmos w=12u l=24u            $ sinks at 0.5 V overdrive, long for output resistance at A and large for 1/f
xmbc VBNC IB VDD VDD sg13_hv_pmos w=36u l=2u ng=2
xmncd VBNC VBNC VSS VSS sg13_hv_nmos w=1u l=5u           $ cascode gate near 1.3 V
xmpc VBPC VBN VSS VSS sg13_hv_nmos w=12u l=24u           $ 10 uA, as xmnd
xmpcd VBPC VBPC VDD VDD sg13_hv_pmos w=2u l=4u           $ PMOS cascode gate about 0.45 V below the mirror gate
xmnoff1 VBN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
xmnoff2 VBNC ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
xmpoff VBPC EN VDD VDD sg13_hv_pmos w=1u l=0.4u

* INPUT PAIR
xmtail T IB VDD VDD sg13_hv_pmos w=108u l=2u ng=6        $ 30 uA tail, wide for 100 mV of headroom at 3.0 V and 85 C
xm1 F1 INP S1 T sg13_hv_pmos w=100u l=10u ng=4            $ 1000 um2 a side for 1/f noise and offset
xm2 F2 INN S2 T sg13_hv_pmos w=100u l=10u ng=4
xrs1 T S1 VSS rppd w=1u l=19u                             $ 5 kohm degeneration, gm near 80 uS
xrs2 T S2 VSS rppd w=1u l=19u

* FOLDED CASCODE
xm5 F1 VBN VSS VSS sg13_hv_nmos w=30u l=24u              $ 25 uA sink, 10 uA left for the cascode; its 1/f noise led the output noise
xm6 F2 VBN VSS VSS sg13_hv_nmos w=30u l=24u
xm7 X VBNC F1 VSS sg13_hv_nmos w=8u l=2u                  $ A follows VDD, so the A-side stack must be stiff
xm8 A VBNC F2 VSS sg13_hv_nmos w=8u l=2u
xm9 P9 A VDD VDD sg13_hv_pmos w=36u l=8u                  $ mirror diode on the INN side, so INN to X does not invert; 288 um2 for 1/f
xm10 P10 A VDD VDD sg13_hv_pmos w=36u l=8u
xm11 X VBPC P9 VDD sg13_hv_pmos w=9u l=1u                 $ 10 uA at 0.2 V overdrive
xm12 A VBPC P10 VDD sg13_hv_pmos w=9u l=1u
xmaoff A EN VDD VDD sg13_hv_pmos w=1u l=0.4u
.ends input_stage
