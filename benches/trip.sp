* trip.sp : trimmed and mid-scale trip points over temperature
* ==============================================================================

.option method=gear reltol=1e-4
.save v(flag) v(vref) v(xdut.tap_cold) v(xdut.tap_hot) v(xdut.cold_ok) v(xdut.hot_ok)

* supply and reference
vsup  vdd      0 dc {vdd} pwl(0 0 1u 1.2)
vvref vref_src 0 dc 0.5 pwl(0 0 1u 0.5)
rvref vref_src vref 10k

* trim pins
.include benches/trim_pins.inc

.include cells/lastemp_guard.spice
xdut vdd 0 vref tc0 tc1 tc2 tc3 th0 th1 th2 th3 flag lastemp_guard

* flag load: one standard-cell input and 20 fF
xload flag_n flag vdd 0 sg13g2_inv_1
cload flag 0 20f

.include benches/trim.ctl

* Each sweep starts inside the window, far from both trips, where a fresh
* operating point has one solution, and runs out through one trip only.
.control
set wr_singlescale
set wr_vecnames
echo "trip_vdd $&row_vdd"

* trimmed
dc temp 27 125 1
wrdata trimmed_hot_up.txt v(flag) v(xdut.cold_ok) v(xdut.hot_ok) v(xdut.tap_hot)
dc temp 125 27 -1
wrdata trimmed_hot_down.txt v(flag) v(xdut.cold_ok) v(xdut.hot_ok) v(xdut.tap_hot)
dc temp 27 -40 -1
wrdata trimmed_cold_down.txt v(flag) v(xdut.cold_ok) v(xdut.hot_ok) v(xdut.tap_cold)
dc temp -40 27 1
wrdata trimmed_cold_up.txt v(flag) v(xdut.cold_ok) v(xdut.hot_ok) v(xdut.tap_cold)

* mid-scale
alter vcode_cold dc = 8
alter vcode_hot dc = 8
dc temp 27 125 1
wrdata mid_hot_up.txt v(flag) v(xdut.cold_ok) v(xdut.hot_ok) v(xdut.tap_hot)
dc temp 125 27 -1
wrdata mid_hot_down.txt v(flag) v(xdut.cold_ok) v(xdut.hot_ok) v(xdut.tap_hot)
dc temp 27 -40 -1
wrdata mid_cold_down.txt v(flag) v(xdut.cold_ok) v(xdut.hot_ok) v(xdut.tap_cold)
dc temp -40 27 1
wrdata mid_cold_up.txt v(flag) v(xdut.cold_ok) v(xdut.hot_ok) v(xdut.tap_cold)
.endc
.end
