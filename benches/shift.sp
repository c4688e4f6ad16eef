Level shifters driven by the wake-up sequencer

.include ../circuits/level_shift.spice
.include sequencer.inc

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* CLOCK, RESET AND ENABLE
* CLK rises on every whole microsecond and EN rises 50 ns after one of those edges.
vclk clk_source 0 pulse(0 {vddd} 0 5n 5n 495n 1u)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 3.3u 0 3.305u {vddd})
rrst rst_source rst_n 50
ven en_source 0 pwl(0 0 10.05u 0 10.052u {vddd})
ren en_source en 50

* SEQUENCER AND SHIFTERS
xseq vddd 0 en rst_n clk bias_en_l amp_en_l clamp_l ready sequencer
xshift vdd vddd 0 bias_en_l amp_en_l clamp_l bias_en bias_enb amp_en amp_enb clamp clampb level_shift
cbias bias_en 0 0.5p
cbiasb bias_enb 0 0.5p
camp amp_en 0 0.5p
campb amp_enb 0 0.5p
cclamp clamp 0 0.5p
cclampb clampb 0 0.5p

* VDDD ABSENT
* This copy has no VDDD and no inputs, and its latches start in the ON state,
* the one the leakers must undo.
vdd_dark vdd_dark 0 {vdd}
xdark vdd_dark 0 0 0 0 0 dark_bias_en dark_bias_enb dark_amp_en dark_amp_enb dark_clamp dark_clampb level_shift
cdbias dark_bias_en 0 0.5p
cdbiasb dark_bias_enb 0 0.5p
cdamp dark_amp_en 0 0.5p
cdampb dark_amp_enb 0 0.5p
cdclamp dark_clamp 0 0.5p
cdclampb dark_clampb 0 0.5p
.ic v(xdark.xbias.x)={vdd} v(xdark.xbias.xb)=0 v(xdark.xamp.x)={vdd} v(xdark.xamp.xb)=0
.ic v(xdark.xclamp.x)=0 v(xdark.xclamp.xb)={vdd}

.control
save v(en) v(bias_en) v(amp_en) v(clamp) i(vdd) v(dark_bias_en) v(dark_amp_en) v(dark_clamp) i(vdd_dark)
tran 10n 120u

* DELAYS FROM EN
let half_vdd = @vdd[dc] / 2
let half_vddd = @vddd[dc] / 2
meas tran en_to_bias_en_s trig v(en) val=$&half_vddd rise=1 targ v(bias_en) val=$&half_vdd rise=1
meas tran en_to_amp_en_s trig v(en) val=$&half_vddd rise=1 targ v(amp_en) val=$&half_vdd rise=1
meas tran en_to_clamp_s trig v(en) val=$&half_vddd rise=1 targ v(clamp) val=$&half_vdd fall=1
let t_bias_en_us = en_to_bias_en_s * 1e6
let t_amp_en_us = en_to_amp_en_s * 1e6
let t_clamp_us = en_to_clamp_s * 1e6
echo "t_bias_en_us = $&t_bias_en_us"
echo "t_amp_en_us = $&t_amp_en_us"
echo "t_clamp_us = $&t_clamp_us"

* SUPPLY CURRENT, OFF BEFORE EN AND IN RUN
meas tran vdd_off_a avg i(vdd) from=5u to=9.5u
meas tran vdd_run_a avg i(vdd) from=110u to=119u
let ioff_na = -vdd_off_a * 1e9
let irun_ua = -vdd_run_a * 1e6
echo "ioff_na = $&ioff_na"
echo "irun_ua = $&irun_ua"

* VDDD ABSENT
meas tran dark_bias_en_v find v(dark_bias_en) at=9.5u
meas tran dark_amp_en_v find v(dark_amp_en) at=9.5u
meas tran dark_clamp_v find v(dark_clamp) at=9.5u
meas tran dark_bias_off_s when v(dark_bias_en)=$&half_vdd fall=1
meas tran dark_amp_off_s when v(dark_amp_en)=$&half_vdd fall=1
meas tran dark_clamp_off_s when v(dark_clamp)=$&half_vdd rise=1
meas tran vdd_dark_a avg i(vdd_dark) from=5u to=9.5u
let dark_off_ns = max(dark_bias_off_s, max(dark_amp_off_s, dark_clamp_off_s)) * 1e9
let idark_na = -vdd_dark_a * 1e9
echo "dark_off_ns = $&dark_off_ns"
echo "idark_na = $&idark_na"
.endc
.end
