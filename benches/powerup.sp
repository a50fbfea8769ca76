* powerup.sp : trimmed power-up from the zero-current state
* ==============================================================================

.option method=gear reltol=1e-4
.save v(flag) v(vref) v(xdut.tap_cold) v(xdut.tap_hot) v(xdut.cold_ok) v(xdut.hot_ok) i(vsup)

* supply and reference, both ramp from 0 V in 1 us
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

.control
set wr_singlescale
set wr_vecnames
echo "powerup_vdd $&row_vdd"
echo "powerup_temp $run_temp"

* power-up at the row's supply and the run's temperature, all nodes at 0 V
alter @vsup[pwl] = [ 0 0 1e-6 $&row_vdd ]
alter @vvref[pwl] = [ 0 0 1e-6 0.5 ]
tran 20n 40u 0 50n uic
wrdata powerup.txt v(xdut.tap_cold) v(xdut.tap_hot) v(xdut.cold_ok) v(xdut.hot_ok) v(flag) i(vsup)
.endc
.end
