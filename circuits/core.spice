.include input_stage.spice
.include driver_stack.spice
.include output_stage.spice

* Each block keeps its own supply pin, so the supply-path bench can ripple one at a time.
.subckt core VDD_IN VDD_DRV VDD_OUT VSS EN ENB IB_IN IB_DRV IB_AB INP INN OUT INNER OUTER
xin VDD_IN VSS EN ENB IB_IN INP INN X input_stage
xdrv VDD_DRV VSS EN ENB IB_DRV X PDRV NDRV CSN driver_stack
xout VDD_OUT VSS EN ENB IB_AB PDRV NDRV OUT output_stage

* NESTED MILLER
* Both capacitors return to nodes referenced to VSS. An inner capacitor into the PMOS
* cascode's source carried the supply ripple into the stack at 1 MHz.
xcm1 X OUTER cap_cmim w=68u l=68u                           $ 7 pF, outer loop crosses near 0.6 MHz
xcm2 CSN INNER cap_cmim w=37u l=37u                         $ 2 pF, inner loop into the NMOS cascode source
.ends core
