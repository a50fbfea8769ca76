* core.sp : PTAT core over temperature and supply
* ==============================================================================

.option method=gear reltol=1e-4 itl1=500 gminsteps=50 srcsteps=50
.save v(tap_cold) v(tap_hot) v(nbias) i(vsup) i(vload) i(vinj) i(voff) i(vr1) i(vnb)
+ v(xdut.r1top) v(xdut.src) v(xdut.c1) v(xdut.c2)

vsup vdd 0 {vdd}
vload vdd_load vdd 0

* trim pins at mid-scale (1000) through 1 kOhm
vtc3 tc3p 0 {vdd}
vth3 th3p 0 {vdd}
rtc0 tc0 0 1k
rtc1 tc1 0 1k
rtc2 tc2 0 1k
rtc3 tc3 tc3p 1k
rth0 th0 0 1k
rth1 th1 0 1k
rth2 th2 0 1k
rth3 th3 th3p 1k

xdut vdd 0 tc0 tc1 tc2 tc3 th0 th1 th2 th3 tap_cold tap_hot nbias lastemp_core

* Start the first operating point near the running state. Without it the
* solver can fail over to source stepping at -40 C and report the taps 40 %
* high.
.nodeset v(xdut.pg)={vdd-0.45} v(xdut.pcas)={vdd-0.55} v(xdut.dr1)=0.65 v(xdut.ng)=0.2
+ v(xdut.c1)=0.33 v(xdut.c2)=0.33 v(xdut.vcas)=0.55 v(xdut.vcas1)=0.55 v(xdut.sense)=0
+ v(xdut.src)=0.025 v(xdut.r1top)=0.07 v(nbias)=0.2

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* comparator input devices on each tap, and a mirror on nbias
xlc  vdd_load tap_cold tail_c 0 sg13_lv_nmos w=40u l=12u ng=4
xrlc tail_c 0 0 rhigh w=0.5u l=240u
xlh  vdd_load tap_hot  tail_h 0 sg13_lv_nmos w=40u l=12u ng=4
xrlh tail_h 0 0 rhigh w=0.5u l=240u
xlnb nb_load nbias 0 0 sg13_lv_nmos w=6u l=6u
rlnb vdd_load nb_load 1meg

* ------------------------------------------------------------------------------
* Measurement replicas
* ------------------------------------------------------------------------------
* The replicas copy node voltages of the core through controlled sources and
* draw nothing from it, so they also work on the extracted netlist.

* start-up injector at its own terminal voltages
ed_inj  inj_d 0 xdut.pcas  0 1
eg_inj  inj_g 0 xdut.sense 0 1
es_inj  inj_s 0 xdut.ng    0 1
vinj    inj_d inj_dm 0
xinj    inj_dm inj_g inj_s 0 sg13_lv_nmos w=1u l=0.13u

* the same device off at VGS = 0 and VDS = 1.2 V, against the kit's limit
voff    off_d 0 1.2
xoff    off_d 0 0 0 sg13_lv_nmos w=1u l=0.13u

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

* nbias diode replica, one square
eg_nb nb_g 0 nbias 0 1
vnb   nb_d nb_g 0
xnbr  nb_d nb_g 0 0 sg13_lv_nmos w=6u l=6u

.control
set num_threads=1
let ut_per_k = 1.380649e-23 / 1.602176634e-19
let off_limit = 1e-9

* ------------------------------------------------------------------------------
* Corner supply: law, headroom, injection, current
* ------------------------------------------------------------------------------
dc temp -40 125 1
let vr1 = v(xdut.r1top) - v(xdut.src)
let iptat = vr1 * i(vr1) * -1
let vds_m1 = v(xdut.c1) - v(xdut.src)
let vds_m2 = v(xdut.c2) - v(xdut.r1top)
let vds_min = vds_m1
let k = 0
let n = length(vds_m1)
while k < n
  if vds_m2[k] < vds_min[k]
    let vds_min[k] = vds_m2[k]
  end
  let k = k + 1
end
let idd = i(vload) - i(vsup)
let iinj = i(vinj)
let ioff = -i(voff)
let inb = -i(vnb)

meas dc hot_27   find v(tap_hot)  at=27
meas dc hot_80   find v(tap_hot)  at=80
meas dc cold_27  find v(tap_cold) at=27
meas dc cold_m10 find v(tap_cold) at=-10
let hot_ratio = hot_80 / hot_27
let cold_ratio = cold_m10 / cold_27
print hot_ratio cold_ratio

meas dc vds_min_125 find vds_min at=125
let vds_min_ut_125 = vds_min_125 / (ut_per_k * 398.15)
print vds_min_ut_125

meas dc iinj_80  find iinj  at=80
meas dc iptat_80 find iptat at=80
meas dc ioff_27  find ioff  at=27
let limit_scale = off_limit / ioff_27
if limit_scale < 1
  let limit_scale = 1
end
let injection_pct = 100 * abs(iinj_80) * limit_scale / iptat_80
print limit_scale injection_pct

meas dc idd_27   find idd   at=27
meas dc iptat_27 find iptat at=27
meas dc inb_27   find inb   at=27
let idd_27_ua = idd_27 * 1e6
let iptat_27_ua = iptat_27 * 1e6
let nbias_per_square_na = inb_27 * 1e9
print idd_27_ua iptat_27_ua nbias_per_square_na

* tap law against 27 C
meas dc law_m40 find v(tap_hot) at=-40
meas dc law_m25 find v(tap_hot) at=-25
meas dc law_m16 find v(tap_hot) at=-16
meas dc law_m10 find v(tap_hot) at=-10
meas dc law_0   find v(tap_hot) at=0
meas dc law_65  find v(tap_hot) at=65
meas dc law_74  find v(tap_hot) at=74
meas dc law_86  find v(tap_hot) at=86
meas dc law_90  find v(tap_hot) at=90
meas dc law_95  find v(tap_hot) at=95
meas dc law_125 find v(tap_hot) at=125
let tap_law_m40 = law_m40 / hot_27
let tap_law_m25 = law_m25 / hot_27
let tap_law_m16 = law_m16 / hot_27
let tap_law_m10 = law_m10 / hot_27
let tap_law_0   = law_0 / hot_27
let tap_law_65  = law_65 / hot_27
let tap_law_74  = law_74 / hot_27
let tap_law_80  = hot_80 / hot_27
let tap_law_86  = law_86 / hot_27
let tap_law_90  = law_90 / hot_27
let tap_law_95  = law_95 / hot_27
let tap_law_125 = law_125 / hot_27
print tap_law_m40 tap_law_m25 tap_law_m16 tap_law_m10 tap_law_0 tap_law_65
print tap_law_74 tap_law_80 tap_law_86 tap_law_90 tap_law_95 tap_law_125
print hot_27 cold_27

* ------------------------------------------------------------------------------
* Taps at their trip temperatures over the supply
* ------------------------------------------------------------------------------
* The lowest supply is the worst falling threshold of the supply monitor
* (1.00 V). 1.04 and 1.08 V are printed beside it. Each sweep starts where the
* last one ended, because a fresh operating point at a new supply can fail
* over to source stepping and land on a wrong solution.
alter vsup dc = 1.32
dc temp -10 90 1
meas dc hi_h80 find v(tap_hot)  at=80
meas dc hi_h90 find v(tap_hot)  at=90
meas dc hi_c10 find v(tap_cold) at=-10
set hi_h80 = "$&hi_h80"
set hi_h90 = "$&hi_h90"
set hi_c10 = "$&hi_c10"

alter vsup dc = 1.00
dc temp 90 -10 -1
meas dc lo_h80 find v(tap_hot)  at=80
meas dc lo_h90 find v(tap_hot)  at=90
meas dc lo_c10 find v(tap_cold) at=-10
let d1 = abs(lo_h80 / $hi_h80 - 1)
let d2 = abs(lo_h90 / $hi_h90 - 1)
let d3 = abs(lo_c10 / $hi_c10 - 1)
let tap_supply_pct = d1
if d2 > tap_supply_pct
  let tap_supply_pct = d2
end
if d3 > tap_supply_pct
  let tap_supply_pct = d3
end
let tap_supply_pct = 100 * tap_supply_pct
let tap_supply_hot80_pct = 100 * d1
let tap_supply_hot90_pct = 100 * d2
let tap_supply_cold_pct = 100 * d3
print tap_supply_pct tap_supply_hot80_pct tap_supply_hot90_pct tap_supply_cold_pct

alter vsup dc = 1.04
dc temp -10 90 1
meas dc m4_h80 find v(tap_hot)  at=80
meas dc m4_h90 find v(tap_hot)  at=90
meas dc m4_c10 find v(tap_cold) at=-10
let tap_supply_1v04_pct = abs(m4_h80 / $hi_h80 - 1)
if abs(m4_h90 / $hi_h90 - 1) > tap_supply_1v04_pct
  let tap_supply_1v04_pct = abs(m4_h90 / $hi_h90 - 1)
end
if abs(m4_c10 / $hi_c10 - 1) > tap_supply_1v04_pct
  let tap_supply_1v04_pct = abs(m4_c10 / $hi_c10 - 1)
end
let tap_supply_1v04_pct = 100 * tap_supply_1v04_pct
print tap_supply_1v04_pct

alter vsup dc = 1.08
dc temp 90 -10 -1
meas dc m8_h80 find v(tap_hot)  at=80
meas dc m8_h90 find v(tap_hot)  at=90
meas dc m8_c10 find v(tap_cold) at=-10
let tap_supply_1v08_pct = abs(m8_h80 / $hi_h80 - 1)
if abs(m8_h90 / $hi_h90 - 1) > tap_supply_1v08_pct
  let tap_supply_1v08_pct = abs(m8_h90 / $hi_h90 - 1)
end
if abs(m8_c10 / $hi_c10 - 1) > tap_supply_1v08_pct
  let tap_supply_1v08_pct = abs(m8_c10 / $hi_c10 - 1)
end
let tap_supply_1v08_pct = 100 * tap_supply_1v08_pct
print tap_supply_1v08_pct
.endc
.end
