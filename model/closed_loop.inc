* MODEL IN THE MACRO'S CLOSED LOOP
* Rin and Rf are ideal, VREF is clean and the DAC is ideal behind 50 ohm, so the only
* paths from the supply are the model's own. The deck that includes this sets vdd,
* peak and tone; model/fit.py writes the card into the run folder.
.include mikora_card.inc

* SUPPLY
vsupply source 0 dc {vdd} ac 1
xfeed source vdd supply_feed_dc

* REFERENCE AND DAC
* The DAC holds the tone's peak until 10 us, so the coupling capacitor, preset to
* mid-rail, needs no settling; the window starts 10 us later.
vref vref 0 1.5
vmid mid 0 1.5
vtone tone mid sin(0 {peak} {tone} 10u 0 90)
vhold dac tone pulse({-peak} 0 10u 1n 1n 1 2)
rdac dac in 50

* GAIN RESISTORS AND AMPLIFIER
rin in inn 10k
rf out inn 10k
namp vref inn out vdd 0 mikora

xload out load headphone
