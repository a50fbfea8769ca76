lastemp_ready delay, restart, supply thresholds, lock-out and vref sink
* ==============================================================================
* ready.sp : delay, thresholds, lock-out and sink of lastemp_ready
* ==============================================================================

.include cells/lastemp_core.spice
.include cells/lastemp_comp.spice
.include cells/lastemp_ready.spice
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

* vrdy carries the ready block's current alone
vsup  vdd    0      dc {vdd} pwl(0 {vdd} 1 {vdd})
vrdy  vdd    vdd_r  0
vvref vref_src 0    0.5
rvref vref_src vref 10k
vsink vref   vref_r 0

* ------------------------------------------------------------------------------
* Core, comparators and the block
* ------------------------------------------------------------------------------

* trim pins at 0000 through 1 kOhm
rtc0 tc0 0 1k
rtc1 tc1 0 1k
rtc2 tc2 0 1k
rtc3 tc3 0 1k
rth0 th0 0 1k
rth1 th1 0 1k
rth2 th2 0 1k
rth3 th3 0 1k
xcore vdd 0 tc0 tc1 tc2 tc3 th0 th1 th2 th3 tap_cold tap_hot nbias lastemp_core

* the three comparators load vref, the supply one also vdiv
xcc vdd 0 tap_cold vref cold_out cold_good   lastemp_comp
xch vdd 0 tap_hot  vref hot_out  hot_good    lastemp_comp
xcs vdd 0 vdiv     vref sok_out  supply_good lastemp_comp

xdut vdd_r 0 vref_r nbias window supply_ok cold_bias hot_bias vdiv flag lastemp_ready

* flag load, one standard-cell input and 20 fF
xinv  flag_b flag vdd 0 sg13g2_inv_1
cflag flag   0    20f

* wire loads as in the top level
cw_nbias nbias 0 20f
cw_vdiv  vdiv  0 10f
cw_vref  vref  0 30f

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* window: high 20-40 us and 42-100 us, three 5.8 us pulses from 105 us with
* 0.3 us gaps, high from 127 us. A pulse is as long as the longest window
* pulse that the power-up rows allow (5.75 us at tt and 86 C). supply_ok,
* hot_bias and cold_bias each drop for 0.2 us at 60, 80 and 145 us. Each swings
* with the supply and reaches its pin through 2 kOhm.
.param h = 1
vwin  win_src  0 pwl(0 0 20u 0 20.01u {h} 40u {h} 40.01u 0 42u 0 42.01u {h} 100u {h}
+ 100.01u 0 105u 0 105.01u {h} 110.8u {h} 110.81u 0 111.1u 0 111.11u {h} 116.9u {h} 116.91u 0
+ 117.2u 0 117.21u {h} 123u {h} 123.01u 0 127u 0 127.01u {h})
vsok  sok_src  0 pwl(0 {h} 60u {h} 60.01u 0 60.2u 0 60.21u {h})
vhot  hot_src  0 pwl(0 {h} 80u {h} 80.01u 0 80.2u 0 80.21u {h})
vcold cold_src 0 pwl(0 {h} 145u {h} 145.01u 0 145.2u 0 145.21u {h})
bwin  win_drv  0 v = v(vdd) * v(win_src)
bsok  sok_drv  0 v = v(vdd) * v(sok_src)
bhot  hot_drv  0 v = v(vdd) * v(hot_src)
bcold cold_drv 0 v = v(vdd) * v(cold_src)
rwin  win_drv  window    2k
rsok  sok_drv  supply_ok 2k
rhot  hot_drv  hot_bias  2k
rcold cold_drv cold_bias 2k

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(window) v(supply_ok) v(hot_bias) v(cold_bias) v(flag) v(vdiv) v(vref)
+ v(sok_out) v(xdut.lv_ok) i(vrdy) i(vsink)

* operation at the corner's supply, all nodes from 0 V
tran 10n 165u 0 100n uic
meas tran vdd_level find v(vdd) at=10u
let half = vdd_level / 2
let tenth = vdd_level / 10

* delay and its restarts
meas tran t_rise1 when v(flag)=$&half rise=1
meas tran t_rise3 when v(flag)=$&half rise=3
meas tran t_rise4 when v(flag)=$&half rise=4
meas tran t_rise6 when v(flag)=$&half rise=6
let delay_us = 1e6 * (t_rise1 - 20u)
let restart_supply_us = 1e6 * (t_rise3 - 60.2u)
let restart_hot_us = 1e6 * (t_rise4 - 80.2u)
let restart_cold_us = 1e6 * (t_rise6 - 145.2u)
let restart_err = max(abs(restart_supply_us - delay_us), abs(restart_hot_us - delay_us))
let restart_err = max(restart_err, abs(restart_cold_us - delay_us))
let restart_err_us = restart_err

* flag falls after each input
meas tran t_fall_window when v(flag)=$&half fall=1
meas tran t_fall_supply when v(flag)=$&half fall=2
meas tran t_fall_hot when v(flag)=$&half fall=3
meas tran t_fall_cold when v(flag)=$&half fall=5
let fall_window = t_fall_window - 40u
let fall_supply = t_fall_supply - 60u
let fall_hot = t_fall_hot - 80u
let fall_cold = t_fall_cold - 145u
let t_reset_ns = 1e9 * max(max(fall_window, fall_supply), max(fall_hot, fall_cold))

* short pulses never reach the flag
meas tran flag_pulse_max max v(flag) from=101u to=126u
let pulse_ok = flag_pulse_max lt tenth

* levels, current and sink
meas tran flag_high_v min v(flag) from=96u to=99u
meas tran flag_low_v max v(flag) from=123u to=126u
meas tran vdiv_level avg v(vdiv) from=96u to=99u
let vdiv_ratio = vdiv_level / vdd_level
meas tran idd_high avg i(vrdy) from=96u to=99u
meas tran idd_low avg i(vrdy) from=123u to=126u
let idd_ua = 1e6 * max(abs(idd_high), abs(idd_low))
meas tran sink avg i(vsink) from=96u to=99u
let sink_na = 1e9 * sink
meas tran vref_pin avg v(vref) from=96u to=99u
let vref_drop_mv = 1e3 * (0.5 - vref_pin)

echo "delay_us = $&delay_us"
echo "restart_err_us = $&restart_err_us"
echo "t_reset_ns = $&t_reset_ns"
echo "pulse_ok = $&pulse_ok"
echo "flag_high_v = $&flag_high_v"
echo "flag_low_v = $&flag_low_v"
echo "vdiv_ratio = $&vdiv_ratio"
echo "idd_ua = $&idd_ua"
echo "sink_na = $&sink_na"
echo "vref_drop_mv = $&vref_drop_mv"
set vdd_level = "$&vdd_level"
set ratio = "$&vdiv_ratio"
set half_level = "$&half"
set delay_own = "$&delay_us"

* supply thresholds, vdd ramped at 100 uV/us from 1.0 to 1.1 V and back,
* which reads about 0.2 mV of comparator lag into each
* window is held low, so the delay and its latch stay idle through the ramps
alter @vwin[pwl] = [ 0 0 1 0 ]
alter @vsup[pwl] = [ 0 0 1u 1.0 30u 1.0 1.03m 1.1 2.03m 1.0 ]
tran 1u 2.03m 0 0.5u uic
meas tran vdd_rise find v(vdd) when v(sok_out)=0.55 rise=1 from=30u
meas tran vdd_fall find v(vdd) when v(sok_out)=0.5 fall=1 from=1.03m
set vdd_rise = "$&vdd_rise"

* Worst thresholds: VREF 1 % off, offset at 3 sigma (0.35 mV, 30-sample
* comparator run) and divider ratio at 0.4 %, above the 3 sigma of 0.23 % that
* 21 units of 225 um2 give.
let vdd_rise_v = $vdd_rise
let vdd_fall_v = vdd_fall
let vdd_rise_worst_v = (vdd_rise_v * 1.01 + 1.05m / $ratio) * 1.004
let vdd_fall_worst_v = (vdd_fall_v * 0.99 - 1.05m / $ratio) * 0.996
echo "vdd_rise_v = $&vdd_rise_v"
echo "vdd_fall_v = $&vdd_fall_v"
echo "vdd_rise_worst_v = $&vdd_rise_worst_v"
echo "vdd_fall_worst_v = $&vdd_fall_worst_v"
set vdd_fall_worst = "$&vdd_fall_worst_v"

* 200 us supply ramp with every input following vdd and VREF settled
alter @vsup[pwl] = [ 0 0 200u $vdd_level ]
tran 100n 230u 0 1u uic
meas tran t_release when v(xdut.lv_ok)=0.5 rise=1
meas tran lockout_release_v find v(vdd) when v(xdut.lv_ok)=0.5 rise=1
meas tran flag_locked_max_v max v(flag) from=0 to=$&t_release
let release_margin_v = $vdd_fall_worst - lockout_release_v
echo "lockout_release_v = $&lockout_release_v"
echo "flag_locked_max_v = $&flag_locked_max_v"
echo "release_margin_v = $&release_margin_v"

* Delay over temperature, at both ends of the range and at 27 C, with the
* window rising at 20 us as in the first run. The run's own temperature is
* the fourth point.
alter @vsup[pwl] = [ 0 $vdd_level 1 $vdd_level ]
alter @vwin[pwl] = [ 0 0 20u 0 20.01u 1 ]
option temp=-40
tran 10n 35u 0 100n uic
meas tran t_flag_cold when v(flag)=$half_level rise=1
let delay_cold_us = 1e6 * (t_flag_cold - 20u)
set delay_cold = "$&delay_cold_us"

option temp=27
tran 10n 35u 0 100n uic
meas tran t_flag_room when v(flag)=$half_level rise=1
let delay_room_us = 1e6 * (t_flag_room - 20u)
set delay_room = "$&delay_room_us"

option temp=125
tran 10n 35u 0 100n uic
meas tran t_flag_hot when v(flag)=$half_level rise=1
let delay_hot_us = 1e6 * (t_flag_hot - 20u)

let delay_min_us = min(min($delay_cold, $delay_room), min(delay_hot_us, $delay_own))
let delay_max_us = max(max($delay_cold, $delay_room), max(delay_hot_us, $delay_own))
echo "delay_cold_us = $delay_cold"
echo "delay_room_us = $delay_room"
echo "delay_hot_us = $&delay_hot_us"
echo "delay_min_us = $&delay_min_us"
echo "delay_max_us = $&delay_max_us"
.endc

.end
