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
* thresholds (0.8 mV each at 500 uV/us), and the thresholds are read on the
* source side of the 500 kOhm because the flip kicks the inp pin back by
* about 0.3 mV.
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

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

vdd  vdd  0 pwl(0 0 1u {vdd})
vinn inn0 0 {vref}
rinn inn0 inn 10k
vinp inp0 0 pwl(0 {vref+20m} 1 {vref+20m})
rinp inp0 inp 500k

xdut vdd 0 inp inn out lastemp_comp

xloadn load out 0   0   sg13_lv_nmos w=0.5u l=0.13u
xloadp load out vdd vdd sg13_lv_pmos w=1u   l=0.13u
cload  out  0 5f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(out) v(inp0) v(inn0) v(xdut.nbias) i(vdd)
let vhalf   = vsup/2
let vsettle = 0.9*vsup

* power-up from 0 V with inp 20 mV above inn
tran 10n $&tpwr 0 50n uic
meas tran nbias_final find v(xdut.nbias) at=$&tpwr
let nbias_near = nbias_final - 10m
meas tran t_bias when v(xdut.nbias)=$&nbias_near rise=1
meas tran out_early_high max v(out) from=0 to=$&t_bias
meas tran t_start when v(out)=$&vsettle rise=1
meas tran out_end_high find v(out) at=$&tpwr
set t_bias         = "$&t_bias"
set t_start        = "$&t_start"
set out_early_high = "$&out_early_high"
set out_end_high   = "$&out_end_high"

* power-up with inp 15 mV below inn, then ramps up and down
alter @vinp[pwl] = [ 0 $&vlow $&t2 $&vlow $&t3 $&vhigh $&t4 $&vhigh $&t5 $&vlow 1 $&vlow ]
tran 10n $&t6 0 $&tmax uic
let vdiff = v(inp0) - v(inn0)
meas tran out_early_low max v(out) from=0 to=$&tpwr
meas tran out_end_low find v(out) at=$&tpwr
meas tran d_rise find vdiff when v(out)=$&vhalf rise=1 from=$&t2
meas tran d_fall find vdiff when v(out)=$&vhalf fall=1 from=$&t4
let window = t2 - thold/2
meas tran idd_low avg i(vdd) from=$&window to=$&t2
let window = t4 - thold/2
meas tran idd_high avg i(vdd) from=$&window to=$&t4
set out_early_low = "$&out_early_low"
set out_end_low   = "$&out_end_low"
set d_rise        = "$&d_rise"
set d_fall        = "$&d_fall"
set idd_low       = "$&idd_low"
set idd_high      = "$&idd_high"

* step from 10 mV below inn to 10 mV above the rising threshold
let vbelow = vref - 10m
let vabove = vref + $d_rise + 10m
let tedge  = tpwr + 10n
alter @vinp[pwl] = [ 0 $&vbelow $&tpwr $&vbelow $&tedge $&vabove 1 $&vabove ]
tran 10n $&tstep 0 20n uic
meas tran t_out when v(out)=$&vsettle rise=1 from=$&tpwr

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let d_rise_mv = 1e3*$d_rise
let d_fall_mv = -1e3*$d_fall
let hyst_mv   = d_rise_mv + d_fall_mv
let offset_mv = (d_rise_mv - d_fall_mv)/2

let idd_ua = -1e6*$idd_low
if -1e6*$idd_high > idd_ua
  let idd_ua = -1e6*$idd_high
end

let t_dec_us   = 1e6*(t_out - tpwr)
let t_bias_us  = 1e6*$t_bias
let t_start_us = 1e6*$t_start

let start_ok = 0
if $out_end_high > 0.9*vsup
  if $out_end_low < 0.1*vsup
    let start_ok = 1
  end
end

let out_early_max_v = $out_early_high
if $out_early_low > out_early_max_v
  let out_early_max_v = $out_early_low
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
.endc

.end
