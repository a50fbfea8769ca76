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

The whole-circuit figures below come from the schematic, in
`signoff run signoff/lastemp_guard.toml`, at the corners named (tt, slow,
fast and cross, where cross is ss devices with bcs passives at 1.08 V and
125 C). The drawn core's figures come from its extracted layout in
`signoff run signoff/lastemp_core.toml`. Both runs are those that `.ci/run`
made on a clean clone of commit 7fd53fc (both verdicts `SIGNOFF OPEN`). Every row that
is not met stands in `signoff/pending` with its reason, and the model rows
have no bench yet.

| Figure | Value | Limit | Row (run) |
|---|---|---|---|
| Trimmed trip error, worst of cold and hot | 0.85 to 2.35 C, worst at fast | 5 C (stretch 3 C) | `trip_trimmed`, every corner, schematic |
| Trimmed trip error at 1.08 and 1.32 V, trimmed at 1.2 V | 0.85 to 2.35 C | 5 C | `trip_trimmed_supply`, every corner, schematic |
| Hysteresis, smaller of the two | 3.0 to 3.3 C | 2 C | `hysteresis`, `hysteresis_supply`, every corner, schematic |
| Hysteresis in every mismatch sample at 1.08 V | 2.5 to 3.6 C | 2 C | `hysteresis_mismatch`, 120 samples, schematic |
| Untrimmed trip error at mid-scale code 8, mean plus and minus 3 sigma | cold -6.8 to +7.0 C, hot -9.3 to +5.5 C | 20 C | `trip_untrimmed_cold` and `_hot`, tt, 30 samples, schematic |
| Trimmed flag at -40, 27, 125 C, mismatch samples at 1.08 V | correct in every sample | all 120 | `flag_trimmed_mismatch`, every corner, schematic |
| Chosen codes, smallest distance from 0 and 15 | 4 | 1 | `trim_code_margin`, every corner, 30 samples at 1.08 V |
| Code law, worst deviation from one-unit steps | 0.0004 to 0.033 % | 0.1 % | `code_law`, every corner, schematic |
| Trim readings, late movement in their slot | 0.0016 to 0.018 % | 0.02 % | `trim_settled`, every corner, schematic |
| Window at an open-bus code 0000 | cold 3.75 to 6.65 C, hot 51.05 to 54.85 C | inside -10 to 80 C | `trip_open_cold`, `trip_open_hot`, every corner, schematic |
| Flag valid after a 1 us supply ramp | 5.6 to 25.9 us, latest at slow and 0 C | 20 us | `startup`, 28 points, schematic; open |
| Supply power, settled | 8.50 uW | 16 uW | `power`, tt, schematic |
| Trimmed flag and comparator states after power-up | correct at 7 of 7 temperatures at tt, 28 of 28 over the corners | all | `function_typical`, `function_corners`, schematic |
| Flag before valid, outside the window | 15 to 37 mV | 0.108 V | `powerup_flag_low`, 24 points, schematic |
| Taps' overshoot and 1 % settling after a supply ramp | up to 38.8 % (fast, -40 C), 5.6 to 16.6 us | 0.3 %, 5 us | `core_powerup_overshoot`, `core_powerup_settle`, schematic; open |
| Longest window pulse at power-up | 5.75 us (tt, 86 C) | 5.8 us | `window_pulse`, 40 points, schematic |
| Ready delay over -40 to 125 C | 6.02 to 9.06 us | 5.8 to 11 us | `ready_delay_min`, `ready_delay_max`, every corner, schematic |
| Supply monitor's rising threshold, 3 sigma, VREF 1 % high | 1.074 to 1.075 V | 1.08 V | `supply_threshold`, every corner, schematic |
| Flag with a window comparator's bias held off | 11 uV or less | 0.108 V | `flag_low_bias_off`, -40 and 125 C, schematic |
| Flag through a 200 us supply ramp | 40 mV or less, ending in the right state | 0.108 V | `flag_low_slow_ramp`, `slow_ramp_end_state`, schematic |
| Flag through 0.24 V supply steps | 3.1e-4 vdd outside; inside 0.9986 vdd or more, except slow and 0 C, where the flag is not yet valid | 0.1 / 0.9 vdd | `supply_step_outside`, `supply_step_inside` (open), schematic |
| Phase margin of the core's loops | 57.6 to 64.1 degrees | 45 degrees | `stability`, every corner, schematic |
| Hot tap, 80 C over 27 C | 1.1736 to 1.1775 | 1.17148 to 1.17853 | `hot_ratio`, every corner, extracted core |
| Taps over the supply, 1.02 to 1.32 V | 0.051 to 0.082 % | 0.1 % | `taps_over_supply`, every corner, extracted core |
| Open trim bus leaking 1 GOhm to vdd | pins 2.8 mV or less, taps within 0.0001 % of 0000 | 0.108 V, 0.2 % | `open_bus_pin`, `open_bus_taps`, every corner, extracted core |
| Mirror sigma over mean, hot tap at 27 C | 0.85 % | 0.7 % | `mirror_sigma`, tt, 30 samples, extracted core; open |
| Drawn core | 114,375 um2, DRC clean, LVS match | | `lastemp_core.toml` |

The trim is made once at 27 C and 1.2 V. For each tap the code is the one
whose tap voltage lies nearest (VREF - 2.9 mV) x 1.1370 for the cold tap and
(VREF + 3.7 mV) x 0.8510 for the hot tap, with VREF read at its pin.

Each trip edge is the end of a branch followed in 2 C steps and refined in
0.1 C steps from the exact solution of its last coarse point, so it is known
to 0.05 C. That `.ci/run` took 1486 s of wall time on 8 cores, of which the
whole-circuit rows took 1395 s.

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
