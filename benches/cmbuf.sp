Common-mode buffer: loop gain with the clamp and output load, drive and power-down

.include ../circuits/cmbuf.spice

.param vdd=3.3

* SUPPLY AND ENABLE
vsupply vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
iib ib 0 10u

* REFERENCE
vref_source ref_source 0 1.5 ac 1
rref ref_source vref 10k
xref_cap vref 0 cap_cmim w=115u l=115u $ 20 pF

xcmbuf vdd 0 en enb ib vref vcmb cmbuf

* CLAMP OF THE TOP LEVEL
* Held on, as in SETTLE. At most 290 ohm for 1.3 to 1.7 V at slow, 3.0 V.
xclamp_n out vdd vcmb 0 sg13_hv_nmos w=12u l=0.45u ng=4
xclamp_p out 0 vcmb vdd sg13_hv_pmos w=24u l=0.4u ng=8

* OUTPUT LOAD
* The amplifier's own output stage is left out, as when it is parked.
ccouple out speaker 220u
rspeaker speaker coil 32
lcoil coil 0 50u
rcoil coil 0 0.63
ccable speaker 0 200p

* DRIVE AND LEAKAGE TESTS
* Both idle during the loop gain run (0 A and 1 Tohm).
iload vcmb 0 0
rtest vcmb test 1e12
vtest test 0 1.5

.control
save v(vcmb) v(vref) v(vdd) i(vsupply) i(vtest) @n.xcmbuf.xtail.nsg13_hv_nmos[ids]

* OPERATING POINT
op
let ibias_ua = @n.xcmbuf.xtail.nsg13_hv_nmos[ids]*1e6
.include bias_check.inc
if not live
  quit
end

* IB's 10 uA is drawn through xdiode and belongs to the bias block
let iq_ua = -i(vsupply)*1e6-10
let offset_mv = (v(vcmb)-v(vref))*1e3
echo "iq_ua = $&iq_ua"
echo "offset_mv = $&offset_mv"
set vdd_level = $&v(vdd)

* LOOP GAIN
* The inverting input is tied to VCMB inside the cell, so the loop gain is
* taken from the follower's closed-loop response as H/(1-H). This holds
* while the pair answers the input difference alone. A break at the
* inverting input, run on a copy of the cell with that gate brought out,
* agreed within 0.2 dB and 0.6 degrees from 1 Hz to 30 MHz at all three
* corners, and within 0.5 dB on the gain margin. Below 1 Hz the estimate
* drifts with the common-mode gain of the pair, where the loop gain is
* above 25 dB and far from any crossing.
set wr_singlescale
set wr_vecnames
ac dec 40 10m 1g
let closed = v(vcmb)/v(vref)
let loop = closed/(1-closed)
wrdata cmbuf_loop.txt loop

* DRIVE
* 200 uA out of and into VCMB with the clamp on, reported as VCMB - VREF
alter iload dc = 200u
op
let source_mv = (v(vcmb)-v(vref))*1e3
echo "source_mv = $&source_mv"
alter iload dc = -200u
op
let sink_mv = (v(vcmb)-v(vref))*1e3
echo "sink_mv = $&sink_mv"
alter iload dc = 0

* POWER-DOWN
* Bias block off too, so IB carries nothing. VCMB is pulled to 1.3 V and
* 1.7 V through 1 kohm, and the current it takes is leakage.
alter ven dc = 0
alter venb dc = $vdd_level
alter iib dc = 0
alter rtest = 1k
alter vtest dc = 1.3
op
let ioff_ua = -i(vsupply)*1e6
let leak_low_na = i(vtest)*1e9
echo "ioff_ua = $&ioff_ua"
echo "leak_low_na = $&leak_low_na"
alter vtest dc = 1.7
op
let leak_high_na = i(vtest)*1e9
echo "leak_high_na = $&leak_high_na"
.endc
.end
