.subckt feedback IN RF_TOP INN EN ENB VDD VSS

* GAIN RESISTORS
* Rin and Rf are four 2.5 kohm units each, interleaved in the layout.
xrin1 IN RI1 VSS rppd w=2u l=19u
xrf1 RF_TOP RF1 VSS rppd w=2u l=19u
xrin2 RI1 RI2 VSS rppd w=2u l=19u
xrf2 RF1 RF2 VSS rppd w=2u l=19u
xrin3 RI2 RI3 VSS rppd w=2u l=19u
xrf3 RF2 RF3 VSS rppd w=2u l=19u
xrin4 RI3 RIN VSS rppd w=2u l=19u
xrf4 RF3 RFB VSS rppd w=2u l=19u

* FEEDBACK SWITCHES
* Both resistors are cut from INN while the amplifier is off, so a DAC that sleeps
* at 0 V cannot drain the coupling capacitor through Rf and Rin. The two switches
* match, so the gain stays at exactly Rf/Rin.
xswin_n RIN EN INN VSS sg13_hv_nmos w=12u l=0.45u ng=4
xswin_p RIN ENB INN VDD sg13_hv_pmos w=24u l=0.4u ng=8
xswf_n RFB EN INN VSS sg13_hv_nmos w=12u l=0.45u ng=4
xswf_p RFB ENB INN VDD sg13_hv_pmos w=24u l=0.4u ng=8
.ends feedback
