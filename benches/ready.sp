lastemp_ready delay, reset, divider, vref sink and power-up
* ---------------------------------------------------------------------------
*  ready.sp    testbench for lastemp_ready
* ---------------------------------------------------------------------------

* ------------------------------------------------------------------ supply --
vdd    vdd    0  {vdd}
vload  vload  0  {vdd}

* -------------------------------------------------------------------- bias --
* PTAT bias as the core delivers it, scaled with the rhigh corner
bbias  0  nbias  i = 0.5u * (temper + 273.15) / 300.15 * 1360 / {rsh_rhigh}
xbias  nbias  nbias  0  0  sg13_lv_nmos  w=32u  l=8u

* --------------------------------------------------------------- operation --
* window rises at 5 us, falls at 25 us, is high from 27 to 65 us and then
* gives three 3 us pulses with 0.3 us gaps from 70 us.
* supply_ok is high with a 0.2 us low pulse at 45 us.
vwin   window_src  0  pwl(0 0 5u 0 5.01u {vdd} 25u {vdd} 25.01u 0 27u 0 27.01u {vdd}
+ 65u {vdd} 65.01u 0 70u 0 70.01u {vdd} 73u {vdd} 73.01u 0 73.3u 0 73.31u {vdd}
+ 76.3u {vdd} 76.31u 0 76.6u 0 76.61u {vdd} 79.6u {vdd} 79.61u 0)
vsok   supply_src  0  pwl(0 {vdd} 45u {vdd} 45.01u 0 45.2u 0 45.21u {vdd})
vvref  vref_src    0  0.5
rwin   window_src  window     2k
rsok   supply_src  supply_ok  2k
rref   vref_src    vref       10k

vsink  vref  vref_dut  0
xdut  vdd  0  vref_dut  nbias  window  supply_ok  vdiv  flag  lastemp_ready
xinv  flag_b  flag  vload  0  sg13g2_inv_1
cflag flag  0  20f

* comparator input gates on vref and vdiv
xgr1  0  vref  0  0  sg13_lv_nmos  w=20u  l=5u
xgr2  0  vref  0  0  sg13_lv_nmos  w=20u  l=5u
xgr3  0  vref  0  0  sg13_lv_nmos  w=20u  l=5u
xgd   0  vdiv  0  0  sg13_lv_nmos  w=20u  l=5u

* ---------------------------------------------------------------- power-up --
* supply, window and supply_ok ramp together from 0 V in 1 us, vref is open
vddp   vddp      0  pwl(0 0 1u {vdd})
vinp   in_src_p  0  pwl(0 0 1u {vdd})
rwinp  in_src_p  window_p     2k
rsokp  in_src_p  supply_ok_p  2k

xpow  vddp  0  vref_p  nbias  window_p  supply_ok_p  vdiv_p  flag_p  lastemp_ready
xinvp  flag_pb  flag_p  vddp  0  sg13g2_inv_1
cflagp flag_p  0  20f

xgp1  0  vref_p  0  0  sg13_lv_nmos  w=20u  l=5u
xgp2  0  vref_p  0  0  sg13_lv_nmos  w=20u  l=5u
xgp3  0  vref_p  0  0  sg13_lv_nmos  w=20u  l=5u
xgpd  0  vdiv_p  0  0  sg13_lv_nmos  w=20u  l=5u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(window) v(supply_ok) v(flag) v(vdiv) i(vdd) i(vsink) v(vref_p) v(flag_p)
tran 10n 100u 0 20n uic

meas tran vdd_level find v(vdd) at=1u
let half = vdd_level / 2
let tenth = vdd_level / 10

* delay and reset
meas tran delay trig v(window) val=$&half rise=1 targ v(flag) val=$&half rise=1
meas tran reset_window trig v(window) val=$&half fall=1 targ v(flag) val=$&half fall=1
meas tran reset_supply trig v(supply_ok) val=$&half fall=1 targ v(flag) val=$&half fall=2
meas tran delay_restart trig v(supply_ok) val=$&half rise=1 targ v(flag) val=$&half rise=3
let delay_us = delay * 1e6
let delay_restart_us = delay_restart * 1e6
let t_reset_ns = 1e9 * max(reset_window, reset_supply)
echo "delay_us = $&delay_us"
echo "delay_restart_us = $&delay_restart_us"
echo "t_reset_ns = $&t_reset_ns"

* full swing
meas tran flag_high_v min v(flag) from=40u to=44u
meas tran flag_low_v max v(flag) from=66u to=69u

* short pulses never reach the flag, a supply_ok dip restarts the delay
meas tran flag_pulse_max max v(flag) from=70u to=82u
meas tran flag_dip_max max v(flag) from=45.3u to=47u
let pulse_ok = (flag_pulse_max lt tenth) * (flag_dip_max lt tenth) * (abs(delay_restart - delay) lt 0.1 * delay)
echo "pulse_ok = $&pulse_ok"

* divider, supply current and vref sink
meas tran vdiv_high avg v(vdiv) from=40u to=44u
let vdiv_ratio = vdiv_high / vdd_level
echo "vdiv_ratio = $&vdiv_ratio"
meas tran idd_high avg i(vdd) from=40u to=44u
meas tran idd_low avg i(vdd) from=66u to=69u
let idd_ua = 1e6 * max(abs(idd_high), abs(idd_low))
echo "idd_ua = $&idd_ua"
meas tran sink avg i(vsink) from=40u to=44u
let sink_na = 1e9 * abs(sink)
echo "sink_na = $&sink_na"

* power-up with vref open
meas tran flag_early_max_v max v(flag_p) from=0 to=3u
meas tran vref_open_v find v(vref_p) at=100u
meas tran flag_rise_p when v(flag_p)=$&half rise=1
let delay_powerup_us = flag_rise_p * 1e6
echo "delay_powerup_us = $&delay_powerup_us"
.endc
.end
