.subckt driver_stack VDD VSS EN ENB IB X PDRV NDRV CSN

* BIAS
xmb IB IB VDD VDD sg13_hv_pmos w=9u l=2u                 $ 10 uA reference
xmbn VBN IB VDD VDD sg13_hv_pmos w=9u l=2u
xmnd VBN VBN VSS VSS sg13_hv_nmos w=20u l=2u             $ weak inversion, so the sink needs 0.15 V
xmbc VBNC IB VDD VDD sg13_hv_pmos w=9u l=2u
xmncd VBNC VBNC VSS VSS sg13_hv_nmos w=3u l=3u           $ Vth + 0.3 V leaves 0.3 V across the sink
xmpc VBPC VBN VSS VSS sg13_hv_nmos w=20u l=2u
xmpcd VBPC VBPC VDD VDD sg13_hv_pmos w=4u l=1.5u         $ Vth + 0.3 V leaves 0.3 V across the mirror
xmbx VCX IB VDD VDD sg13_hv_pmos w=9u l=2u
xmcxd VCX VCX VSS VSS sg13_hv_nmos w=1u l=8u             $ about 1.3 V for the cascode at X
xmnoff2 VBNC ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
xmnoff3 VCX ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
xmpoff VBPC EN VDD VDD sg13_hv_pmos w=1u l=0.4u

* X PRECHARGE
* While the bias runs and the stages are off, X is held at the gate voltage of a copy
* of xmx at its idle 10 uA, so the loop starts from its own operating point. The bias
* line IB therefore stays live with EN low. The copy keeps its current in RUN: switched
* off, XR floated and Newton lost the operating point at some corners.
xmpre XR IB VDD VDD sg13_hv_pmos w=9u l=2u                $ 10 uA, as xmx at idle
xmxr XR XR VSS VSS sg13_hv_nmos w=2u l=2u                 $ copy of xmx
xmxsw X ENB XR VSS sg13_hv_nmos w=2u l=0.45u

* GAIN DEVICE AT X
* The cascode keeps the mirror's input current off D's swing with the supply, which the
* mirror copied four times into the stack at 1 MHz.
xmx DX X XS VSS sg13_hv_nmos w=2u l=2u                    $ 10 uA at 0.4 V overdrive puts X near 1.1 V
xmxc D VCX DX VSS sg13_hv_nmos w=4u l=0.5u
xmxen XS EN VSS VSS sg13_hv_nmos w=10u l=0.45u            $ opens the branch while disabled
xmd D D VDD VDD sg13_hv_pmos w=36u l=1u ng=4              $ VDD-referenced mirror makes X to PDRV non-inverting
xmdoff D EN VDD VDD sg13_hv_pmos w=1u l=0.4u

* PDRV STACK
xmo1 CSP D VDD VDD sg13_hv_pmos w=36u l=1u ng=4           $ four mirror units, 40 uA in weak inversion
xmo2 CSP D VDD VDD sg13_hv_pmos w=36u l=1u ng=4           $ PDRV idles only 0.6 V below VDD
xmo3 CSP D VDD VDD sg13_hv_pmos w=36u l=1u ng=4
xmo4 CSP D VDD VDD sg13_hv_pmos w=36u l=1u ng=4
xmcp PDRV VBPC CSP VDD sg13_hv_pmos w=80u l=0.5u ng=8     $ cascode source takes the inner Miller current

* NDRV STACK
xmsn CSN VBNF VSS VSS sg13_hv_nmos w=80u l=2u ng=8        $ 40 uA sink, matches the mirrored current

* SINK FILTER
* Bias current that moves with the supply enters the stack here, where the inner
* Miller loop turns it into output voltage, so the sink's gate is filtered. VBN has no
* switch to VSS: it follows IB, which is live in BIAS, so the filter is charged before
* EN and the sink holds NDRV down from the first moment of SETTLE. Switched off with
* the stage, VBNF took 5 us to rise, and the floating pair lifted NDRV to 1.2 V against
* the clamp (12.7 mA into the speaker at slow, on the extracted core).
xmrf VBN VDD VBNF VSS sg13_hv_nmos w=0.3u l=20u
xcf VBNF VSS cap_cmim w=58u l=58u                        $ 5 pF
xmcn NDRV VBNC CSN VSS sg13_hv_nmos w=40u l=0.5u ng=4
.ends driver_stack
