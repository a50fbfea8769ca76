* core.sp : PTAT core block run over temperature
* ==============================================================================

.include benches/core_drive.inc

* ------------------------------------------------------------------------------
* Measurement replicas
* ------------------------------------------------------------------------------
* Controlled sources copy the core's node voltages and draw nothing from it,
* so the replicas also work on the extracted netlist.

* start-up injector at its own terminal voltages
ed_inj inj_d 0 xdut.pg    0 1
eg_inj inj_g 0 xdut.sense 0 1
es_inj inj_s 0 xdut.dr1   0 1
vinj   inj_d inj_dm 0
xinj   inj_dm inj_g inj_s 0 sg13_lv_nmos w=0.15u l=20u

* the same device off at VGS = 0 and VDS = 1.2 V
voff off_d 0 1.2
xoff off_d 0 0 0 sg13_lv_nmos w=0.15u l=20u

* R1 replica, 13 units at 1 V, for I = V_R1 / R1
vr1 r1rep_top 0 1
xq01 r1rep_top q01 0 rhigh w=2u l=11u
xq02 q01 q02 0 rhigh w=2u l=11u
xq03 q02 q03 0 rhigh w=2u l=11u
xq04 q03 q04 0 rhigh w=2u l=11u
xq05 q04 q05 0 rhigh w=2u l=11u
xq06 q05 q06 0 rhigh w=2u l=11u
xq07 q06 q07 0 rhigh w=2u l=11u
xq08 q07 q08 0 rhigh w=2u l=11u
xq09 q08 q09 0 rhigh w=2u l=11u
xq10 q09 q10 0 rhigh w=2u l=11u
xq11 q10 q11 0 rhigh w=2u l=11u
xq12 q11 q12 0 rhigh w=2u l=11u
xq13 q12 0   0 rhigh w=2u l=11u

.control
set wr_singlescale
set wr_vecnames
dc temp -40 125 1
let vr1 = v(xdut.r1top) - v(xdut.src)
let idd = -i(vsup)
wrdata core_sweep.txt vr1 v(tap_cold) v(tap_hot) v(xdut.src) v(xdut.dr1) v(xdut.ng) v(xdut.pg) v(xdut.c1) v(xdut.c2) v(xdut.vcas) v(xdut.pcas) v(xdut.h117) v(xdut.c150) v(nbias) v(xdut.sense) idd

* M1 and M2 drains over the sweep, in UT
let ut_sweep = 8.617333e-5 * (vector(166) - 40 + 273.15)
let m1_ut = (v(xdut.c1) - v(xdut.src)) / ut_sweep
let m2_ut = (v(xdut.c2) - v(xdut.r1top)) / ut_sweep
let pair_vds_ut_min = min(vecmin(m1_ut), vecmin(m2_ut))
echo "pair_vds_ut_min = $&pair_vds_ut_min"

* hot tap, 80 C over 27 C
meas dc hot_27 find v(tap_hot) at=27
meas dc hot_80 find v(tap_hot) at=80
let hot_ratio = hot_80 / hot_27
echo "hot_ratio = $&hot_ratio"

* start-up injection at 80 C, scaled to the process limit of 1 nA/um at 27 C
let iptat = -vr1 * i(vr1)
let iinj = i(vinj)
let ioff = -i(voff)
meas dc iinj_80  find iinj  at=80
meas dc iptat_80 find iptat at=80
meas dc ioff_27  find ioff  at=27
* the limit for the injector's 0.15 um width
let limit_scale = 0.15e-9 / ioff_27
if limit_scale < 1
  let limit_scale = 1
end
let injection_pct = 100 * abs(iinj_80) * limit_scale / iptat_80
echo "limit_scale = $&limit_scale"
echo "injection_pct = $&injection_pct"

* ------------------------------------------------------------------------------
* Taps at their trip temperatures over the supply
* ------------------------------------------------------------------------------
* 1.02 V lies below the supply monitor's worst falling threshold. One nested
* sweep steps the supply inside each temperature, so every point continues
* from the last.
dc vsup 1.02 1.32 0.3 temp -10 90 10
let low = v(tap_cold)[0]
let high = v(tap_cold)[1]
let cold_supply_pct = 100 * abs(low / high - 1)
let low = v(tap_hot)[18]
let high = v(tap_hot)[19]
let hot80_supply_pct = 100 * abs(low / high - 1)
let low = v(tap_hot)[20]
let high = v(tap_hot)[21]
let hot90_supply_pct = 100 * abs(low / high - 1)
let tap_supply_pct = cold_supply_pct
if hot80_supply_pct > tap_supply_pct
  let tap_supply_pct = hot80_supply_pct
end
if hot90_supply_pct > tap_supply_pct
  let tap_supply_pct = hot90_supply_pct
end
echo "cold_supply_pct = $&cold_supply_pct"
echo "hot80_supply_pct = $&hot80_supply_pct"
echo "hot90_supply_pct = $&hot90_supply_pct"
echo "tap_supply_pct = $&tap_supply_pct"

* ------------------------------------------------------------------------------
* Trim pull-downs
* ------------------------------------------------------------------------------
* Both buses at 0000, then both MSB pins left open with 1 GOhm to vdd, as a
* leaky pad. The pull-down must hold each pin low and the taps at 0000.
alter vtc3 dc = 0
alter vth3 dc = 0
op
let cold_0000 = v(tap_cold)
let hot_0000 = v(tap_hot)
set cold_0000 = $&cold_0000
set hot_0000 = $&hot_0000
alter vtc3 dc = {vdd}
alter vth3 dc = {vdd}
op
let pulldown_na = 1e9 * abs(@n.xdut.xbc3.xpd.nsg13_lv_nmos[ids])
echo "pulldown_na = $&pulldown_na"
alter rtc3 = 1e9
alter rth3 = 1e9
op
let open_pin_mv = 1000 * max(v(tc3), v(th3))
let open_cold_pct = 100 * abs(v(tap_cold) / $cold_0000 - 1)
let open_hot_pct = 100 * abs(v(tap_hot) / $hot_0000 - 1)
let open_tap_pct = max(open_cold_pct, open_hot_pct)
echo "open_pin_mv = $&open_pin_mv"
echo "open_tap_pct = $&open_tap_pct"
alter rtc3 = 1k
alter rth3 = 1k

* ------------------------------------------------------------------------------
* Saturation margins at 1.02 V and 90 C
* ------------------------------------------------------------------------------
* The headroom budget is set at the lowest falling supply threshold and the
* hot trip's decision temperature. A device below threshold must hold VDS of
* 4 UT, one above it VDSAT. Each margin is VDS less that bound, in mV.
alter vsup dc = 1.02
option temp = 90
op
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
