.subckt output_stage VDD VSS EN ENB IB PDRV NDRV OUT

* OUTPUT PAIR
* At fast on 3.0 V the PMOS reaches triode by 30 mV at the 25 mA peak. THD at 10 mW
* there and at ss and 85 C stays below -75 dB, so they are not widened further.
xmp OUT PDRV VDD VDD sg13_hv_pmos w=800u l=0.5u ng=40     $ 25 mA at 0.7 V with PDRV at 1.26 to 1.36 V on 3.0 V
xmn OUT NDRV VSS VSS sg13_hv_nmos w=280u l=0.5u ng=40     $ 25 mA at 0.7 V with NDRV at 1.53 V on 3.0 V; 7 um fingers, as the replica

* FLOATING CLASS-AB PAIR
xmabp NDRV VBP PDRV PDRV sg13_hv_pmos w=8u l=1u           $ own well at PDRV, matched to the replica
xmabn PDRV RN NDRV VSS sg13_hv_nmos w=4u l=1u            $ twice the NMOS replica at twice its current

* REPLICA CURRENT
xmb IB IB VDD VDD sg13_hv_pmos w=9u l=2u                 $ 10 uA reference
xmr RG VSS IB VDD sg13_hv_pmos w=0.3u l=80u               $ about 2.5 Mohm into the ramp capacitor, class-AB current rises over 20 us
xcr VDD RG cap_cmim w=40u l=40u                           $ 2.4 pF, VDD-referenced so the mirrors follow the supply
xmroff RG EN VDD VDD sg13_hv_pmos w=1u l=0.4u
xmboff IB EN VDD VDD sg13_hv_pmos w=1u l=0.4u
xmrp1 RN RG VDD VDD sg13_hv_pmos w=9u l=2u                $ 10 uA into the NMOS replica
xmrp2 SD RG VDD VDD sg13_hv_pmos w=9u l=2u                $ 10 uA into the sink diode
xmsd SD SD VSS VSS sg13_hv_nmos w=1.5u l=2u              $ mirrors 10 uA into the PMOS replica
xmsnoff SD ENB VSS VSS sg13_hv_nmos w=1u l=0.45u

* PMOS REPLICA, FROM VDD
xmrpo RPA RPA VDD VDD sg13_hv_pmos w=20u l=0.5u ng=1      $ output PMOS over 40, 10 uA sets Iq near 400 uA
xmrpab VBP VBP RPA RPA sg13_hv_pmos w=4u l=1u             $ half of the floating PMOS at half its current
xmrps VBP SD VSS VSS sg13_hv_nmos w=1.5u l=2u             $ VSS-referenced sink, so VBP follows VDD

* NMOS REPLICA, FROM VSS
xmrno RNA RNA VSS VSS sg13_hv_nmos w=7u l=0.5u            $ output NMOS over 40
xmrnab RN RN RNA VSS sg13_hv_nmos w=2u l=1u               $ half of the floating NMOS at half its current

* PARK
xmpark PDRV EN VDD VDD sg13_hv_pmos w=10u l=0.4u         $ parks 1 pF of output gate within a few ns
xmnpark NDRV ENB VSS VSS sg13_hv_nmos w=10u l=0.45u
.ends output_stage
