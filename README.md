# kumosc

kumosc is the always-on clock of an SG13G2 microcontroller. A five-stage ring runs in
subthreshold from its own supply node VRING, and that node is fed with a current. Most of the
current is temperature independent, and a smaller CTAT share cancels the ring's own speed-up
when hot. The RANGE pin selects 1 MHz or 4 MHz by scaling both shares by four and switching
four times the device width into every ring stage, so the ring runs at the same current
density in both ranges. The restorer compares two neighbouring ring nodes and turns their
crossings into a rail-to-rail clock. kumosc runs from 2.7 to 3.6 V over -40 to 85 C and drives
50 fF. Every device is an sg13_hv MOS, npn13G2, rppd or cap_cmim of the IHP SG13G2 PDK.

```
          +-----------+  VG   +-------------------+  VRING  +--------------+ TAP  +--------------+
 VDD ---> | iconst    |------>| mirror            |-------->| ring         |----->| restorer     |--> CLK
          | + OTA     |       | constant + CTAT,  | RANGE_S | 5 stages,    | TAPB | PMOS pair,   |  (50 fF)
          +-----------+       | x1 or x4,         |-------->| range fingers|----->| SR latch,    |
          +-----------+       | slow RANGE driver |         | n1, n2 out   |      | output stage |
          | ctat      |------>|                   |  ILIM   +--------------+      +--------------+
          | + OTA     |  VGC  |                   |--------------------------------------^
          +-----------+       +-------------------+
                                        ^ RANGE
```

| Port | Direction | Function |
|---|---|---|
| VDD | supply | always-on rail, 2.7 to 3.6 V |
| VSS | ground | ground and substrate |
| RANGE | input, VDD domain | low selects 1 MHz, high selects 4 MHz |
| CLK | output, VDD domain | rail-to-rail clock into up to 50 fF |

## Results

The figures below were printed by the whole sign-off of `signoff/kumosc.toml` in a fresh
clone of commit 1605ff6 with an empty HOME on 2026-12-26 (`.ci/run`, started 00:27 UTC,
SIGNOFF OPEN). Every block is simulated from its own extracted layout, and the wires between
blocks from the loads of the drawn top in `cells/kumosc_wires.spice`. Rows that are not met are
listed in `signoff/pending` with their best figure.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| Frequency, low range | 0.95 to 1.05 MHz | 1.003 MHz | tt | met |
| Frequency, high range | 3.8 to 4.2 MHz | 4.040 MHz | tt | met |
| Temperature spread | at most 7% (stretch 2% at tt) | 2.43%, and 0.36 to 0.96% at tt | ss_cold, low range, 2.7 V | met, stretch met |
| Supply change | at most 5% | 0.17% | ff_hot, high range, 85 C | met |
| Supply current, low range | at most 10 uA (stretch 6 uA) | 6.55 uA | tt | met, stretch not met |
| Supply current, high range | at most 16 uA | 15.32 uA | tt | met |
| Start-up, 0 to 2.7 V in 10 us | at most 150 us | 47.8 us | ss_cold, 85 C | met |
| Mismatch, sigma over mean | at most 3% | 1.34% over 30 samples | tt | met |
| Duty cycle, typical | 45 to 55% | 52.1 to 52.2% | tt | met |
| Duty cycle, every corner | 40 to 60% | 51.7 to 52.2% | tt, low range | met |
| Output swing | at least 95% of VDD | 100% | every corner | met |
| Phase margin, constant loop | at least 45 deg | 55.3 deg | ff_hot | met |
| Gain margin, constant loop | at least 10 dB | 14.3 dB | ss_cold | met |
| Phase margin, CTAT loop | at least 45 deg | 94.4 deg | ff_hot | met |
| Gain margin, CTAT loop | at least 10 dB | 15.8 dB | ss_cold | met |
| Bias start-up, 10 us ramp | at most 50 us | 48.6 us | ss_cold, 85 C | met |
| Bias start-up, 1 ms ramp | at most 50 us | 0 us | every corner | met |
| Largest npn13G2 VCE | at most 1 V | 0.72 V | tt, -40 C | met |
| OTA headroom, constant loop | at least 0.1 V above VDSsat | 0.43 V | ff_hot | met |
| OTA headroom, CTAT loop | at least 0.1 V above VDSsat | 0.41 V | ff_hot | met |
| CTAT share of the ring current | at most 0.5 | 0.218 | tt | met |
| Restorer latch pulse | at most 25 ns | 1.28 ns | ss_cold, high range | met |
| Restorer latch overlap | 0 ns | 0 ns | every corner | met |
| Supply step at -40 C, shortest pulse | at least 40% | 48.7% | 3.0 to 2.9 V | met |
| Supply step at -40 C, recovery | at most 20 us | 6.1 us | 3.6 to 2.7 V | met |
| RANGE toggle at -40 C, shortest pulse | at least 40% | 47.6% (48.7% from high to low) | low to high | met |
| RANGE toggle at -40 C, settling | at most 25 us | 21.6 us (10.8 us from high to low) | low to high | met |
| Bias start-up at -40 C over 30 samples | at most 50 us | 41.1 us | tt, sample 28 | met |
| LU.b, every drawn block | at most 20 um | 17.3 um | OTA | met |
| Wide-metal spacing, every drawn block | 0 | 0 | | met |
| Model against transistors | at most 2% | none | | no model yet |

The same run's other configurations all ended in SIGNOFF PASS. At the process skews
(`signoff/kumosc_skews.toml`, sf and fs transistors with fast passives, both ranges, both
supply ends, five temperatures each) the spread was at most 3.50% (sf, low range, 2.7 V),
and the duty cycle stayed within 48.4% (fs, high range, 3.6 V) and 54.1% (sf, high range,
2.7 V). The drawn top level's own configuration gave 1.004 MHz and 4.043 MHz at tt on its
flat extraction. Each block's own row is given under Layout, and the crossing runs outside CI
are in `doc/crossings.rst`. Every transient and operating point of the run finished, and none
of its run logs holds "timestep too small" or an aborted run. The start-up bench's final
frequency, from the last five periods before 60 us, was within 0.35% of the steady frequency
of the spread bench at the same corner and temperature (ss_cold, 85 C, where the bias still
moves by 0.5% in the last 10 us; tt and ff_hot within 0.21%). The mismatch draws depend on
the devices in the netlist, since the kit draws a value for every cap_cmim and resistor strip
as well, so the mismatch figure is not comparable sample by sample with earlier runs.

## Clock path

A five-stage ring has no node in exact antiphase with another, so a clock taken from one node
through inverters always carries one unpaired inverter delay in one of its edges. That delay
depends on the NMOS-to-PMOS strength, and at the fs process skew it stopped the earlier
splitter-driven restorer in the high range (Design failures, Clock stopped at the fs skew).

The ring's nodes n1 and n2 therefore leave the ring cell directly as TAP and TAPB. They carry
the same waveform shifted by 0.6 of a period, so their two crossings in each period are about
half a period apart, and what is left of the NMOS-to-PMOS ratio is the ring's own difference
between rise and fall, scaled down by about ten. In the restorer a PMOS input pair with its
tail on ILIM compares TAP with TAPB. The winning side's small NMOS diode is mirrored thirty
times into the pull-down of its latch node (A or B), and a sink of 0.15 ILIM on each diode
pulls the losing side off. The latch nodes fall fast through these pull-downs and rise slowly
through the ILIM-limited cross-coupled PMOS load, so each falling edge makes a short set or
reset pulse, and both CLK edges are timed by NMOS pull-downs through the SR latch, a
long-channel pre-driver and the output inverter. No single tap can hold the restorer in one
state, since the pair only ever compares the two.

## Temperature compensation

A current-fed ring settles at the ring supply VRING where it draws the fed current, and its
frequency rises with temperature at a fixed current because VRING falls. The mirror feeds
the ring from two kinds of units on the same 2u/25u device: constant units on VG and CTAT
units on VGC. We measured the ring on each current alone with the spread bench (schematic,
low range, 3.3 V, five temperatures, runs made for commit 8b39436), once with all seven output units on VG and once with
all seven on VGC:

| Corner | Ring on the constant current | Ring on the CTAT current |
|---|---|---|
| tt | +1389 ppm/K | -4689 ppm/K |
| ss_cold | +1260 ppm/K | -4155 ppm/K |
| ff_hot | +1537 ppm/K | -4936 ppm/K |

The CTAT figures come from the four (tt, ss_cold) or three (ff_hot) temperatures at which the
slow clock still left ten periods in the bench's window of that time. Because the frequency
is close to proportional to the fed current, the frequency at a given share is close to the
weighted sum of the two curves, so we picked the share with the smallest worst-corner
spread of that sum, about 0.22 of the current at 27 C. The share is set by the number of
units in the CTAT master in the ctat block, which divides the CTAT current among them. The
mirror has 5 constant and 4 CTAT output units in the low range, and each CTAT output unit
copies one master unit, so one master unit more or less moves the share by about 1.9% of the
ring current. Narrow output units, which would have given fine steps in the mirror itself,
did not track the 2u/25u masters over temperature (Design failures, Temperature spread).
We ran the spread bench at its worst points with nine, ten and eleven master units:

| CTAT master units | Share | Worst spread | Where |
|---|---|---|---|
| 9 | 0.236 | 3.67% | ss_cold, low range, 2.7 V |
| 10 | 0.218 | 2.73% | ff_hot, high range, 3.6 V |
| 11 | 0.202 | 4.15% | ff_hot, high range, 3.6 V |

These come from the spread bench on the extracted mirror, ring and restorer, before the ring
was redrawn with fewer fingers: the whole sign-off started at 16:45 UTC for ten units and
`signoff sim` runs at about 17:15 UTC for nine and eleven. We kept ten units, a share of
0.218 (current bench, tt).

## Blocks

| Cell | Source | Contents | Layout |
|---|---|---|---|
| kumosc_ota | `cells/kumosc_ota.cir` | two-stage Miller OTA, used in both bias loops | `layout/kumosc_ota.py`, 120.0 by 71.2 um |
| kumosc_iconst | `cells/kumosc_iconst.cir` | current-mode constant current (ΔVBE/R1 + VBE/R2), start-up, bias outputs | `layout/kumosc_iconst.py`, 313.0 by 175.9 um |
| kumosc_ctat | `cells/kumosc_ctat.cir` | \|VTHp\| extractor, NMOS follower onto R3, ten-unit CTAT master | `layout/kumosc_ctat.py`, 111.3 by 99.3 um |
| kumosc_mirror | `cells/kumosc_mirror.cir` | cascoded summing mirror, range switches with a slow cascode gate, RANGE_S driver, ILIM | `layout/kumosc_mirror.py`, 157.3 by 72.0 um |
| kumosc_ring | `cells/kumosc_ring.cir` | five stages with range fingers, n1 and n2 as TAP and TAPB | `layout/kumosc_ring.py` |
| kumosc_restorer | `cells/kumosc_restorer.cir` | PMOS input pair on ILIM, mirrored pull-downs, ILIM-limited cross-coupled load, buffered fall keepers, SR latch, output stage | `layout/kumosc_restorer.py` |
| kumosc_bias | `cells/kumosc_bias.spice` | iconst, ctat and their two OTAs (hand-written) | placed by the top |
| kumosc | `cells/kumosc.spice` | top level (hand-written) | `layout/kumosc.py`, 497.3 by 426.9 um |

Each leaf cell is written as a short device list in `cells/*.cir`, with the reason for each
size beside the device. `tools/cir2sch.py` types it out as the xschem schematic and symbol in
`xschem/`, which are committed beside it, and xschem netlists the schematics into
`build/schematic/`. `make test` fails when a schematic is out of date with its device list.

## Layout

Each block is one KLayout script in `layout/` that places the kit's PCells one at a time and
draws the wires as plain shapes, and `make gds` writes the GDS to `build/gds/`. Each block has
a sign-off configuration of kind analog of its own (`signoff/kumosc_<block>.toml`) with the
kit's DRC, an LVS match and one row from a short bench of that block alone, judged on its
extracted netlist at tt, ss_cold and ff_hot.

| Block | Matching | Row of its own (extracted, worst corner, same run) |
|---|---|---|
| OTA | input pair in 2u/12.5u fingers in the order MP1 MP2 MP2 MP1 and loads in 1u/25u fingers in the order MN1 MN2 MN2 MN1, each about one centroid with a dummy at each end, bias and tail units beside the pair, RZ in 50 strips of 64 um in series, CC over the PMOS row | open-loop DC gain at the CTAT loop's bias and levels, 121.2 dB at ff_hot (at least 80 dB) |
| iconst | 36 npn13G2 in a 6 by 6 common centroid with Q1 in the middle and a ring of 28 dummies, R2a and R2b interleaved in 300 um rppd units about R1's three, branch pairs and master units interdigitated in one row with two dummies at each end | temperature coefficient of one master unit's current, -17.7 ppm/K at ff_hot and +9.2 ppm/K at ss_cold (-200 to +200 ppm/K) |
| ctat | ten 2u/25u master units in one row with a dummy at each end, R3 in 25 strips with a dummy strip at each end, MX3 in two 100 um fingers in a well of its own on VX | CTAT current's temperature slope, -6234 ppm/K at ss_cold and -8739 ppm/K at ff_hot (-10400 to -4600 ppm/K) |
| mirror | 43 units of 2u/25u in one row, constant and CTAT units of both ranges interleaved about one centroid, two dummies at each end, cascodes in a row of their own | high over low range current, 3.9981 at ff_hot (3.92 to 4.08) |
| ring | five identical stages in a row, node tracks of equal length, each node capacitor beside its stage | ring supply at 0.9 uA, 0.471 V at ff_hot and 0.720 V at ss_cold (0.4 to 0.8 V) |
| restorer | A and B halves mirror images about one centre line, the input pair's slow nodes between ILIM and the taps, latch and output in the middle | duty cycle with complementary taps, 49.6% at every corner (40 to 60%) |
| top | the six blocks in one column and iconst across a channel, one Metal2 column per net in the channel, TopMetal2 rails | CLK frequency at tt, 1.004 and 4.043 MHz (0.95 to 1.05 and 3.8 to 4.2 MHz) |

The ring's configuration also carries a planted drawing slip (the range fingers' NMOS drains
left off their strap), which its LVS catches. `tools/rules.py` measures two of the kit's rules
on every drawn block, as a bench of the whole-circuit configuration: LU.b (every N+ Activ
outside an n-well within 20 um of a substrate tie) and the wide-metal spacings M1.e, M1.f,
Mn.e, Mn.f and TM2.bR. The layouts are shown in `doc/layout_top.png` and in
`doc/layout_<block>.png` for each block.

Magic extracts every finger and every resistor strip as a device of its own, so the ring, the
mirror's cascodes and ctat's extractor MX3 are drawn with few, long fingers. The resistors are
drawn as unit strips in series (R1, R2a and R2b in 300 um units in iconst, R3 in 25 strips in
ctat, RZ in 50 strips in the OTA), which LVS merges. In ctat the strips are shortened by the
6.5 um that their extra end contacts are worth, so the chain keeps the resistance of the single
device of the schematic. Magic writes npn13G2 without the schematics' `selft=0`, and iconst's
28 dummy npn13G2 then stop the operating point, so iconst and the top are simulated from a
netlist of our own: `make pex` takes Magic's extraction, leaves out the devices whose
terminals are all on one net (as LVS does) and puts back `selft=0` on every npn13G2 (Design
failures, Extracted npn13G2 with self-heating). signoff checks that netlist against the
schematic.

The top level `layout/kumosc.py` places the six blocks' GDS as cells, the OTA twice. OTA1,
ctat, OTA2, the mirror, and the ring with the restorer stand in one column with their pins
facing a channel, and iconst stands on the other side of it. The script reads each pin from its
block's port label and runs it straight out on a metal that the block leaves free over the way.
In the channel every net has a Metal2 column of its own. The ring's taps run on Metal4 straight
onto the restorer's, which is mirrored so that the two never cross. VDD and VSS are TopMetal2
rails along the top and bottom with a drop to every block, and RANGE and CLK are labelled at the
channel. `signoff/kumosc_top.toml` checks the top's DRC, its LVS against the hand-written top
without the estimated wires (`build/schematic/kumosc.spice`), and the CLK frequency at tt in both
ranges on the top's flat extraction. The whole-circuit configuration simulates each block's own
extraction, with the wire loads between blocks in `cells/kumosc_wires.spice` taken from the
drawn top (its extracted capacitance on each net less the blocks' own).

## Use

The project needs xschem, ngspice, KLayout with the kit's PCells (`$PYTHON_EXE`), Python 3 with
numpy, pytest and the klayout module, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off command installed on this machine (`signoff help`).

Run the oscillator at the typical corner in both ranges, printing frequency, duty cycle and
supply current (the target builds the netlists, layouts and extractions it needs):

    make typical

Run the tests (schematics in step with their device lists, the measurement, rule, margin and
extraction scripts, and `make typical`'s prerequisites built in a clean copy):

    make test

Run each block's shortest bench at the crossings that the sign-off corners leave out
(recorded in `doc/crossings.rst`, not part of CI):

    make crossings

The whole sign-off is `signoff run` on every configuration in `signoff/`, which `.ci/run`
calls after building everything from source. Its last line is SIGNOFF PASS, OPEN, PARTIAL or
FAIL, and only SIGNOFF PASS is signed off. OPEN means that everything that failed is listed
in `signoff/pending`.

## Testbenches

Every testbench is a plain ngspice deck in `benches/`, run by `signoff` at each corner of the
specification. The top-level benches find the operating point with ring node n4 held low and
the restorer held in the state that follows (A high, B low, Q low, QB high), release it at
t = 0, wait 1.5 us (low range) or 1 us (high range), after which every period is within 0.01%
of the settled one at tt, ss_cold and ff_hot (runs of 6 and 2.5 us), and measure one whole
period between like edges of either kind, which needs one and a half periods of record. The
start-up bench measures ten periods after the clock has settled. The supply-step and
RANGE-toggle benches disturb a running clock at 4 us. `tools/measure.py` turns the saved CLK
waveforms into frequency, duty cycle, swing, spread, settling and recovery times and the
shortest pulse. The stability bench prints each OTA's smallest VDS above VDSsat over its input
pair and load (`tools/ota_margin.py`). The whole-circuit configuration runs ngspice at
`reltol=1e-4` and `trtol=0.7` (Design failures, Looser tolerances for CPU time).

## Process skews and crossings

The locked corners pair slow NMOS with slow PMOS. The restorer's input pair and the ring race
NMOS against PMOS, so `signoff/kumosc_skews.toml`, a configuration of our own, runs the spread
bench at the sf and fs skews in both ranges at both supply ends, with rows on the spread (at
most 7%) and on the lowest and highest duty cycle over the five temperatures (40 to 60%).
Both skews take fast passives and npn13G2: they raise the bias current and the clock rate while
the restorer's delays stay about fixed, so they give its delays the largest share of the
period. The other crossings of process, passives, supply and temperature are recorded runs
outside CI (`make crossings`, `doc/crossings.rst`).

## CPU time

The time of each bench in the same run, summed over its runs (each run on one core, eight
at a time on eight cores, so these wall times are a little above the CPU time):

| Bench | Runs | Time | Longest run |
|---|---|---|---|
| frequency (with 30 mismatch samples) | 36 | 23 min | 1.3 min |
| current | 2 | 1 min | 0.7 min |
| spread | 12 | 46 min | 4.9 min |
| supply | 18 | 35 min | 2.8 min |
| startup | 6 | 49 min | 10.3 min |
| supply_step | 2 | 10 min | 5.2 min |
| range_toggle | 2 | 19 min | 10.3 min |
| stability, bias_startup (with 30 samples), rules | 42 | 10 min | 0.4 min |

The whole `.ci/run` of that clone, with the unit tests, the netlists, the layouts, the
extractions and all nine configurations, took 202.6 CPU-minutes of user time and 1.3 of system
time, and 37.1 minutes of wall time on eight cores, with two RANGE-toggle runs of the crossings
beside it for its first 14 minutes. A fresh clone of f25cffd (01:07 UTC, with nothing else on
the machine, the same figures but for 0.002% on one toggle pulse) took 182.2 CPU-minutes of
user time and 1.2 of system time, and 31.8 minutes of wall time. Of that, the whole-circuit
sign-off took 150.4 CPU-minutes and 1477 s of wall time, the skew configuration 28.3
CPU-minutes, and the seven configurations of the blocks and the top together about 3. This
is far over the budget of 120 CPU-minutes, and it is listed in `signoff/pending`. With the OTA,
iconst and ctat drawn, the whole-circuit decks carry 186 resistor strips, and one frequency deck
took 30.7 s against 23.3 s with the bias blocks' schematics (Design failures, CPU time with
every block extracted). On two cores the whole run would take about 95 minutes of wall time,
close to CI's limit of 120 minutes.
`.ci/run` prints the wall time of each configuration and the CPU time used so far.
