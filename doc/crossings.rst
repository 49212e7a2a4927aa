Crossings
=========

The sign-off corners pair slow transistors with slow passives at low supply and cold, and
fast ones with fast passives at high supply and hot. The specification's ranges allow other
crossings, so we ran each block's shortest bench once at four more of them with
``make crossings`` (``signoff/crossings/kumosc_crossings.toml``, not part of CI). The bias
blocks are judged by the stability and bias start-up benches, the mirror, ring and restorer
by the frequency bench in both ranges. Every figure here is from the schematic, in the run of
2026-12-25 that ended at 10:02 UTC.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Duty, low and high range
     - Low-range frequency
     - Phase and gain margin, constant loop
     - Gain margin, CTAT loop
     - Bias start-up at -40 and 85 C
   * - ss, 2.7 V, -40 C, slow passives
     - 53.4%, 55.5%
     - 0.863 MHz
     - 69.3 deg, 11.8 dB
     - 11.2 dB
     - 37.4 us, 45.2 us
   * - ff, 2.7 V, 85 C, fast passives
     - 48.1%, 46.2%
     - 1.206 MHz
     - 55.9 deg, 19.7 dB
     - 16.5 dB
     - 27.8 us, 46.8 us
   * - ss transistors, fast passives and npn13G2, 3.3 V
     - 49.1%, 49.3%
     - 1.058 MHz
     - 57.8 deg, 17.4 dB
     - 13.9 dB
     - 32.2 us, 37.6 us
   * - ff transistors, slow passives and npn13G2, 3.3 V
     - 50.1%, 50.3%
     - 0.976 MHz
     - 65.9 deg, 14.4 dB
     - 13.1 dB
     - 47.1 us, 51.3 us

The CTAT loop's phase margin was at least 93.9 deg, the largest npn13G2 VCE 0.73 V and the
swing 100% everywhere.

One row was missed. With fast transistors against slow passives at 85 C the bias currents
took 51.3 us to settle within 1% after the 10 us ramp (limit 50 us). The bias start-up bench
run again on that crossing (schematic, with the start-up chain's capacitors) gave 51.3 us and
showed where the time goes: the start-up lets go at about 11 us, the constant current dips to
0.55 of its final value by 18 us and is back by 30 us, but the CTAT current, whose OTA and
extractor are biased from the constant loop, falls to 0.11 of its final value at 25 us and
only settles within 1% at 51 us. With the CTAT OTA's bias (MO2) at 1.5 um instead of 1 um the
crossing settled in 47.5 us, but the CTAT loop's gain margin fell to 6.8 dB at ss_cold
(limit 10 dB), so that was not kept, and the case stays in the pending list.
