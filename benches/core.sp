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
* Both buses at 0000, then every pin left open with 1 GOhm to vdd, as a leaky
* pad. The pull-downs must hold each pin low and the taps at 0000. The
* pull-down current is read from the pin's own source, so the run also works
* on the extracted core.
foreach pin vtc0 vtc1 vtc2 vtc3 vth0 vth1 vth2 vth3
  alter $pin dc = 0
end
op
let cold_0000 = v(tap_cold)
let hot_0000 = v(tap_hot)
set cold_0000 = $&cold_0000
set hot_0000 = $&hot_0000
alter vtc3 dc = {vdd}
op
let pulldown_na = 1e9 * abs(i(vtc3))
echo "pulldown_na = $&pulldown_na"
foreach pin vtc0 vtc1 vtc2 vtc3 vth0 vth1 vth2 vth3
  alter $pin dc = {vdd}
end
foreach leak rtc0 rtc1 rtc2 rtc3 rth0 rth1 rth2 rth3
  alter $leak = 1e9
end
op
let open_pin_v = max(max(max(v(tc0), v(tc1)), max(v(tc2), v(tc3))), max(max(v(th0), v(th1)), max(v(th2), v(th3))))
let open_cold_pct = 100 * abs(v(tap_cold) / $cold_0000 - 1)
let open_hot_pct = 100 * abs(v(tap_hot) / $hot_0000 - 1)
let open_tap_pct = max(open_cold_pct, open_hot_pct)
echo "open_pin_v = $&open_pin_v"
echo "open_tap_pct = $&open_tap_pct"
.endc
.end
