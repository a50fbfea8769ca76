* ==============================================================================
* trim.ctl : one-time trim at 27 C and 1.2 V
* ==============================================================================
* Included by the trip and power-up decks. They name the supply vsup (DC value
* the row's supply, ramp to 1.2 V for the trim), the reference source vvref
* (DC 0.5 V, same ramp), the code sources of trim_pins.inc, the device xdut
* and its vref pin.
* The codes are read in one power-up transient at 27 C in which both buses
* step together, 2 us per code. Stepping the code in a DC analysis made the
* comparator latches fight Newton at every step, which fell back to slow
* transient operating points.

.control

* published trim constants, typical corner
set d_cold = 0.0029
set d_hot  = 0.0037
set r_cold = 1.1370
set r_hot  = 0.8510

set run_temp = $temp
alter vcode_cold dc = 0
alter vcode_hot dc = 0
option temp = 27
tran 20n 52u 0 50n uic

* readings 1.8 us after each code change, on a uniform 20 ns grid
linearize v(xdut.tap_cold) v(xdut.tap_hot) v(vref)
let taps_cold = vector(16)
let taps_hot  = vector(16)
let vrefs     = vector(16)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let index = 1090 + 100 * $code
  let taps_cold[$code] = v(xdut.tap_cold)[index]
  let taps_hot[$code]  = v(xdut.tap_hot)[index]
  let vrefs[$code]     = v(vref)[index]
  let tap_cold = taps_cold[$code]
  let tap_hot  = taps_hot[$code]
  let vref_pin = vrefs[$code]
  echo "trim_cold $code $&tap_cold $&vref_pin"
  echo "trim_hot $code $&tap_hot $&vref_pin"
end

let errors_cold = abs(taps_cold - (vrefs - $d_cold) * $r_cold)
let errors_hot  = abs(taps_hot - (vrefs + $d_hot) * $r_hot)
let smallest_cold = vecmin(errors_cold)
let smallest_hot  = vecmin(errors_hot)
set best_cold = -1
set best_hot  = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if errors_cold[$code] = smallest_cold
    set best_cold = $code
  end
  if errors_hot[$code] = smallest_hot
    set best_hot = $code
  end
end
echo "trim_choice $best_cold $best_hot"

* chosen codes, at the run's own temperature and the row's supply
* Every waveform is made flat, because a transient operating point that a
* later analysis falls back on would otherwise replay the trim staircase.
option temp = $run_temp
let row_vdd = @vsup[dc]
alter @vsup[pwl] = [ 0 $&row_vdd 1 $&row_vdd ]
alter @vvref[pwl] = [ 0 0.5 1 0.5 ]
alter @vtrim_step[pwl] = [ 0 0 1 0 ]
alter vcode_cold dc = $best_cold
alter vcode_hot dc = $best_hot
.endc
