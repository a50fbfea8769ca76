* core_startup.sp : PTAT core power-up from the zero-current state
* ==============================================================================

.option method=gear reltol=1e-4
.save v(tap_cold) v(tap_hot) v(vdd)

* supply ramps from 0 V in 1 us through the source resistance of a rail
vsrc vsrc 0 dc {vdd} pwl(0 0 1u {vdd})
rsrc vsrc vdd 1

* trim pins at mid-scale (1000) through 1 kOhm from the supply
rtc0 tc0 0 1k
rtc1 tc1 0 1k
rtc2 tc2 0 1k
rtc3 tc3 vdd 1k
rth0 th0 0 1k
rth1 th1 0 1k
rth2 th2 0 1k
rth3 th3 vdd 1k

xdut vdd 0 tc0 tc1 tc2 tc3 th0 th1 th2 th3 tap_cold tap_hot nbias lastemp_core

* comparator input devices on each tap, and a mirror on nbias
xlc  vdd tap_cold tail_c 0 sg13_lv_nmos w=40u l=12u ng=4
xrlc tail_c 0 0 rhigh w=0.5u l=240u
xlh  vdd tap_hot  tail_h 0 sg13_lv_nmos w=40u l=12u ng=4
xrlh tail_h 0 0 rhigh w=0.5u l=240u
xlnb nb_load nbias 0 0 sg13_lv_nmos w=6u l=6u
rlnb vdd nb_load 1meg

.control
set num_threads=1

* 1 us ramp
tran 10n 40u 0 20n uic
meas tran cold_final find v(tap_cold) at=40u
meas tran hot_final  find v(tap_hot)  at=40u
let vdd_final = v(vdd)[length(v(vdd)) - 1]
set vdd_final = "$&vdd_final"
set cold_final = "$&cold_final"
set hot_final = "$&hot_final"

* settled when both taps stay within 1 % of their value at 40 us
let dev_c = abs(v(tap_cold) / cold_final - 1)
let dev_h = abs(v(tap_hot) / hot_final - 1)
let dev = dev_c
let k = 0
let n = length(dev)
while k < n
  if dev_h[k] > dev[k]
    let dev[k] = dev_h[k]
  end
  let k = k + 1
end
meas tran t_last when dev=0.01 fall=last
let settle_us = (t_last - 1e-6) * 1e6
print settle_us cold_final hot_final

* 200 us ramp
alter @vsrc[pwl] = [ 0 0 200e-6 $vdd_final ]
tran 100n 240u 0 200n uic
meas tran cold_slow find v(tap_cold) at=240u
meas tran hot_slow  find v(tap_hot)  at=240u
let slow_ramp_pct = 100 * abs(hot_slow / $hot_final - 1)
if abs(cold_slow / $cold_final - 1) > abs(hot_slow / $hot_final - 1)
  let slow_ramp_pct = 100 * abs(cold_slow / $cold_final - 1)
end
print slow_ramp_pct
.endc
.end
