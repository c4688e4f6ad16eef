bias start-up with its loads

.include ../circuits/bias.spice

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vblock vdd vdd_block 0

* ENABLE
* The dc sources hold EN high for the first operating point and are zeroed before the transient.
ven_edge en_edge 0 pwl(0 0 1u 0 1.001u {vdd})
ven_dc en_drive en_edge {vdd}
ren en_drive en 1k
venb_edge enb_edge 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
venb_dc enb_drive enb_edge {-vdd}
renb enb_drive enb 1k

xbias vdd_block 0 en enb ib_in ib_drv ib_ab ib_cm bias

* LOADS
xload_in ib_in ib_in vdd vdd sg13_hv_pmos w=9u l=2u
xload_drv ib_drv ib_drv vdd vdd sg13_hv_pmos w=9u l=2u
xload_ab ib_ab ib_ab vdd vdd sg13_hv_pmos w=9u l=2u
xload_cm ib_cm ib_cm vdd vdd sg13_hv_pmos w=9u l=2u
xwire_in ib_in 0 cparasitic c=0.2p
xwire_drv ib_drv 0 cparasitic c=0.2p
xwire_ab ib_ab 0 cparasitic c=0.2p
xwire_cm ib_cm 0 cparasitic c=0.2p

.control
op
let ifinal = @n.xbias.xmref.nsg13_hv_nmos[ids]
let ibias_ua = ifinal * 1e6
let ivdd = i(vblock) * 1e6
let vhalf = v(vdd) / 2
set ifinal = $&ifinal
set vhalf = $&vhalf
.include bias_check.inc

if live
  echo "ivdd_ua = $&ivdd"

  alter ven_dc 0
  alter venb_dc 0
  save v(en) i(vblock) @n.xbias.xmref.nsg13_hv_nmos[ids]
  tran 5n 30u 0 10n

  meas tran t_enable when v(en)=$vhalf rise=1
  meas tran ioff avg i(vblock) from=0.2u to=0.95u
  let ioff_na = ioff * 1e9
  echo "ioff_na = $&ioff_na"
  echo "bias_final = $ifinal"
  set wr_singlescale
  set wr_vecnames
  let iref = @n.xbias.xmref.nsg13_hv_nmos[ids]
  wrdata startup.txt iref
end
.endc

.end
