# lastemp-guard

lastemp-guard is a temperature-window tamper detector for the key store of a
network-switch chip on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to
125 C). Its flag is high only while the die lies between -10 and 80 C, so a
temperature fault-injection attack on the key store is seen as a low flag.

It ports the 0.18 um design of H. Kim et al., "Secure Circuit with Low-power
On-chip Temperature Sensor for Detection of Temperature Fault Injection
Attacks", Sensors and Materials, 2019. A weak-inversion beta multiplier with an
rhigh resistor makes a PTAT current, cascoded PMOS mirrors copy it into two
strings of the same rhigh units, and a cold and a hot tap, each with a 4-bit
trim, are compared with a 0.5 V reference by two self-biased hysteresis
comparators. A
static CMOS XOR of the two gives the window, and the flag is the window gated
by a supply monitor and a rising-edge delay.

```
            trim_cold[3:0]  trim_hot[3:0]
                  |               |
 vdd   +----------v---------------v-----+ tap_cold +-----------+ cold_ok +-----+
 ----->|          lastemp_core          |--------->| comp_cold |-------->|     | window
       | start-up, beta multiplier, R1, | tap_hot  +-----------+ hot_ok  | XOR |-------+
       | mirrors, two rhigh strings,    |--------->| comp_hot  |-------->|     |       |
       | tap multiplexers               |          +-----------+         +-----+       v
       +---------------+----------------+                                     +---------------+
                       | nbias                                                | lastemp_ready |--> flag
                       +----------------------------------------------------->| divider, delay|
                                          vdiv +-------------+  supply_ok     | vref sink, AND|
                                          ---->| comp_supply |--------------->|               |
                                               +-------------+                +---------------+
 vref ------> inverting input of all three comparators and the sink in lastemp_ready
```

## Results

The whole-circuit figures below come from the schematic with estimated wire
loads, in `signoff run signoff/lastemp_guard.toml`, at the corners named. The
drawn core's figures come from its extracted layout in
`signoff run signoff/lastemp_core.toml`. Both runs are those that `.ci/run`
made on a clean clone of commit 0c8d379 (both verdicts `SIGNOFF OPEN`). Every
row that is not met yet stands in `signoff/pending` with its reason, and the
model rows have no bench yet.

| Figure | Value | Limit | Row (run) |
|---|---|---|---|
| Trimmed trip error, worst of cold and hot | 0.85 to 3.65 C, worst at slow | 5 C | `trip_trimmed`, tt / slow / fast |
| Trimmed trip error at 1.08 and 1.32 V, trimmed at 1.2 V | 0.85 to 3.65 C | 5 C | `trip_trimmed_supply`, every corner |
| Hysteresis, smaller of the two | 3.0 to 3.4 C | 2 C | `hysteresis`, tt / slow / fast |
| Hysteresis at 1.08 and 1.32 V | 3.0 to 3.4 C | 2 C | `hysteresis_supply`, every corner |
| Untrimmed trip error, mean plus and minus 3 sigma | cold -5.6 to +5.9 C, hot -5.0 to +8.6 C | 20 C | `trip_untrimmed_cold` and `_hot`, tt, 30 samples |
| Trimmed flag at -40, 27, 125 C, mismatch samples at 1.08 V | correct in every sample | all 90 | `flag_trimmed_mismatch`, every corner |
| Chosen codes, smallest distance from 0 and 15 | 4 | 1 | `trim_code_margin`, every corner, 30 samples at 1.08 V |
| Code law, worst deviation from one-unit steps | 0.0011 to 0.012 % | 0.1 % | `code_law`, every corner |
| Trim readings, late movement in their slot | 0.0012 to 0.0062 % | 0.02 % | `trim_settled`, every corner |
| Window at an open-bus code 0000 | cold 5.25 to 10.55 C, hot 49.95 to 57.35 C | inside -10 to 80 C | `trip_open_cold`, `trip_open_hot`, every corner |
| Flag valid after a 1 us supply ramp | 7.5 to 19.6 us, latest at slow and 74 C | 20 us | `startup`, 21 points |
| Supply power, settled | 6.21 uW | 16 uW | `power`, tt |
| Trimmed flag and comparator states after power-up | correct at 7 of 7 temperatures at tt, 21 of 21 over the corners | all | `function_typical`, `function_corners` |
| Flag before valid, outside the window | 15 to 35 mV | 0.108 V | `powerup_flag_low`, 18 points |
| Supply monitor's rising threshold, 3 sigma, VREF 1 % high | 1.073 to 1.074 V | 1.08 V | `supply_threshold`, every corner |
| Flag with a window comparator's bias held off | 11 uV or less | 0.108 V | `flag_low_bias_off`, -40 and 125 C |
| Flag through a 200 us supply ramp | 40 mV or less, ending in the right state | 0.108 V | `flag_low_slow_ramp`, `slow_ramp_end_state` |
| Flag through 0.24 V supply steps | 1.7e-5 vdd outside, 0.9986 vdd inside | 0.1 / 0.9 vdd | `supply_step_outside`, `supply_step_inside` |
| Phase margin of M1's loop | 16.4 to 39.9 degrees | 45 degrees | `stability`, every corner; open |
| Hot tap, 80 C over 27 C, extracted core | 1.1741 to 1.1820, low at slow | 1.17543 to 1.18251 | `hot_ratio`; open at slow |
| Taps over the supply, extracted core | 2.38 to 3.30 % | 0.1 % | `taps_over_supply`; open |
| Mirror sigma over mean, hot tap at 27 C, extracted core | 0.59 % | 0.7 % | `mirror_sigma`, tt, 30 samples |
| Drawn core | 51,575 um2, DRC clean, LVS match | | `lastemp_core.toml` |

Each trip edge is the end of a branch followed in 2 C steps and refined in
0.1 C steps from the exact solution of its last coarse point, so it is known
to 0.05 C. A trip run took 35 to 119 s, 68 s on average, with eight runs
sharing the machine. That `.ci/run` took 1915 s of wall time on 8 cores, over
the 30 minutes aimed for.

## Use

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make trip` | the main job: trim at 27 C and 1.2 V, then the trip points at the typical corner |
| `make test` | the unit tests, then `signoff run` on every configuration in `signoff/` |

`make layout` draws the core into `build/gds/lastemp_core.gds` (the sign-off
targets run it first), and `make layout-png` redraws `doc/layout.png` from it.
The targets below run outside CI.

| Target | What it runs |
|---|---|
| `make core`, `make powerup` | the core block bench and its saturation margins at the four corners, the power-up bench at tt |
| `make tables` | the gm/ID and delay tables behind the sizing comments |
| `make crossings` | every block bench at the range crossings (`doc/crossings.rst`) |
| `make trip-edge-check` | one typical trip run, then each trimmed edge again in 0.05 C steps |
| `make extracted` | the trip and power-up benches at tt with the extracted core |

`.ci/run` installs what the tests use and runs `make test`.

## Tools

The project needs ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with numpy, pytest and gdstk, KLayout's Python module for the kit's PCells
(`$PYTHON_EXE`), and `signoff`, the sign-off command installed on the machine.
`signoff` is the project's sign-off: it runs the benches at the corners of
the locked limits, checks the drawn core's DRC and LVS, and holds each figure
to the specification. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top level `lastemp_guard` |
| `benches/` | ngspice decks, the trip command bench, the shared trim procedure and the post scripts |
| `lastemp/` | the measurements and the ngspice runner that the benches use |
| `layout/` | the gdstk script that draws the core from the kit's PCells, and its picture script |
| `signoff/` | the locked limits, the two sign-off configurations and the pending list |
| `tests/` | unit tests, planted faults (`tests/faults/`) and test cases |
| `tools/` | the gm/ID and delay table generator |
| `doc/` | design review, failure notes, range crossings, sizing tables, the layout picture |
