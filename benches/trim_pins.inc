* ==============================================================================
* trim_pins.inc : bench drivers for the eight trim pins
* ==============================================================================
* vcode_cold and vcode_hot hold the codes (0 to 15) as volts. vtrim_step adds,
* in the trim transient only, a staircase that holds each code for 2 us from
* 20 us on. Each bit swings with the supply and reaches its pin through
* 1 kOhm, as from a fuse register.

vcode_cold code_cold  0 dc 8
vcode_hot  code_hot   0 dc 8
vtrim_step trim_step  0 dc 0 pwl(0 0 22u 0 22.01u 1 24u 1 24.01u 2 26u 2 26.01u 3 28u 3
+ 28.01u 4 30u 4 30.01u 5 32u 5 32.01u 6 34u 6 34.01u 7 36u 7 36.01u 8 38u 8 38.01u 9
+ 40u 9 40.01u 10 42u 10 42.01u 11 44u 11 44.01u 12 46u 12 46.01u 13 48u 13 48.01u 14
+ 50u 14 50.01u 15 52u 15)
bsum_cold  code_cold_all 0 v = v(code_cold) + v(trim_step)
bsum_hot   code_hot_all  0 v = v(code_hot) + v(trim_step)

btc0 tc0_src 0 v = v(vdd) * (floor(v(code_cold_all) / 1 + 1e-3) - 2 * floor(v(code_cold_all) / 2 + 1e-3))
btc1 tc1_src 0 v = v(vdd) * (floor(v(code_cold_all) / 2 + 1e-3) - 2 * floor(v(code_cold_all) / 4 + 1e-3))
btc2 tc2_src 0 v = v(vdd) * (floor(v(code_cold_all) / 4 + 1e-3) - 2 * floor(v(code_cold_all) / 8 + 1e-3))
btc3 tc3_src 0 v = v(vdd) * (floor(v(code_cold_all) / 8 + 1e-3) - 2 * floor(v(code_cold_all) / 16 + 1e-3))
bth0 th0_src 0 v = v(vdd) * (floor(v(code_hot_all) / 1 + 1e-3) - 2 * floor(v(code_hot_all) / 2 + 1e-3))
bth1 th1_src 0 v = v(vdd) * (floor(v(code_hot_all) / 2 + 1e-3) - 2 * floor(v(code_hot_all) / 4 + 1e-3))
bth2 th2_src 0 v = v(vdd) * (floor(v(code_hot_all) / 4 + 1e-3) - 2 * floor(v(code_hot_all) / 8 + 1e-3))
bth3 th3_src 0 v = v(vdd) * (floor(v(code_hot_all) / 8 + 1e-3) - 2 * floor(v(code_hot_all) / 16 + 1e-3))

rtc0 tc0_src tc0 1k
rtc1 tc1_src tc1 1k
rtc2 tc2_src tc2 1k
rtc3 tc3_src tc3 1k
rth0 th0_src th0 1k
rth1 th1_src th1 1k
rth2 th2_src th2 1k
rth3 th3_src th3 1k
