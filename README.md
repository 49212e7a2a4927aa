# kumosc

kumosc is the always-on clock of an SG13G2 microcontroller. A five-stage ring runs in
subthreshold from its own supply node VRING, and that node is fed with a current. Most of the
current is temperature independent, and a smaller CTAT share cancels the ring's own speed-up
when hot. The RANGE pin selects 1 MHz or 4 MHz by scaling both shares by four and switching
four times the device width into every ring stage, so the ring runs at the same current
density in both ranges. kumosc runs from 2.7 to 3.6 V over -40 to 85 C and drives 50 fF.
Every device is an sg13_hv MOS, npn13G2, rppd or cap_cmim of the IHP SG13G2 PDK.

```
          +-----------+  VG   +-------------------+  VRING  +--------------+ TAP  +--------------+
 VDD ---> | iconst    |------>| mirror            |-------->| ring         |----->| restorer     |--> CLK
          | + OTA     |       | constant + CTAT,  | RANGE_S | 5 stages,    | TAPB | NMOS pair,   |  (50 fF)
          +-----------+       | x1 or x4,         |-------->| range fingers|----->| SR latch,    |
          +-----------+       | slow RANGE driver |         | phase split  |      | output stage |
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
clone of commit 4bca721 with an empty HOME on 2026-12-25 (`.ci/run`, started 18:36 UTC,
SIGNOFF OPEN). The mirror, ring and restorer are simulated from their extracted layouts, the
bias blocks and the top-level wiring from the schematic with the estimated wires of
`cells/kumosc_wires.spice`. Rows that are not met are listed in `signoff/pending` with their
best figure.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| Frequency, low range | 0.95 to 1.05 MHz | 1.000 MHz | tt | met |
| Frequency, high range | 3.8 to 4.2 MHz | 4.033 MHz | tt | met |
| Temperature spread | at most 7% (stretch 2% at tt) | 2.49%, and 0.29 to 0.98% at tt | ss_cold, low range, 2.7 V | met, stretch met |
| Supply change | at most 5% | 0.16% | ff_hot, high range, 85 C | met |
| Supply current, low range | at most 10 uA (stretch 6 uA) | 6.33 uA | tt | met, stretch not met |
| Supply current, high range | at most 16 uA | 15.03 uA | tt | met |
| Start-up, 0 to 2.7 V in 10 us | at most 150 us | 45.5 us | ss_cold, 85 C | met |
| Mismatch, sigma over mean | at most 3% | 1.40% over 30 samples | tt | met |
| Duty cycle, typical | 45 to 55% | 48.2 to 50.6% | tt, low range | met |
| Duty cycle, every corner | 40 to 60% | 47.0 to 54.9% | ss_cold, high range | met |
| Output swing | at least 95% of VDD | 100% | every corner | met |
| Phase margin, constant loop | at least 45 deg | 55.6 deg | ff_hot | met |
| Gain margin, constant loop | at least 10 dB | 11.9 dB | ss_cold | met |
| Phase margin, CTAT loop | at least 45 deg | 94.1 deg | ff_hot | met |
| Gain margin, CTAT loop | at least 10 dB | 11.2 dB | ss_cold | met |
| Bias start-up, 10 us ramp | at most 50 us | 46.2 us | ss_cold, 85 C | met |
| Bias start-up, 1 ms ramp | at most 50 us | 0 us | every corner | met |
| Largest npn13G2 VCE | at most 1 V | 0.72 V | tt, -40 C | met |
| CTAT share of the ring current | at most 0.5 | 0.218 | tt | met |
| Restorer latch pulse | at most 25 ns | 1.11 ns | ss_cold | met |
| Restorer latch overlap | 0 ns | 0 ns | every corner | met |
| Supply step at -40 C, shortest pulse | at least 40% | 48.2% | 3.6 to 2.7 V | met |
| Supply step at -40 C, recovery | at most 20 us | 0 us | both steps | met |
| RANGE toggle at -40 C, shortest pulse | at least 40% | 44.6% (44.9% from low to high) | high to low | met |
| RANGE toggle at -40 C, settling | at most 25 us | 21.4 us (10.8 us from high to low) | low to high | met |
| Bias start-up at -40 C over 30 samples | at most 50 us | 38.3 us | tt, sample 20 | met |
| LU.b, every drawn block | at most 20 um | 9.8 um | restorer | met |
| Wide-metal spacing, every drawn block | 0 | 0 | | met |
| Model against transistors | at most 2% | none | | no model yet |

The drawn blocks' own configurations (`signoff/kumosc_mirror.toml`, `kumosc_ring.toml`,
`kumosc_restorer.toml`) pass DRC and LVS, and their rows are given under Layout. The
crossing runs outside CI are in `doc/crossings.rst`. Every transient and operating point of
that run finished: 60 spread points, 54 supply points, 36 frequency runs with the 30
mismatch samples, 6 start-up runs, 36 bias start-up runs with their 30 samples, and the
supply-step and RANGE-toggle runs. None of its 120 run logs holds "timestep too small" or an
aborted run. The mismatch figure is not comparable sample by sample with earlier runs: the kit's
mismatch model draws a value for every cap_cmim as well as for the transistors, so the draws
depend on the devices in the netlist. It moved from 1.30% to 1.40% when MS9 was added (the
fresh-clone runs of 17:55 and 18:36 UTC).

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
| kumosc_iconst | `cells/kumosc_iconst.cir` | current-mode constant current (ΔVBE/R1 + VBE/R2), start-up, bias outputs | not drawn |
| kumosc_ota | `cells/kumosc_ota.cir` | two-stage Miller OTA, used in both bias loops | not drawn |
| kumosc_iconst | `cells/kumosc_iconst.cir` | current-mode constant current (ΔVBE/R1 + VBE/R2), start-up, bias outputs | `layout/kumosc_iconst.py`, 313.0 by 175.9 um |
| kumosc_ctat | `cells/kumosc_ctat.cir` | \|VTHp\| extractor, NMOS follower onto R3, ten-unit CTAT master | not drawn |
| kumosc_ctat | `cells/kumosc_ctat.cir` | \|VTHp\| extractor, NMOS follower onto R3, ten-unit CTAT master | `layout/kumosc_ctat.py`, 111.3 by 99.3 um |
| kumosc_mirror | `cells/kumosc_mirror.cir` | cascoded summing mirror, range switches with a slow cascode gate, RANGE_S driver, ILIM | `layout/kumosc_mirror.py`, 157.3 by 72.0 um |
| kumosc_ring | `cells/kumosc_ring.cir` | five stages with range fingers, phase splitter | `layout/kumosc_ring.py`, 62.6 by 55.5 um |
| kumosc_restorer | `cells/kumosc_restorer.cir` | NMOS pair, ILIM-limited cross-coupled load, buffered fall keepers, SR latch, output stage | `layout/kumosc_restorer.py`, 45 by 40 um |
| kumosc_bias | `cells/kumosc_bias.spice` | iconst, ctat and their two OTAs (hand-written) | |
| kumosc | `cells/kumosc.spice` | top level (hand-written) | `layout/kumosc.py`, 497.3 by 426.9 um |

Each leaf cell is written as a short device list in `cells/*.cir`, with the reason for each
size beside the device. `tools/cir2sch.py` types it out as the xschem schematic and symbol in
`xschem/`, which are committed beside it, and xschem netlists the schematics into
`build/schematic/`. `make test` fails when a schematic is out of date with its device list.

## Layout

Each drawn block is one KLayout script in `layout/` that places the kit's PCells one at a
time and draws the wires as plain shapes. `make gds` writes the GDS to `build/gds/`. Each
drawn block has a sign-off configuration of kind analog of its own
(`signoff/kumosc_ota.toml`, `signoff/kumosc_mirror.toml`, `signoff/kumosc_ring.toml`,
`signoff/kumosc_restorer.toml`) with the kit's DRC, an LVS match and one row from a short bench of that block alone.
(`signoff/kumosc_mirror.toml`, `signoff/kumosc_ring.toml`, `signoff/kumosc_restorer.toml`,
`signoff/kumosc_iconst.toml`) with the kit's DRC, an LVS match and one row from a short bench
of that block alone.
(`signoff/kumosc_mirror.toml`, `signoff/kumosc_ring.toml`, `signoff/kumosc_restorer.toml`,
`signoff/kumosc_ctat.toml`) with the kit's DRC, an LVS match and one row from a short bench of that block alone.

| Block | Matching | Row of its own (extracted, worst corner, fresh-clone `.ci/run` of 18:36 UTC) |
|---|---|---|
| mirror | 43 units of 2u/25u in one row, constant and CTAT units of both ranges interleaved about one centroid, two dummies at each end, cascodes in a row of their own | high over low range current, 3.9981 at ff_hot (3.92 to 4.08) |
| ring | five identical stages in a row, node tracks of equal length, each node capacitor beside its stage | ring supply at 0.9 uA, 0.468 V at ff_hot (0.4 to 0.8 V) |
| restorer | A and B halves mirror images about one centre line, latch and output in the middle | duty cycle with complementary taps, 49.65% at ff_hot (40 to 60%) |
| OTA | input pair in 2u/12.5u fingers in the order MP1 MP2 MP2 MP1 and loads in 1u/25u fingers in the order MN1 MN2 MN2 MN1, each about one centroid with a dummy at each end, bias and tail units beside the pair, RZ in 50 strips of 64 um in series, CC over the PMOS row | open-loop DC gain at the CTAT loop's bias and levels, 121.2 dB at ff_hot (at least 80 dB), from a `signoff run` at 22:20 UTC, not the fresh-clone run |
| iconst | 36 npn13G2 in a 6 by 6 common centroid with Q1 in the middle and a ring of 28 dummies, R2a and R2b interleaved in 300 um rppd units about R1's three, branch pairs and master units interdigitated in one row with two dummies at each end | temperature coefficient of one master unit's current, -15.6 ppm/K at ff_hot (-200 to +200), `signoff run` at 22:02 UTC |
| ctat | ten 2u/25u master units in one row with a dummy at each end, R3 in 25 strips with a dummy strip at each end, MX3 in two 100 um fingers in a well of its own on VX | CTAT current's temperature slope, -6234 ppm/K at ss_cold and -8739 ppm/K at ff_hot (-10400 to -4600 ppm/K), `signoff run` of its configuration at 22:31 UTC |

The ctat block's R3 is drawn as 25 strips of 105.74 um in series. Each strip brings two end
contacts of 35 ohm, so the strips are shortened by the 6.5 um that the 24 extra pairs of
contacts are worth, and the chain has the resistance of the single 2650 um device of the
schematic, which LVS compares with the strips merged. The CTAT current per master unit is
45.443 nA at tt on both the schematic and the extracted netlist. Magic gives each strip's body
a node of its own with about 15 fF to VSS and nothing else, so the extracted netlist carries
27 floating nodes. The rppd model already holds the body's capacitance to the substrate,
so no load is lost from VR.

The ring's configuration also carries a planted drawing slip (the range fingers' NMOS drains
left off their strap), which its LVS catches. `tools/rules.py` measures two of the kit's rules
on every drawn block, as a bench of the whole-circuit configuration: LU.b (every N+ Activ
outside an n-well within 20 um of a substrate tie) and the wide-metal spacings M1.e, M1.f,
Mn.e, Mn.f and TM2.bR. The layouts are shown in `doc/layout_ota.png`, `doc/layout_mirror.png`,
`doc/layout_ring.png` and `doc/layout_restorer.png`.

The whole-circuit benches simulate the extracted OTA, mirror, ring and restorer. The ring's node
Mn.e, Mn.f and TM2.bR. The layouts are shown in `doc/layout_mirror.png`,
`doc/layout_ring.png`, `doc/layout_restorer.png` and `doc/layout_iconst.png`.

The whole-circuit benches simulate the extracted mirror, ring, restorer and iconst. The ring's node
Mn.e, Mn.f and TM2.bR. The layouts are shown in `doc/layout_mirror.png`,
`doc/layout_ring.png`, `doc/layout_restorer.png` and `doc/layout_ctat.png`.

The whole-circuit benches simulate the extracted mirror, ring, restorer and ctat. The ring's node
capacitors are sized on its extracted devices, so its schematic, which carries the kit's
pre-layout estimates, runs about 13% slower than the drawn ring (0.942 against 1.079 MHz on
the ring's own bench at tt, `signoff sim` runs at 17:28 and 19:01 UTC; Design failures,
Whole circuit with the extracted ring). Magic extracts every finger as a device of its own, so the
ring and the mirror's cascodes are drawn with few, long fingers to keep the whole sign-off
within its CPU budget (Design failures, CPU time with the extracted ring). The OTA draws RZ
and CC at the sizes in its device list, so a change there reaches the layout. iconst, ctat
and the top-level wiring are not drawn yet, and their wires are estimated in
within its CPU budget (Design failures, CPU time with the extracted ring). The extractor
MX3 in ctat is drawn in two fingers of 100 um for the same reason. iconst, the OTAs and the
top-level wiring are not drawn yet, and their wires are estimated in
`cells/kumosc_wires.spice`.
within its CPU budget (Design failures, CPU time with the extracted ring). The OTA, the ctat
block and the top-level wiring are not drawn yet, and the wires between blocks are estimated
in `cells/kumosc_wires.spice`.

In iconst the rppd units run along x under the rows, with the npn13G2 array beside the NMOS
row and a routing channel of Metal3 tracks between the NMOS and PMOS rows. 300 um is the
longest unit that makes both R1 (900 um) and R2a, R2b (8400 um each) whole numbers of units,
so the .cir keeps its single resistors and LVS merges the units. Every unit is a device in the
extracted netlist and so are the 28 dummy npn13G2, so iconst is simulated from a netlist of
our own: `make pex` takes Magic's extraction, leaves out the devices whose terminals are all
on one net (as LVS does) and puts back `selft=0` on every npn13G2 (Design failures, Extracted
npn13G2 with self-heating). With it the frequency deck at tt in the low range took 25.2 s
against 23.7 s with iconst's schematic (run one after the other at 22:05 UTC).

The top level `layout/kumosc.py` places the six blocks' GDS as cells, the OTA twice. OTA1,
ctat, OTA2, the mirror, and the ring with the restorer stand in one column with their pins
facing a channel, and iconst stands on the other side of it. The script reads each pin from its
block's port label and runs it straight out on a metal that the block leaves free over the way.
In the channel every net has a Metal2 column of its own. The ring's taps run on Metal4 straight
onto the restorer's, which is mirrored so that the two never cross. VDD and VSS are TopMetal2
rails along the top and bottom with a drop to every block, and RANGE and CLK are labelled at the
channel. `signoff/kumosc_top.toml` checks the top's DRC, its LVS against the hand-written top
without the estimated wires (`build/schematic/kumosc.spice`), and the CLK frequency at tt in both
ranges on the top's flat extraction. `make pex` treats that extraction as it does iconst's.
A `signoff run` of it at 23:47 UTC gave 1.004 MHz in the low range and 4.043 MHz in the high
range, against 1.000 and 4.033 MHz from the whole-circuit configuration with estimated wires.
The top is shown in `doc/layout_top.png`.

## Use

The project needs xschem, ngspice, KLayout with the kit's PCells (`$PYTHON_EXE`), Python 3 with
numpy, pytest and the klayout module, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off command installed on this machine (`signoff help`).

Run the oscillator at the typical corner in both ranges, printing frequency, duty cycle and
supply current:

    make typical

Run the tests (schematics in step with their device lists, the measurement scripts, the
rule script and the extraction script):

    make test

Build the layouts, and run each block's shortest bench at the crossings that the sign-off
corners leave out (recorded in `doc/crossings.rst`, not part of CI):

    make gds
    make pex
    make crossings

The whole sign-off is `signoff run` on every configuration in `signoff/`, which `.ci/run`
calls after building everything from source. Its last line is SIGNOFF PASS, OPEN, PARTIAL or
FAIL, and only SIGNOFF PASS is signed off. OPEN means that everything that failed is listed
in `signoff/pending`.

## Testbenches

Every testbench is a plain ngspice deck in `benches/`, run by `signoff` at each corner of the
specification. The top-level benches find the operating point with the splitter's first node
held low and the restorer's latch held in the state that follows from it, start the ring with a 1 ns
kick into one ring node, wait 1.5 us (low range) or 1 us (high range), after which every
period is within 0.03% of the settled one at tt, ss_cold and ff_hot, and measure one whole
period between like edges of either kind, which needs one and a half periods of record.
The start-up bench measures ten periods after the clock has settled. The supply-step and
RANGE-toggle benches disturb a running clock at 4 us. `tools/measure.py` turns the saved CLK
waveforms into frequency, duty cycle, swing, spread, settling and recovery times and the
shortest pulse. The whole-circuit configuration runs ngspice at `reltol=1e-4` and
`trtol=0.7` (Design failures, Looser tolerances for CPU time).

The time of each bench in the same run, summed over its runs (each run on one core, eight
at a time on eight cores, so these wall times are a little above the CPU time):

| Bench | Runs | Time | Longest run |
|---|---|---|---|
| frequency (with 30 mismatch samples) | 36 | 12 min | 0.5 min |
| current | 2 | 1 min | 0.4 min |
| spread | 12 | 25 min | 2.7 min |
| supply | 18 | 21 min | 1.5 min |
| startup | 6 | 19 min | 3.8 min |
| supply_step | 2 | 5 min | 2.3 min |
| range_toggle | 2 | 10 min | 5.2 min |
| stability, bias_startup (with 30 samples), rules | 42 | 3 min | under 0.1 min |

The whole `.ci/run` of that clone, with the unit tests, the netlists, the layouts and all
four configurations, took 98.5 CPU-minutes of user time and 0.7 of system time, within the
budget of 120 CPU-minutes, and 16.6 minutes of wall time on eight cores; the whole-circuit
sign-off took 902 s of it. The run before it (commit 7da6bf0, without MS9) took 106.1
CPU-minutes. A fresh clone of commit 5ed5fff in a temporary folder (19:00 UTC, only a layout
script tidied, same geometry) printed the same figures and took 106.9 CPU-minutes, 18.0
minutes of wall time and 985 s for the whole-circuit sign-off. On two cores the whole run
would take about 55 minutes of wall time. The CPU time of one deck varied by up to a third between runs at different times on
this machine (Design failures, CPU time with the extracted ring), so the margin is smaller
than it looks. `.ci/run` prints the wall time of each configuration and the CPU time used so
far.
