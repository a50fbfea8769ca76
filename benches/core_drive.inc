* ==============================================================================
* core_drive.inc : supply, mid-scale trim pins and tap loads of the core
* ==============================================================================

.option method=gear reltol=1e-4 klu

vsup vdd 0 {vdd}

* trim pins at mid-scale (1000) through 1 kOhm
vtc0 tc0p 0 0
vtc1 tc1p 0 0
vtc2 tc2p 0 0
vtc3 tc3p 0 {vdd}
vth0 th0p 0 0
vth1 th1p 0 0
vth2 th2p 0 0
vth3 th3p 0 {vdd}
rtc0 tc0 tc0p 1k
rtc1 tc1 tc1p 1k
rtc2 tc2 tc2p 1k
rtc3 tc3 tc3p 1k
rth0 th0 th0p 1k
rth1 th1 th1p 1k
rth2 th2 th2p 1k
rth3 th3 th3p 1k

xdut vdd 0 tc0 tc1 tc2 tc3 th0 th1 th2 th3 tap_cold tap_hot nbias lastemp_core

* Without a hint the operating point at cross failed gmin stepping and was
* still source stepping after three minutes. It starts from a released
* injector instead.
.nodeset v(xdut.sense)=0

* comparator gates as load
ccold tap_cold 0 100f
chot  tap_hot  0 100f
