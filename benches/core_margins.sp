* core_margins.sp : saturation margins of the core at 1.02 V and 90 C
* ==============================================================================

.include benches/core_drive.inc

.control
* ------------------------------------------------------------------------------
* Saturation margins at 1.02 V and 90 C
* ------------------------------------------------------------------------------
* The headroom budget is set at the lowest falling supply threshold and the
* hot trip's decision temperature. A device below threshold must hold VDS of
* 4 UT, one above it VDSAT. Each margin is VDS less that bound, in mV.
* A one-point temperature sweep sets 90 C, because the deck runs at every
* corner's own temperature otherwise.
alter vsup dc = 1.02
dc temp 90 90 1
let ut = 8.617333e-5 * (273.15 + 90)
let sat_margin_min_mv = 1000
echo "device  id_na  vgs_mv  vth_mv  vds_mv  vdsat_mv  vds_ut  margin_mv"
foreach dev xm1 xm2a xc1 xc2
  let id = abs(@n.xdut.{$dev}.nsg13_lv_nmos[ids]) * 1e9
  let vgs = abs(@n.xdut.{$dev}.nsg13_lv_nmos[vgs])
  let vth = abs(@n.xdut.{$dev}.nsg13_lv_nmos[vth])
  let vds = abs(@n.xdut.{$dev}.nsg13_lv_nmos[vds])
  let vdsat = abs(@n.xdut.{$dev}.nsg13_lv_nmos[vdss])
  if vgs < vth
    let vdsat = 4 * ut
  end
  let margin = 1000 * (vds - vdsat)
  let vds_ut = vds / ut
  let vgs = 1000 * vgs
  let vth = 1000 * vth
  let vds = 1000 * vds
  let vdsat = 1000 * vdsat
  echo "$dev  $&id  $&vgs  $&vth  $&vds  $&vdsat  $&vds_ut  $&margin"
  if margin < sat_margin_min_mv
    let sat_margin_min_mv = margin
    set sat_margin_device = $dev
  end
end
foreach dev xm3 xp3 xm4 xp4 xm5h xp5h
  let id = abs(@n.xdut.{$dev}.nsg13_lv_pmos[ids]) * 1e9
  let vgs = abs(@n.xdut.{$dev}.nsg13_lv_pmos[vgs])
  let vth = abs(@n.xdut.{$dev}.nsg13_lv_pmos[vth])
  let vds = abs(@n.xdut.{$dev}.nsg13_lv_pmos[vds])
  let vdsat = abs(@n.xdut.{$dev}.nsg13_lv_pmos[vdss])
  let vov = 1000 * (vgs - vth)
  if vgs < vth
    let vdsat = 4 * ut
  end
  let margin = 1000 * (vds - vdsat)
  let vds_ut = vds / ut
  let vgs = 1000 * vgs
  let vth = 1000 * vth
  let vds = 1000 * vds
  let vdsat = 1000 * vdsat
  echo "$dev  $&id  $&vgs  $&vth  $&vds  $&vdsat  $&vds_ut  $&margin  overdrive $&vov"
  if margin < sat_margin_min_mv
    let sat_margin_min_mv = margin
    set sat_margin_device = $dev
  end
end

* The cold string's output may leave saturation when hot (its top sits near
* 0.7 V at 90 C), and the bias mirrors only set cascode and sink levels, so
* they are printed but kept out of the smallest margin.
foreach dev xm5c xp5c xm6 xm7 xm8 xp8
  let id = abs(@n.xdut.{$dev}.nsg13_lv_pmos[ids]) * 1e9
  let vgs = abs(@n.xdut.{$dev}.nsg13_lv_pmos[vgs])
  let vth = abs(@n.xdut.{$dev}.nsg13_lv_pmos[vth])
  let vds = abs(@n.xdut.{$dev}.nsg13_lv_pmos[vds])
  let vdsat = abs(@n.xdut.{$dev}.nsg13_lv_pmos[vdss])
  let vov = 1000 * (vgs - vth)
  if vgs < vth
    let vdsat = 4 * ut
  end
  let margin = 1000 * (vds - vdsat)
  let vds_ut = vds / ut
  let vgs = 1000 * vgs
  let vth = 1000 * vth
  let vds = 1000 * vds
  let vdsat = 1000 * vdsat
  echo "$dev  $&id  $&vgs  $&vth  $&vds  $&vdsat  $&vds_ut  $&margin  overdrive $&vov"
end
foreach dev xcb xcb1 xsf xsk
  let id = abs(@n.xdut.{$dev}.nsg13_lv_nmos[ids]) * 1e9
  let vgs = abs(@n.xdut.{$dev}.nsg13_lv_nmos[vgs])
  let vth = abs(@n.xdut.{$dev}.nsg13_lv_nmos[vth])
  let vds = abs(@n.xdut.{$dev}.nsg13_lv_nmos[vds])
  let vdsat = abs(@n.xdut.{$dev}.nsg13_lv_nmos[vdss])
  if vgs < vth
    let vdsat = 4 * ut
  end
  let margin = 1000 * (vds - vdsat)
  let vds_ut = vds / ut
  let vgs = 1000 * vgs
  let vth = 1000 * vth
  let vds = 1000 * vds
  let vdsat = 1000 * vdsat
  echo "$dev  $&id  $&vgs  $&vth  $&vds  $&vdsat  $&vds_ut  $&margin"
end
echo "sat_margin_device $sat_margin_device"
echo "sat_margin_min_mv = $&sat_margin_min_mv"
.endc
.end
