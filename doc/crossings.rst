=============================
lastemp-guard range crossings
=============================

1. Corners
==========

The sign-off corners pair slow devices with the lowest supply and -40 C, and
fast devices with the highest supply and 125 C, each with the passives of the
same direction. The crossings below run every block bench where those pairs
do not hold. They are defined in ``benches/crossings.toml`` and run by
``make crossings``, outside CI.

The crossing corners are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 10 10

   * - Corner
     - Devices
     - rhigh, cmim
     - Supply
     - Temperature
   * - slow_cold
     - ss
     - wcs
     - 1.08 V
     - -40 C
   * - fast_low
     - ff
     - bcs
     - 1.08 V
     - 125 C
   * - ff_wcs
     - ff
     - wcs
     - 1.08 V
     - 125 C
   * - ss_bcs
     - ss
     - bcs
     - 1.08 V
     - -40 C

2. Results
==========

The figures below come from the schematics of the revised core, comparator
and ready block, in ``signoff sim benches/crossings.toml core comp ready xor
--corner slow_cold,fast_low,ff_wcs,ss_bcs -j 2`` (``make crossings``). The
core's supply figure is the largest change of a tap at its trip temperatures
from 1.02 to 1.32 V, against 0.1 % on the signed-off corners. The ready
delay is given over -40 to 125 C.

.. list-table::
   :header-rows: 1
   :widths: 10 12 40 12

   * - Block
     - Corner
     - Figures
     - Verdict
   * - core
     - slow_cold
     - hot tap ratio 80 C over 27 C 1.1743, taps over supply 0.058 %,
       injection 0.0002 %, open trim pin 2.7 mV
     - works
   * - core
     - fast_low
     - ratio 1.1769, taps over supply 0.083 %, injection 0.0001 %
     - works
   * - core
     - ff_wcs
     - ratio 1.1719, taps over supply 0.123 % (hot tap at 90 C),
       injection 0.0001 %
     - supply 0.023 % over
   * - core
     - ss_bcs
     - ratio 1.1781, taps over supply 0.049 %, injection 0.0001 %
     - works
   * - comparator
     - slow_cold
     - hysteresis 5.97 mV, offset -0.4 uV, ok and output correct
     - works
   * - comparator
     - fast_low
     - hysteresis 7.03 mV, offset -3.1 uV, ok and output correct
     - works
   * - comparator
     - ff_wcs
     - hysteresis 6.86 mV, offset -9.6 uV, ok and output correct
     - works
   * - comparator
     - ss_bcs
     - hysteresis 5.93 mV, offset 0.6 uV, ok and output correct
     - works
   * - ready
     - slow_cold
     - delay 8.93 to 9.02 us, supply_ok rises at 1.074 V worst, 5.8 us
       pulses held
     - works
   * - ready
     - fast_low
     - delay 6.01 to 6.12 us, supply_ok rises at 1.074 V worst
     - works
   * - ready
     - ff_wcs
     - delay 8.93 to 9.17 us, supply_ok rises at 1.076 V worst
     - works
   * - ready
     - ss_bcs
     - delay 5.92 to 6.05 us, lock-out releases 18 mV under the falling
       supply_ok threshold
     - works
   * - XOR
     - every corner
     - truth table correct, 0.25 to 0.31 ns, leakage 9 nA at most
     - works

3. Findings
===========

The revised core keeps its headroom at every crossing. With ss devices and
bcs passives its hot tap ratio lies 0.26 % above the typical 1.1750, and the
lock's cross corner now holds that case in every row.

With ff devices and wcs passives at 1.08 V the hot tap moves 0.123 % from
1.02 to 1.32 V at 90 C, 0.023 % more than the 0.1 % that the supply term of
the trimmed budget allows, which is about 0.4 C of hot trip error. The case
is listed in ``signoff/pending``.

An operating point of the core at that crossing and 90 C, at 1.02 and
1.32 V, shows where the change comes from. V_R1 rises 0.09 % and the hot
string mirror adds about 0.03 %. M2's drain ``c2`` rises 7.3 mV with the
supply and M1's drain ``c1`` 5.2 mV, so the pair's drain terms cancel only in
part, and M2 runs at about 5.3 UT of drain voltage there, where the weak
inversion drain term is still 0.5 % of its current by hand. NMOS cascodes of twice
the length (40u x 4u, with ``xcb1`` at 32u x 4u) were tried, and the figure
rose to 0.138 % (core bench, ff_wcs), so they were not kept.

The ready delay is set by rppd and MIM against a fixed fraction of the
supply, so it spans 5.92 to 9.17 us over the crossings, -40 to 125 C and the
signed-off corners, 1.55 times. Its shortest value exceeds the longest window
pulse of a power-up (5.75 us, power-up bench, tt and 86 C), and its longest
leaves 10.8 us of the 20 us start-up.
