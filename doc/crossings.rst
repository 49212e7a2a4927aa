Crossings
=========

The sign-off corners pair slow transistors with slow passives at low supply and cold, and
fast ones with fast passives at high supply and hot. The specification's ranges allow other
crossings, so we ran each block's shortest bench once at four more of them with
``make crossings`` (``signoff/crossings/kumosc_crossings.toml``, not part of CI). The bias
blocks are judged by the stability and bias start-up benches, the mirror, ring and restorer
by the frequency bench in both ranges. The frequency runs simulate the extracted mirror,
ring and restorer and the bias blocks' schematics, and the stability and bias start-up
runs the bias blocks' schematics. The figures are from the run of 2026-12-25 at 18:19 UTC,
on commit 7da6bf0, except the bias start-up column, which is from a run at 18:30 UTC with
the extractor's start-up boost described below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Duty, low and high range
     - Low-range frequency
     - Phase and gain margin, constant loop
     - Gain margin, CTAT loop
     - Bias start-up at -40 and 85 C
   * - ss, 2.7 V, -40 C, slow passives
     - 50.8%, 54.9%
     - 0.850 MHz
     - 68.9 deg, 11.9 dB
     - 11.2 dB
     - 36.4 us, 46.2 us
   * - ff, 2.7 V, 85 C, fast passives
     - 47.1%, 48.3%
     - 1.222 MHz
     - 55.5 deg, 19.8 dB
     - 16.5 dB
     - 28.4 us, 45.3 us
   * - ss transistors, fast passives and npn13G2, 3.3 V
     - 47.9%, 50.6%
     - 1.056 MHz
     - 57.4 deg, 17.5 dB
     - 13.9 dB
     - 30.8 us, 38.7 us
   * - ff transistors, slow passives and npn13G2, 3.3 V
     - 48.6%, 50.4%
     - 0.972 MHz
     - 65.6 deg, 14.5 dB
     - 13.1 dB
     - 45.5 us, 44.1 us

The CTAT loop's phase margin was at least 93.9 deg, the largest npn13G2 VCE 0.73 V and the
swing 100% everywhere.

Since iconst is drawn, the crossings simulate it from its extracted layout as well. A run of
``signoff run`` on the crossing configuration at 22:08 UTC met every row again. The constant
loop's margins were at least 56.5 deg (fast transistors, 2.7 V, 85 C) and 13.4 dB (slow, cold),
the CTAT loop's gain margin at least 11.2 dB (slow, cold), the slowest bias start-up 46.4 us
(slow, cold, 85 C), and the low-range frequencies 0.850, 1.222, 1.055 and 0.971 MHz in the
order of the table.

One row was missed at first. With fast transistors against slow passives at 85 C the bias
currents took 52.1 us to settle within 1% after the 10 us ramp (limit 50 us), and 51.3 us in
an earlier run, before the CTAT master grew from five to ten units and the bench's load on
VGC from 8 to 16 units. The bias start-up bench run again on that crossing (schematic, with
the start-up chain's capacitors) showed where the time goes: the start-up lets go at about
11 us, the constant current dips to 0.55 of its final value by 18 us and is back by 30 us,
but the CTAT current, whose OTA and extractor are biased from the constant loop, falls to
0.11 of its final value at 25 us and only settles within 1% at 51 us. As a first attempt,
the CTAT OTA's bias (MO2) at 1.5 um instead of 1 um settled the crossing in 47.5 us, but the
CTAT loop's gain margin fell to 6.8 dB at ss_cold (limit 10 dB), so that was not kept.

A second run that saved the extractor's nodes showed the cause more closely. The extractor's
bias comes from the constant loop, so it carries no current until about 11 us. Its node VX,
which sets the CTAT current, floats until then, is pulled to -0.05 V as the start-up lets go,
and then charges to its final 0.116 V only by 30 us, on an eighth of a unit. MS9 now pulls
the extractor's bias line while the start-up is active, as MS7 and MS8 do for the two OTAs,
so VX is charged before the start-up lets go. The crossing then settled in 44.1 us at 85 C
and 45.5 us at -40 C, the worst of every crossing is 46.2 us (ss_cold, 85 C), and the
loops' margins are unchanged, since MS9 is off once the start-up has let go.
