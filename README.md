# lastemp-guard

lastemp-guard is a temperature-window tamper detector for the key store of a
network-switch chip on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to
125 C). Its flag is high only while the die lies between -10 and 80 C, so a
temperature fault-injection attack on the key store is seen as a low flag.

It ports the 0.18 um design of H. Kim et al., "Secure Circuit with Low-power
On-chip Temperature Sensor for Detection of Temperature Fault Injection
Attacks", Sensors and Materials, 2019. A weak-inversion beta multiplier with an
rhigh resistor makes a PTAT current, a PMOS mirror copies it into a string of
the same rhigh units, and a cold and a hot tap, each with a 4-bit trim, are
compared with a 0.5 V reference by two self-biased hysteresis comparators. A
static CMOS XOR of the two gives the window, and the flag is the window gated
by a supply monitor and a rising-edge delay.

```
            trim_cold[3:0]  trim_hot[3:0]
                  |               |
 vdd   +----------v---------------v-----+ tap_cold +-----------+ cold_ok +-----+
 ----->|          lastemp_core          |--------->| comp_cold |-------->|     | window
       | start-up, beta multiplier, R1, | tap_hot  +-----------+ hot_ok  | XOR |-------+
       | mirrors, rhigh string, 16:1    |--------->| comp_hot  |-------->|     |       |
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

The figures below come from the schematic with estimated wire loads, in one
`signoff run signoff/lastemp_guard.toml` (the run that `make test` makes).
Every row that is not met yet stands in `signoff/pending` with its reason,
and the model rows have no bench yet.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Trimmed flag and comparator states correct after power-up, -40 to 125 C | 7 of 7 temperatures at tt, 21 of 21 over the corners | all | `signoff run`, function_typical and function_corners |
| t_valid after a 1 us supply ramp | 8.1 to 16.3 us | 20 us | `signoff run`, startup, every corner at -40, 27, 125 C |
| Supply power, settled | 6.34 uW | 16 uW | `signoff run`, power, tt |
| Trimmed trip error, worst of cold and hot | 0.5 / 2.5 / 1.5 C | 5 C | `signoff run`, trip_trimmed, tt / slow / fast |
| Trimmed trip error, stretch | 2.5 C worst | 3 C | `signoff run`, trip_trimmed_stretch, slow |
| Hysteresis, smaller of the two | 4 / 3 / 3 C | 2 C | `signoff run`, hysteresis, tt / slow / fast |
| Untrimmed trip error, mean and 3 sigma | cold +0.1 and 6.5 C, hot +1.7 and 7.1 C (27 of 30 samples) | 20 C | `signoff run`, trip_untrimmed_cold and _hot, tt |
| Trimmed flag at -40, 27, 125 C, mismatch samples at 1.08 V | correct in 79 of 90, no value in 11 | all 90 | `signoff run`, flag_trimmed_mismatch |
| Code law, worst deviation from one-unit steps | 0.051 % | 0.1 % | `signoff run`, code_law, slow |
| Flag before t_valid outside the window | 0.036 V worst | 0.108 V | `signoff run`, powerup_flag_low, every corner |

A trip point is read from DC temperature sweeps in 1 C steps, so it is known
to about 1 C (see doc/failures.rst, section 4.3).

## Use

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make trip` | the main job: trim at 27 C and 1.2 V, then the trip points at the typical corner |
| `make test` | the unit tests, then `signoff run` on every configuration in `signoff/` |

`make layout` draws the core into `build/gds/lastemp_core.gds` (the sign-off
targets run it first), and `make layout-png` redraws `doc/layout.png` from it.
`make core`, `make powerup`, `make tables` and `make crossings` run the core
block, the power-up bench, the gm/ID and delay tables, and the range
crossings outside CI. `.ci/run` installs what the tests use and runs
`make test`.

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
| `doc/` | design review, failure notes, sizing tables, the layout picture |
