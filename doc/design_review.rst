Design review
=============

The plan was reviewed before design by working concrete cases through it, with no circuit
simulation. Each finding below names the fix that was built in and the run that covers it.
"Now" means the run exists and is part of ``signoff run``; "later" means the run is not built
yet and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One CTAT share cannot suit both ranges when the ring runs at 4.6 times the current
       density in the high range: the ring slope falls from about +3030 to +2480 ppm/K and the
       high range keeps -575 ppm/K, 7.2% over 125 K.
     - serious
     - Range fingers in every ring stage (gates and drains always connected, sources switched),
       so both ranges run at equal current density.
     - spread rows in both ranges at every corner, now; slope_ppm of both ranges printed by the
       spread bench, now.
   * - 2
     - A single tap cannot give 45 to 55% duty. A loaded complement inverter lags by T/10 and a
       light one trips mid-edge.
     - serious
     - Phase splitter on VRING: sharpening inverter, two inverters for TAP and one for TAPB,
       sized so that both rising edges arrive together. A transmission gate standing in for
       TAPB's second inverter did not pass the full swing at ss_cold and was taken out.
     - duty_typ and duty rows, now.
   * - 3
     - The restorer's rising edge is timed by ILIM (83 to 180 ns), so duty skews by 5 to 15% and
       moves with supply.
     - moderate
     - Both latch nodes fall through the NMOS pair and drive a latch in the VDD domain, so both
       CLK edges are NMOS-timed.
     - duty rows at ss_cold and ff_hot, now; duty at both supply ends in the supply bench, now.
   * - 4
     - At 200 fF per node VRING is 1.0 V, in moderate inversion near the zero-TC point, so the
       CTAT share overcompensates (13 to 25% spread).
     - moderate
     - VRING 100 to 150 mV below VTH at typical, about 300 fF per node, x between 0.4 and 0.75.
     - vring_v from the frequency bench and the spread rows, now.
   * - 5
     - CI CPU time reaches 65 to 77 minutes on 8 cores, past 120 if each point starts from the
       supply ramp.
     - serious
     - Points start from the DC operating point with a kick on one ring node and measure ten
       periods after a settling time shown by the start-up bench.
     - ``.ci/run`` prints each configuration's wall time, now; CPU time per bench in the
       README, now.
   * - 6
     - npn13G2 area mismatch (10% per instance) left out: Q1 as one instance and Q2 as eight
       give 2.74 mV of ΔVBE sigma and 2.6% of frequency in total.
     - moderate
     - Q1 and Q2 as 4 and 32 unit instances (about 1.4 mV).
     - mismatch row over 30 fixed-seed samples, now.
   * - 7
     - The current-mode core has a resistor-only state (both npn13G2 off, VA = VB = I R2). With
       1 mV of offset the loop collapses below 196 nA at -40 C.
     - serious
     - Node-A branch 5% wider, so the resistor-only state gives about 15 mV of error in the
       right direction. Start-up released on VA.
     - bias_start and bias_start_slow rows at every corner, now; bias_start_mismatch row, the
       -40 C bias start-up over 30 mismatch samples, now.
   * - 8
     - A PMOS pass device onto R3 gives a loop gain near 5 outside the OTA and a pole near
       120 kHz, so 45 degrees needs 20 pF and start-up takes 100 us.
     - serious
     - NMOS follower onto R3, with a diode-connected PMOS master on VGC in its drain. R3 is
       1 um wide.
     - pm_ctat, gm_ctat and bias_start rows, now.
   * - 9
     - The OTA's NMOS second stage holds VG to VSS, so a VDD step lands whole on every VSG and
       can drop the core into its resistor-only state.
     - serious
     - VG and VGC are gates of diode-connected PMOS masters and ride with VDD.
     - step_pulse and step_recover rows from the supply-step bench at -40 C (3.0 to 2.9 V and
       3.6 to 2.7 V in 1 us), now.
   * - 10
     - Toggling RANGE dumps about 370 fC onto VG, a 50 mV step for about 1.2 us.
     - moderate
     - Range switches in the cascode gates, driven by RANGE_S, a current-starved driver
       ramping over about 10 us.
     - toggle_pulse and toggle_settle rows from the RANGE toggle bench at -40 C in both
       directions, now.
   * - 11
     - Crowbar current in the output inverter, about 0.8 uA, puts the low range at 6.1 uA.
     - moderate
     - Long-channel pre-driver and the output stage driven from the latch.
     - current rows, including the stretch row, now.
   * - 12
     - The iconst branch pair and the CTAT pass device were not cascoded, so their VSD moves
       0.9 V over the supply range.
     - moderate
     - Branch pair and masters keep their VSD matched to the outputs they feed.
     - supply rows at every corner and temperature, now.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the plan's own slopes (ring +3000 ppm/K, CTAT -4000 to -5000 ppm/K) the CTAT share
       is 0.6 to 0.75, so the constant current is the minority, and no row shows it.
     - moderate
     - Steeper CTAT current (extractor overdrive that grows with temperature) and a CTAT share
       below 0.5 at 27 C, set by the mirror's unit counts.
     - ctat_share figure of the current bench, held below 0.5 by a row of the project's own,
       now (0.395 at tt, schematic, both ranges).
   * - 2
     - A set-reset latch driven by the two latch nodes sees both inputs active at each edge, so
       one CLK edge is still timed by ILIM (61% duty at 1 MHz with 20 fF and 0.3 uA).
     - serious
     - The set input is a three-input gate of A low, B high and the latch still reset, and the
       reset input the mirror of it, so each is a pulse that the latch ends itself (about
       0.56 ns at tt) and the two cannot be active together. Once a node has started to fall, a
       small NMOS on its sensor's output finishes the fall.
     - latch_pulse (at most 25 ns, a fifth of half a 4 MHz period) and latch_overlap (0 ns)
       rows of the project's own, from the frequency bench at every corner and both ranges,
       now; duty_typ and duty rows, now.

Review of the first landing
---------------------------

The first whole circuit was reviewed after it landed, from its sign-off run and the waveforms
of its benches.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - About one transient in six stopped with "timestep too small". The restorer's keeper on
       each latch node was gated by that node's own sensor output, a regenerative loop that
       ngspice could not follow where the keeper turns on. Some runs also lost their
       operating point, and the node hints came from one tt run.
     - serious
     - Keepers gated by a full-swing buffer of the sensor output and released when the lift
       starts. The operating point holds the splitter's first node low, starts the poly
       resistor nodes at a junction drop, and uses KLU.
     - every transient of the whole sign-off run; the step-sequence batches in the design
       failures. With the extracted restorer, 7 runs still could not run until the
       operating point also held the restorer's latch and the start-up chain's inner nodes
       got their capacitors (design failures: Operating point with the extracted restorer;
       Start-up chain nodes in the cold ramp).
   * - 2
     - Eleven devices were 0.15 um wide (MS1 to MS1f, MS3, MS7 and MS8 in iconst, MAN and MBN in
       the restorer), below the kit's 0.30 um for sg13_hv MOS, so the layout could never match.
     - serious
     - All at 0.30 um with the same W/L. The start-up was sized again (CS at 14 um by 14 um).
     - bias_start rows at every corner; the restorer's LVS.
   * - 3
     - The CTAT share of 0.395 overcompensated the ring by about -1100 ppm/K at every corner and
       in both ranges.
     - serious
     - Share set again from the slopes of the ring on each current alone (README, Temperature
       compensation): 0.218 of the current. A ten-unit CTAT master with four CTAT output
       units per group sets the share in steps of about 1.9%, and ten units gave the
       smallest worst-corner spread of nine, ten and eleven (design failures, Temperature
       spread).
     - spread rows at every corner, both ranges and both supply ends, with the extracted
       mirror, ring and restorer.
   * - 4
     - TAPB's edge is about 2.5 times slower than TAP's (54 against 21 ns at tt), so the duty
       cycle rests on where the NMOS pair trips.
     - moderate
     - First none: three splitters with alike edges skewed the duty cycle further (design
       failures, Phase splitter edges). The splitter was then removed, and the restorer
       compares the ring nodes n1 and n2 in an input pair of its own (review of the landed
       core, finding 13).
     - duty_typ and duty rows at every corner, and the spread, supply and frequency runs at
       85 C in the high range, on the extracted mirror, ring and restorer.
   * - 5
     - Through a RANGE toggle from low to high at -40 C the shortest CLK pulse is 35% of the
       high-range period (supply-step and RANGE-toggle benches, schematic). It was first
       put down to the two range switches of each ring stage turning on at different
       RANGE_S levels; a fast line for the ring switches showed that this is not the cause.
       The clock overshoots to about 4.7 MHz when the high-range cascodes open, because
       the units' gate charge pulls VG down by 30 mV (design failures, RANGE toggle from
       low to high).
     - moderate
     - 1.0 pF from the range cascodes' gate (CGR) to VDD, so that they open over several
       microseconds and the loops follow the charge (third of three recorded attempts).
     - toggle_pulse and toggle_settle rows, from the RANGE toggle bench at -40 C in both
       directions, with the extracted mirror.

Review of the landed core
-------------------------

The landed core (mirror, ring and restorer drawn, the bias blocks schematic) was reviewed by
running its own benches at the locked corners, at the process skews sf and fs and over more
temperatures.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - fs transistors with fast passives, high range, 2.7 and 3.6 V, -40 to 27 C: no CLK edge.
       TAPB reached only 0.50 V and the restorer held A low. With typical passives the duty
       cycle was 67.4% (fs, high range) and 44.3% (sf, low range), because TAP and TAPB came
       from inverter chains of different depth.
     - serious
     - Splitter removed. The restorer compares ring nodes n1 and n2 in a PMOS input pair on
       ILIM, so both CLK edges come from one crossing and no single tap can hold it (design
       failures, Clock stopped at the fs skew, and the three notes after it).
     - skew configuration ``signoff/kumosc_skews.toml``: spread bench at sf and fs, both
       ranges, both supply ends, rows on the spread and on the duty cycle's extremes over
       five temperatures, now.
   * - 14
     - ss, 2.7 V, -40 C: the mirror's cascode bias stack had no headroom, IB_CAS at 23 mV, the
       sink in triode at 36 nA of 119 nA, the output units at 0.90 V VSD against the masters'
       1.07 V.
     - moderate
     - MB3 removed, so IB_CAS is the cascode gate line itself: 0.45 V at ss_cold, output
       units within 21 mV of the masters' VSD at every corner (design failures, Cascode bias
       stack at ss_cold).
     - RANGE toggle at ss_cold in ``make crossings`` (recorded in the crossings document);
       supply rows at every corner, now.
   * - 15
     - ff, 3.6 V, 85 C: the CTAT loop's OTA input pair had 9 mV of VDS above VDSsat.
     - moderate
     - Pair bulk on VDD, which lifts the tail by about 0.5 V (design failures, OTA input pair
       headroom when hot).
     - ota_margin_constant and ota_margin_ctat rows (at least 0.1 V) from the stability bench
       at every corner, now.
   * - 16
     - Start-up: CLK gives pulses of 87 and 93 ns (17% of the final half period) about 18 us
       after the ramp starts.
     - moderate
     - None in the circuit. The start-up bench prints the shortest pulse and the end of the
       last pulse shorter than 40% of the final period (22.9 ns and 20.1 us at worst), and the
       datasheet asks for logic to be held in reset for 25 us after the ramp begins.
     - startup bench at every corner, both temperature ends, now (figures printed, no row).
   * - 17
     - Crossings: ss transistors against fast passives at 2.7 V spread 3.20% in the low range,
       above the documented worst.
     - lesser
     - Record both ranges at every crossing.
     - ``make crossings``, recorded in the crossings document.
   * - 18
     - 10 us ramp to 3.6 V, -40 C: short CLK pulses past 25 us; at ss, bias and clock
       settle after 50 us.
     - moderate
     - None; datasheet advice names the 2.7 V ramp.
     - Start-up benches at 3.6 V, outside sign-off.
