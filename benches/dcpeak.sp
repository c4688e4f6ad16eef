output at its 25 mA DC peaks on 3.0 V: headroom, crossover current and loop margins

.include ../circuits/mikora.spice
.include board.inc
.param vdd=3.0 vddd=1.2
.param input=1.5 nudge=0

* SUPPLY
* A corner's own supply overrides vdd, so make dcpeak holds it at 3.0 V with --at.
vsupply source 0 {vdd}
xfeed source vdd supply_feed_dc
vvddd vddd 0 {vddd}

* RUN STATE
vbias_en bias_en_l 0 {vddd}
vamp_en amp_en_l 0 {vddd}
vclamp clamp_l 0 0

* REFERENCE AND DAC
* IN at 0.7 V drives OUT to 2.3 V, where the PMOS sources 25 mA into the 32 ohm, and
* IN at 2.3 V has the NMOS sink it.
vref_source ref_source 0 1.5
rref ref_source vref 10k
vdac dac 0 {input}
rdac dac in 50

* PROBES
* The Tian probe of the loop bench, at RF_TOP and at the inner Miller return, with the
* outer Miller return held.
xdut vdd vdd vdd vdd vdd vdd vdd vdd vddd 0 in vref out rf_top inner outer bias_en_l amp_en_l clamp_l mikora_loops
vrf out rf_top dc 0 ac 0
irf 0 out dc 0 ac 0
vinner out inner dc 0 ac 0
iinner 0 out dc 0 ac 0
vouter out outer dc 0 ac 0

* LOAD
* 32 ohm to mid-rail with no coupling capacitor, and the cable. For 200 pF alone the
* 32 ohm opens and iload carries the same DC current.
vmid mid 0 1.5
rload out mid 32
iload out mid dc 0
ccable out 0 200p

* START
* Newton from zero finds no operating point at some corners, so it starts near each
* case's own, moved by nudge when a start fails.
.nodeset v(out)={3 - input} v(xdut.inn)=1.5
.nodeset v(xdut.xcore.x)={1.0 + nudge} v(xdut.xcore.pdrv)={vdd - 0.75 + nudge} v(xdut.xcore.ndrv)={0.7 + nudge}
.nodeset v(xdut.xcore.xdrv.csp)={vdd - 0.3} v(xdut.xcore.csn)=0.3

.control
set wr_singlescale
set wr_vecnames
set cases = ( idle source sink )

foreach level 1.5 0.7 2.3
  set case = $cases[1]
  shift cases
  foreach number 1 2
    set load = load
    if $number = 2
      set load = cap
    end

    * OPERATING POINT
    * Whether Newton converges here changes from start to start, and where it fails
    * ngspice falls back to 10 us of transient, which leaves the ramp capacitor and the
    * sink filter charging. Starts are tried in turn until one gives a settled point
    * with a live bias, OUT at VREF less the input's swing and, at idle, the output pair on.
    set found = 0
    foreach nudge 0 -0.06 0.03 -0.03 0.06
      if $found = 0
        alterparam input = $level
        alterparam nudge = $nudge
        reset
        if $number = 2
          alter rload = 100meg
          alter iload = $load_a
        end
        op
        let ibias_ua = @n.xdut.xbias.xmref.nsg13_hv_nmos[ids] * 1e6
        let pmos_ua = @n.xdut.xcore.xout.xmp.nsg13_hv_pmos[ids] * 1e6
        let nmos_ua = @n.xdut.xcore.xout.xmn.nsg13_hv_nmos[ids] * 1e6
        let ramp_na = abs(@n.xdut.xcore.xout.xmr.nsg13_hv_pmos[ids]) * 1e9
        let filter_na = abs(@n.xdut.xcore.xdrv.xmrf.nsg13_hv_nmos[ids]) * 1e9
        let out_error_mv = abs(v(out) - (3 - $level)) * 1e3
        let live = (ibias_ua gt 5) and (ibias_ua lt 15) and (out_error_mv lt 20)
        let live = live and (ramp_na lt 1) and (filter_na lt 1)
        if $level = 1.5
          let live = live and (pmos_ua gt 100) and (nmos_ua gt 100)
        end
        if live
          set found = 1
        end
      end
    end
    if $found = 0
      * No row reads this bench, so a void point must fail the run itself.
      echo "Error: no start gave a settled, live point for $case into $load"
    end

    if $number = 1
      * HEADROOM
      let load_ma = i(vmid) * 1e3
      let mp_v = @n.xdut.xcore.xout.xmp.nsg13_hv_pmos[vds] - @n.xdut.xcore.xout.xmp.nsg13_hv_pmos[vdss]
      let mn_v = @n.xdut.xcore.xout.xmn.nsg13_hv_nmos[vds] - @n.xdut.xcore.xout.xmn.nsg13_hv_nmos[vdss]
      let mcp_v = @n.xdut.xcore.xdrv.xmcp.nsg13_hv_pmos[vds] - @n.xdut.xcore.xdrv.xmcp.nsg13_hv_pmos[vdss]
      let mcn_v = @n.xdut.xcore.xdrv.xmcn.nsg13_hv_nmos[vds] - @n.xdut.xcore.xdrv.xmcn.nsg13_hv_nmos[vdss]
      let mtail_v = @n.xdut.xcore.xin.xmtail.nsg13_hv_pmos[vds] - @n.xdut.xcore.xin.xmtail.nsg13_hv_pmos[vdss]
      let pdrv_v = v(xdut.xcore.pdrv)
      let ndrv_v = v(xdut.xcore.ndrv)
      echo "ibias_{$case}_ua = $&ibias_ua"
      echo "out_error_{$case}_mv = $&out_error_mv"
      echo "load_{$case}_ma = $&load_ma"
      echo "xmp_{$case}_ua = $&pmos_ua"
      echo "xmn_{$case}_ua = $&nmos_ua"
      echo "xmp_{$case}_margin_v = $&mp_v"
      echo "xmn_{$case}_margin_v = $&mn_v"
      echo "xmcp_{$case}_margin_v = $&mcp_v"
      echo "xmcn_{$case}_margin_v = $&mcn_v"
      echo "xmtail_{$case}_margin_v = $&mtail_v"
      echo "pdrv_{$case}_v = $&pdrv_v"
      echo "ndrv_{$case}_v = $&ndrv_v"

      * CROSSOVER SHARE
      * The device that is not driving keeps the smaller share of its idle current.
      if $level = 1.5
        set pmos_idle_ua = $&pmos_ua
        set nmos_idle_ua = $&nmos_ua
      else
        let share_pct = 100 * pmos_ua / $pmos_idle_ua
        let nmos_share_pct = 100 * nmos_ua / $nmos_idle_ua
        if nmos_share_pct lt share_pct
          let share_pct = nmos_share_pct
        end
        echo "crossover_{$case}_pct = $&share_pct"
      end

      * For 200 pF alone the 32 ohm opens and iload draws the same DC current.
      let load_a = i(vmid)
      set load_a = $&load_a
      set out_v = "$&v(out)"
    else
      let moved_mv = abs(v(out) - $out_v) * 1e3
      echo "moved_{$case}_mv = $&moved_mv"
    end

    * LOOP GAINS
    set tag = {$case}_{$load}
    .include tian_probe.inc
  end
end
.endc

.end
