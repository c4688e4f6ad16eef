* MODEL IN THE MACRO'S CLOSED LOOP
* VREF is clean and the DAC is ideal behind 50 ohm, so the only paths from the supply
* are the model's own. The deck that includes this sets vdd, peak and tone, and
* model/fit.py writes the card into the run folder.
.include mikora_card.inc
.include ../circuits/feedback.spice

* SUPPLY
vsupply source 0 dc {vdd} ac 1
xfeed source vdd supply_feed_dc

* REFERENCE AND DAC
* The DAC holds the tone's peak until 10 us, so the coupling capacitor, preset to
* mid-rail, starts near the tone's steady state.
vref vref 0 1.5
vmid mid 0 1.5
vtone tone mid sin(0 {peak} {tone} 10u 0 90)
vhold dac tone pulse({-peak} 0 10u 1n 1n 1 2)
rdac dac in 50

* GAIN NETWORK AND AMPLIFIER
* Rin, Rf and the feedback switches are the macro's own, because the switches'
* on-resistance sets the THD at 10 mW. Their gates and PMOS body sit on a quiet copy of
* VDD, since the model's path at INN already holds their supply path.
vquiet quiet 0 {vdd}
vamp_enb amp_enb 0 0
xfeedback in out inn quiet amp_enb quiet 0 feedback
namp vref inn out vdd 0 mikora

xload out load headphone
