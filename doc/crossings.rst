Crossings
=========

The sign-off corners pair slow transistors with slow passives at low supply and cold, and
fast ones with fast passives at high supply and hot. The specification's ranges allow other
crossings, so we run each block's shortest bench once at four more of them with
``make crossings`` (``signoff/crossings/kumosc_crossings.toml``, not part of CI). The bias
blocks are judged by the stability and bias start-up benches, the mirror, ring and restorer
by the frequency bench in both ranges, the whole circuit by the spread bench in both ranges at
both supply ends, and the mirror's cascode bias by the RANGE toggle at slow and cold. The
whole-circuit benches simulate the flat extraction of the drawn top, and the bias benches each
block's own extraction (``tools/netlists.py`` on the run's folders). The figures are from the
run of 2026-12-26 started at 08:03 UTC on commit 3703588 (8.5 minutes of wall time, 41.0
CPU-minutes on eight cores), which ended in SIGNOFF PASS with no transient stopped. An earlier
run, on fe0215f with each block's own extraction and estimated wires between them, gave
duty cycles within 0.2 points and spreads within 0.05 points of these.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Duty, low and high range
     - Low-range frequency
     - Phase and gain margin, constant loop
     - Gain margin, CTAT loop
     - Bias start-up at -40 and 85 C
   * - ss, 2.7 V, -40 C, slow passives
     - 51.6%, 51.6%
     - 0.849 MHz
     - 69.1 deg, 14.3 dB
     - 15.8 dB
     - 37.2 us, 48.7 us
   * - ff, 2.7 V, 85 C, fast passives
     - 52.1%, 52.1%
     - 1.232 MHz
     - 55.1 deg, 22.7 dB
     - 20.1 dB
     - 30.3 us, 49.3 us
   * - ss transistors, fast passives and npn13G2, 3.3 V
     - 52.5%, 52.4%
     - 1.064 MHz
     - 57.3 deg, 20.5 dB
     - 18.5 dB
     - 31.1 us, 40.3 us
   * - ff transistors, slow passives and npn13G2, 3.3 V
     - 51.7%, 51.6%
     - 0.971 MHz
     - 65.7 deg, 16.8 dB
     - 17.1 dB
     - 43.8 us, 45.5 us

The CTAT loop's phase margin was at least 94.4 deg, the largest npn13G2 VCE 0.72 V and the
swing 100% everywhere. The bias start-up at fast and hot, low supply, 49.3 us, is within 0.7 us
of its 50 us limit, and at slow and cold it is 48.7 us.

The spread over -40, -10, 27, 55 and 85 C (low range and high range, at 2.7 and 3.6 V):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Low range, 2.7 and 3.6 V
     - High range, 2.7 and 3.6 V
   * - ss, -40 C corner models, slow passives
     - 2.46%, 2.43%
     - 2.12%, 2.07%
   * - ff, 85 C corner models, fast passives
     - 1.04%, 1.10%
     - 1.92%, 1.99%
   * - ss transistors, fast passives and npn13G2
     - 3.18%, 3.15%
     - 2.85%, 2.80%
   * - ff transistors, slow passives and npn13G2
     - 2.03%, 2.09%
     - 2.97%, 3.04%

The worst is 3.18% (slow transistors against fast passives, low range, 2.7 V, -255 ppm/K),
above the worst of the sign-off corners (2.46% at ss_cold), and the duty cycle stayed between
50.3% and 53.0% at every one of these 80 points.

The RANGE toggle at slow and cold (ss, 2.7 V, -40 C, slow passives) checks the mirror's cascode
bias stack where it has least headroom. The toggle is at 5 us there, because the slow
low-range clock gives only two periods before 4 us and the bench needs three. From low to high
the shortest CLK pulse was 47.5% of the shorter period and the clock settled within 2% in
20.2 us, and from high to low 48.4% and 10.5 us (limits 40% and 25 us). The toggle time is the
bench's ``tevent`` parameter, set to 5 us for this crossing in its configuration.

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
