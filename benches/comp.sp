lastemp_comp hysteresis comparator testbench
* ==============================================================================
* comp.sp : thresholds, current, delay and power-up of lastemp_comp
* ==============================================================================

.include cells/lastemp_comp.spice
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Stimulus timing
* ------------------------------------------------------------------------------

* The ramps run at 10 uV/us. Faster ramps add regeneration lag to both
* thresholds, and even at this rate each reads about 0.3 mV beyond a DC sweep
* at tt. The thresholds are read on the source side of the 500 kOhm because
* the flip kicks the inp pin back by about 0.3 mV.
.param vref  = 0.5
.param span  = 15m
.param rate  = 10
.param tpwr  = 30u
.param tramp = {2*span/rate}
.param thold = {tramp/6}
.param tmax  = {tramp/3000}
.param t2    = {tpwr+thold}
.param t3    = {t2+tramp}
.param t4    = {t3+thold}
.param t5    = {t4+tramp}
.param t6    = {t5+thold}
.param tstep = {tpwr+10u}
.param vbelow = {vref-10m}
.param vtop  = {vref+10m}
.param tin   = 10u
.param tin2  = 20u
.param tup1  = tpwr
.param tup2  = {tpwr+100n}
.param tdn1  = {tpwr+10u}
.param tdn2  = {tpwr+10.1u}
.param tend  = {tpwr+20u}

.csparam vref  = {vref}
.csparam vsup  = {vdd}
.csparam vlow  = {vref-span}
.csparam vhigh = {vref+span}
.csparam tpwr  = {tpwr}
.csparam thold = {thold}
.csparam tmax  = {tmax}
.csparam t2    = {t2}
.csparam t3    = {t3}
.csparam t4    = {t4}
.csparam t5    = {t5}
.csparam t6    = {t6}
.csparam tstep = {tstep}
.csparam vbelow = {vbelow}
.csparam vtop  = {vtop}
.csparam tin   = {tin}
.csparam tin2  = {tin2}
.csparam tup1  = {tup1}
.csparam tup2  = {tup2}
.csparam tdn1  = {tdn1}
.csparam tdn2  = {tdn2}
.csparam tend  = {tend}

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

* The comparator under test has its own supply source so that i(vdd) is its
* current alone. Both supplies carry the same waveform in every run.
vdd  vdd  0 pwl(0 0 1u {vdd})
vaux vdda 0 pwl(0 0 1u {vdd})
vinn inn0 0 {vref}
rinn inn0 inn 10k
vinp inp0 0 pwl(0 {vref+20m} 1 {vref+20m})
rinp inp0 inp 500k

xdut vdd 0 inp inn out ok lastemp_comp

* copy with its bias held off through 1 kOhm
xdead vdda 0 inp inn out_dead ok_dead lastemp_comp
rdead xdead.nbias 0 1k

* each output drives one XOR input and 5 fF of wire
xloadn  load   out      0    0    sg13_lv_nmos w=0.3u l=0.13u
xloadp  load   out      vdda vdda sg13_lv_pmos w=0.5u l=0.3u
cload   out    0 5f
xloadkn load_k ok       0    0    sg13_lv_nmos w=0.3u l=0.13u
xloadkp load_k ok       vdda vdda sg13_lv_pmos w=0.5u l=0.3u
cloadk  ok     0 5f
xloaddn load_d out_dead 0    0    sg13_lv_nmos w=0.3u l=0.13u
xloaddp load_d out_dead vdda vdda sg13_lv_pmos w=0.5u l=0.3u
cloadd  out_dead 0 5f
xloadon load_o ok_dead  0    0    sg13_lv_nmos w=0.3u l=0.13u
xloadop load_o ok_dead  vdda vdda sg13_lv_pmos w=0.5u l=0.3u
cloado  ok_dead  0 5f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(out) v(ok) v(out_dead) v(ok_dead) v(inp0) v(inn0) v(inn) v(xdut.nbias) v(vdd) i(vdd)
let vhalf   = vsup/2
let vsettle = 0.9*vsup

* power-up from 0 V with inp 20 mV above inn
tran 10n $&tpwr 0 50n uic
meas tran nbias_final find v(xdut.nbias) at=$&tpwr
let nbias_near = nbias_final - 10m
meas tran t_bias when v(xdut.nbias)=$&nbias_near rise=1
meas tran out_early_high max v(out) from=0 to=$&t_bias
meas tran t_start when v(out)=$&vsettle rise=1
meas tran t_ok when v(ok)=$&vsettle rise=1
meas tran ok_early max v(ok) from=0 to=$&t_bias
meas tran out_end_high find v(out) at=$&tpwr
meas tran ok_end find v(ok) at=$&tpwr
meas tran out_dead_max max v(out_dead) from=1u to=$&tpwr
meas tran ok_dead_max max v(ok_dead) from=1u to=$&tpwr
set t_bias         = "$&t_bias"
set t_start        = "$&t_start"
set t_ok           = "$&t_ok"
set ok_early       = "$&ok_early"
set ok_end         = "$&ok_end"
set out_early_high = "$&out_early_high"
set out_end_high   = "$&out_end_high"
set out_dead_max   = "$&out_dead_max"
set ok_dead_max    = "$&ok_dead_max"

* power-up with inp 15 mV below inn, then ramps up and down
alter @vinp[pwl] = [ 0 $&vlow $&t2 $&vlow $&t3 $&vhigh $&t4 $&vhigh $&t5 $&vlow 1 $&vlow ]
tran 10n $&t6 0 $&tmax uic
let vdiff = v(inp0) - v(inn0)
meas tran out_early_low max v(out) from=0 to=$&tpwr
meas tran out_end_low find v(out) at=$&tpwr
meas tran d_rise find vdiff when v(out)=$&vhalf rise=1 from=$&t2
meas tran d_fall find vdiff when v(out)=$&vhalf fall=1 from=$&t4
meas tran ok_min_ramp min v(ok) from=$&tpwr to=$&t6
let window = t2 - thold/2
meas tran idd_low avg i(vdd) from=$&window to=$&t2
let window = t4 - thold/2
meas tran idd_high avg i(vdd) from=$&window to=$&t4
set out_early_low = "$&out_early_low"
set out_end_low   = "$&out_end_low"
set d_rise        = "$&d_rise"
set d_fall        = "$&d_fall"
set ok_min_ramp   = "$&ok_min_ramp"
set idd_low       = "$&idd_low"
set idd_high      = "$&idd_high"

* step from 10 mV below inn to 10 mV above the rising threshold
let vabove = vref + $d_rise + 10m
let tedge  = tpwr + 10n
alter @vinp[pwl] = [ 0 $&vbelow $&tpwr $&vbelow $&tedge $&vabove 1 $&vabove ]
tran 10n $&tstep 0 20n uic
let kick = v(inn) - v(inn0)
meas tran t_out when v(out)=$&vsettle rise=1 from=$&tpwr
meas tran kick_max max kick from=$&tpwr to=$&tstep
meas tran kick_min min kick from=$&tpwr to=$&tstep
set t_out    = "$&t_out"
set kick_max = "$&kick_max"
set kick_min = "$&kick_min"

* Supply steps of 0.24 V in 100 ns, up at tpwr and down 10 us later, from
* 1.08 V, with the input 4 mV inside the threshold of the state it holds
alter @vdd[pwl]  = [ 0 0 1u 1.08 $&tup1 1.08 $&tup2 1.32 $&tdn1 1.32 $&tdn2 1.08 ]
alter @vaux[pwl] = [ 0 0 1u 1.08 $&tup1 1.08 $&tup2 1.32 $&tdn1 1.32 $&tdn2 1.08 ]

* out low, input 4 mV below the rising threshold
let vin = vref + $d_rise - 4m
alter @vinp[pwl] = [ 0 $&vbelow $&tin $&vbelow $&tin2 $&vin 1 $&vin ]
tran 10n $&tend 0 20n uic
meas tran step_low_max max v(out) from=$&tup1 to=$&tend
meas tran step_ok_low_min min v(ok) from=$&tup1 to=$&tend
set step_low_max    = "$&step_low_max"
set step_ok_low_min = "$&step_ok_low_min"

* out high, input 4 mV above the falling threshold
let vin = vref + $d_fall + 4m
alter @vinp[pwl] = [ 0 $&vtop $&tin $&vtop $&tin2 $&vin 1 $&vin ]
tran 10n $&tend 0 20n uic
meas tran step_high_min min v(out) from=$&tup1 to=$&tend
meas tran step_ok_high_min min v(ok) from=$&tup1 to=$&tend

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let d_rise_mv = 1e3*$d_rise
let d_fall_mv = -1e3*$d_fall
let hyst_mv   = d_rise_mv + d_fall_mv
let offset_mv = (d_rise_mv - d_fall_mv)/2

let idd_ua = -1e6*$idd_low
if -1e6*$idd_high gt idd_ua
  let idd_ua = -1e6*$idd_high
end

let t_dec_us   = 1e6*($t_out - tpwr)
let t_bias_us  = 1e6*$t_bias
let t_start_us = 1e6*$t_start
let t_ok_us    = 1e6*$t_ok

let start_ok = 0
if $out_end_high gt 0.9*vsup
  if $out_end_low lt 0.1*vsup
    let start_ok = 1
  end
end

let out_early_max_v = $out_early_high
if $out_early_low gt out_early_max_v
  let out_early_max_v = $out_early_low
end
let ok_early_v    = $ok_early
let ok_end_v      = $ok_end
let ok_ramp_min_v = $ok_min_ramp

* largest excursion of inn from its source during the step's decision
let kick_uv = 1e6*$kick_max
if -1e6*$kick_min gt kick_uv
  let kick_uv = -1e6*$kick_min
end
let out_dead_v    = $out_dead_max
let ok_dead_v     = $ok_dead_max

* supply steps, worst margin to mid-rail in volts
let step_out_margin_v = 0.54 - $step_low_max
if step_high_min - 0.54 lt step_out_margin_v
  let step_out_margin_v = step_high_min - 0.54
end
let step_ok_min_v = $step_ok_low_min
if step_ok_high_min lt step_ok_min_v
  let step_ok_min_v = step_ok_high_min
end

echo "hyst_mv = $&hyst_mv"
echo "d_rise_mv = $&d_rise_mv"
echo "d_fall_mv = $&d_fall_mv"
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "t_dec_us = $&t_dec_us"
echo "start_ok = $&start_ok"
echo "out_early_max_v = $&out_early_max_v"
echo "t_bias_us = $&t_bias_us"
echo "t_start_us = $&t_start_us"
echo "t_ok_us = $&t_ok_us"
echo "ok_early_v = $&ok_early_v"
echo "ok_end_v = $&ok_end_v"
echo "ok_ramp_min_v = $&ok_ramp_min_v"
echo "out_dead_v = $&out_dead_v"
echo "ok_dead_v = $&ok_dead_v"
echo "step_out_margin_v = $&step_out_margin_v"
echo "step_ok_min_v = $&step_ok_min_v"
echo "kick_uv = $&kick_uv"
.endc

.end
