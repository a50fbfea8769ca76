* core.sp : PTAT core block run over temperature
* ==============================================================================

.option method=gear reltol=1e-4

vsup vdd 0 {vdd}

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

* comparator gates as load
ccold tap_cold 0 100f
chot  tap_hot  0 100f

.control
set wr_singlescale
set wr_vecnames
dc temp -40 125 1
let vr1 = v(xdut.r1top) - v(xdut.src)
let idd = -i(vsup)
wrdata core_sweep.txt vr1 v(tap_cold) v(tap_hot) v(xdut.src) v(xdut.dr1) v(xdut.ng) v(xdut.pg) v(xdut.c1) v(xdut.c2) v(xdut.vcas) v(xdut.s132) v(nbias) v(xdut.sense) idd

* hot tap, 80 C over 27 C
meas dc hot_27 find v(tap_hot) at=27
meas dc hot_80 find v(tap_hot) at=80
let hot_ratio = hot_80 / hot_27
echo "hot_ratio = $&hot_ratio"
.endc
.end
