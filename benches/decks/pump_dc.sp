* pump current per code, up/down matching over the output window and power, fed from the bias block
.include header.spice
.include cells.spice
.include params.spice

* SUPPLIES: the pump on its own source, for its power
Vdd vdd 0 {vdd}
Vddcp vddcp 0 {vdd}

* BIAS, RECEIVING DIODES
Xbias vdd 0 vdd vsel0 vsel1 ib_vco ib_buf ib_div ib_cp vvar1 vvar2 vvar3 vlo vmid vhi vset bias
Vs0 vsel0 0 0
Vs1 vsel1 0 0
XLV ib_vco ib_vco 0 0 sg13_lv_nmos w=16u l=1u ng=4
XLB ib_buf ib_buf 0 0 sg13_lv_nmos w=16u l=1u ng=4
XLD ib_div ib_div 0 0 sg13_lv_nmos w=16u l=1u ng=4

* PUMP, OUTPUT HELD
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vf force 0 0
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 0
Vicp4 icp4 0 0
Vout out 0 {out}
Xcp up upb dn dnb out c1 ib_cp icp0 icp1 icp2 icp3 icp4 force vset vddcp 0 cp
Cc1 c1 0 1p

.csparam supply={vdd}
.csparam held={out}

.control
* CODE 0, EACH LEG ALONE AND CODE 31; THE OUTPUT WINDOW AT 0, 16 AND 31
foreach code 0 1 2 4 8 16 31
  foreach bit 0 1 2 3 4
    let level = supply * (floor($code / 2 ^ $bit) % 2)
    alter vicp$bit dc = level
  end

  alter vup dc = supply
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = supply
  op
  let iup_$code = i(vout) * 1e6
  print iup_$code

  alter vup dc = 0
  alter vupb dc = supply
  alter vdn dc = supply
  alter vdnb dc = 0
  op
  let idn_$code = -i(vout) * 1e6
  print idn_$code

  if $code = 0 | $code = 16 | $code = 31
    alter vup dc = supply
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = supply
    dc vout 0.25 0.9 0.01
    wrdata sweep_up_{$code}.txt i(vout)

    alter vup dc = 0
    alter vupb dc = supply
    alter vdn dc = supply
    alter vdnb dc = 0
    dc vout 0.25 0.9 0.01
    wrdata sweep_dn_{$code}.txt -i(vout)
  end
end

* POWER, IDLE AT CODE 16
alter vout dc = held
alter vup dc = 0
alter vupb dc = supply
alter vdn dc = 0
alter vdnb dc = supply
foreach bit 0 1 2 3
  alter vicp$bit dc = 0
end
alter vicp4 dc = supply
op
let cp_power_mw = -i(vddcp) * supply * 1e3
print cp_power_mw
.endc
.end
