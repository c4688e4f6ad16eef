.subckt bias VDD VSS EN ENB IB_IN IB_DRV IB_AB IB_CM

* PMOS MIRROR
xmp_ref cgate pgate VDD VDD sg13_hv_pmos w=2u l=4u            $ 2:1 mirror puts 10 uA in the xmref branch
xmp_diode pgate pgate VDD VDD sg13_hv_pmos w=1u l=4u         $ 5 uA in the resistor branch

* BETA MULTIPLIER
* The drop across xrcasc biases the cascodes, so the mirror drains sit one overdrive
* above VSS at every corner and the outputs copy xmref's drain voltage.
xrcasc cgate ngate VSS rppd w=1u l=40u b=3                   $ 10 uA across it lifts the cascode gates one overdrive
xmcasc_ref ngate cgate ref_drain VSS sg13_hv_nmos w=4u l=1u
xmref ref_drain ngate VSS VSS sg13_hv_nmos w=4u l=2u         $ 10 uA reference, read by the benches
xmwide wide_drain ngate res_top VSS sg13_hv_nmos w=16u l=2u ng=4   $ 4 times xmref at half its current
xmcasc_wide pgate cgate wide_drain VSS sg13_hv_nmos w=16u l=1u ng=4 $ holds xmwide's drain, so the current follows VDD ten times less
xrset res_top VSS VSS rppd w=1u l=34u b=3                   $ sets 10 uA at typical

* OUTPUTS
* Plain mirrors, no cascode: with cascoded outputs Newton found no operating point
* of the whole macro at ss below 3.6 V. The pins sit near VDD - 1.1 V, so each
* output runs some 5% above xmref.
xmout_in IB_IN ngate VSS VSS sg13_hv_nmos w=4u l=2u
xmout_drv IB_DRV ngate VSS VSS sg13_hv_nmos w=4u l=2u
xmout_ab IB_AB ngate VSS VSS sg13_hv_nmos w=4u l=2u
xmout_cm IB_CM ngate VSS VSS sg13_hv_nmos w=4u l=2u

* START-UP
* xmstart lifts cgate and ngate only while pgate sits a PMOS threshold above cgate. That
* holds in the zero-current state, and never while running, where the gap stays under 0.7 V.
xmstart start_drain cgate pgate VDD sg13_hv_pmos w=0.5u l=4u  $ weak, off by 0.3 V or more while running
xmstart_enable start_drain EN cgate VSS sg13_hv_nmos w=0.5u l=1u

* ENABLE
xmoff_p pgate EN VDD VDD sg13_hv_pmos w=1u l=0.5u
xmoff_n ngate ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
xmoff_c cgate ENB VSS VSS sg13_hv_nmos w=1u l=0.5u

.ends
