.include core.spice
.include bias.spice
.include cmbuf.spice
.include level_shift.spice
.include feedback.spice

.subckt mikora VDD VDDD VSS IN VREF OUT BIAS_EN_L AMP_EN_L CLAMP_L
xloops VDD VDD VDD VDD VDD VDD VDD VDD VDDD VSS IN VREF OUT OUT OUT OUT BIAS_EN_L AMP_EN_L CLAMP_L mikora_loops
.ends mikora

* The loop bench opens the feedback at RF_TOP and the Miller loops at INNER and OUTER.
* The supply-path bench feeds each block from its own supply pin.
.subckt mikora_loops VDD_BIAS VDD_IN VDD_DRV VDD_OUT VDD_CM VDD_SHIFT VDD_SWITCH VDD_CLAMP VDDD VSS
+ IN VREF OUT RF_TOP INNER OUTER BIAS_EN_L AMP_EN_L CLAMP_L
xshift VDD_SHIFT VDDD VSS BIAS_EN_L AMP_EN_L CLAMP_L BIAS_EN BIAS_ENB AMP_EN AMP_ENB CLAMP CLAMPB level_shift
xbias VDD_BIAS VSS BIAS_EN BIAS_ENB IB_IN IB_DRV IB_AB IB_CM bias
xcore VDD_IN VDD_DRV VDD_OUT VSS AMP_EN AMP_ENB IB_IN IB_DRV IB_AB VREF INN OUT INNER OUTER core
xcmbuf VDD_CM VSS AMP_EN AMP_ENB IB_CM VREF VCMB cmbuf

* GAIN RESISTORS AND FEEDBACK SWITCHES
xfeedback IN RF_TOP INN AMP_EN AMP_ENB VDD_SWITCH VSS feedback

* OUTPUT CLAMP
xclamp_n OUT CLAMP VCMB VSS sg13_hv_nmos w=12u l=0.45u ng=4      $ under 300 ohm with the PMOS, 1.3 to 1.7 V
xclamp_p OUT CLAMPB VCMB VDD_CLAMP sg13_hv_pmos w=24u l=0.4u ng=8

* REFERENCE FILTER
xcref VREF VSS cap_cmim w=115u l=115u                           $ 20 pF against the 10 kohm feed

* WIRE LOADS
xwout OUT VSS cparasitic c=300f
xwin IN VSS cparasitic c=100f
xwinn INN VSS cparasitic c=50f
xwvref VREF VSS cparasitic c=100f
xwcmb VCMB VSS cparasitic c=100f
.ends mikora_loops
