* SUPPLY FEED
* The 3 ohm across the bond inductance keeps each 1 MHz edge from ringing
* against the on-chip capacitance for hundreds of time points.
.subckt supply_feed SOURCE VDD
rfeed SOURCE FEED 0.2
lfeed FEED VDD 1n
rdamp FEED VDD 3
.ends supply_feed

* The AC and operating-point benches leave out the bond inductance, which matters only
* above 100 MHz. Its zero-volt branch beside 3 ohm left Newton with no operating
* point at some corners.
.subckt supply_feed_dc SOURCE VDD
rfeed SOURCE VDD 0.2
.ends supply_feed_dc

* HEADPHONE
* 32 ohm and 50 uH with the 0.63 ohm shunt (Q of 2 at 1 kHz), 200 pF of cable,
* all behind the 220 uF coupling capacitor.
.subckt headphone OUT LOAD
ccouple OUT LOAD 220u
ccable LOAD 0 200p
rvoice LOAD COIL 32
lvoice COIL 0 50u
rshunt COIL 0 0.63
.ends headphone

* LOGIC PINS
* EN, RST_N and CLK come through 50 ohm with ns edges, as from the MCU's pads.
.subckt logic_pins VDDD EN RST_N CLK params: t_enable=5u t_disable=1
vclk CLK_SOURCE 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
rclk CLK_SOURCE CLK 50
vrst RST_SOURCE 0 pwl(0 0 2.3u 0 2.305u {vddd})
rrst RST_SOURCE RST_N 50
ven EN_SOURCE 0 pwl(0 0 {t_enable} 0 {t_enable + 2n} {vddd} {t_disable} {vddd} {t_disable + 2n} 0)
ren EN_SOURCE EN 50
.ends logic_pins
