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

The figures below were printed by the whole sign-off in a fresh clone of commit d6a7baf with an
empty HOME on 2026-12-26 (`.ci/run`, 03:59 to 04:19 UTC, nothing else running), in which every
configuration ended in SIGNOFF PASS. Fresh-clone runs of d061187 (07:38 to 07:59 UTC) and b4a83c4
(08:45 to 09:07 UTC), with the same circuits, benches and tolerances, printed the same figures
to the digits given here (the two of them the same values.csv), and every configuration again
ended in SIGNOFF PASS. The whole-circuit benches simulate the flat extraction of
the drawn top, so every block and every wire between blocks is extracted; the stability, bias
start-up and model benches simulate each block's own extraction. `doc/datasheet.md` gives
every row with its corner, the operating conditions and the curves.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| Frequency, low range | 0.95 to 1.05 MHz | 1.004 MHz | tt | met |
| Frequency, high range | 3.8 to 4.2 MHz | 4.043 MHz | tt | met |
| Temperature spread | at most 7% (stretch 2% at tt) | 2.46%, and at most 0.99% at tt | ss_cold, low range, 2.7 V | met, stretch met |
| Supply change | at most 5% | 0.17% | ff_hot, high range, 85 C | met |
| Supply current, low range | at most 10 uA (stretch 6 uA) | 6.55 uA | tt | met, stretch not met |
| Supply current, high range | at most 16 uA | 15.33 uA | tt | met |
| Start-up, 0 to 2.7 V in 10 us | at most 150 us | 47.7 us | ss_cold, 85 C | met |
| Mismatch, sigma over mean | at most 3% | 1.65% over 30 samples | tt | met |
| Duty cycle, typical | 45 to 55% | 52.0 to 52.1% | tt | met |
| Duty cycle, every corner | 40 to 60% | 51.6 to 52.1% | tt, low range | met |
| Output swing | at least 95% of VDD | 100% | every corner | met |
| Phase margin, constant loop | at least 45 deg | 55.3 deg | ff_hot | met |
| Gain margin, constant loop | at least 10 dB | 14.3 dB | ss_cold | met |
| Phase margin, CTAT loop | at least 45 deg | 94.5 deg | ff_hot | met |
| Gain margin, CTAT loop | at least 10 dB | 15.8 dB | ss_cold | met |
| Bias start-up, 10 us ramp | at most 50 us | 48.7 us | ss_cold, 85 C | met |
| Bias start-up, 1 ms ramp | at most 50 us | 0 us | every corner | met |
| Largest npn13G2 VCE | at most 1 V | 0.72 V | tt, -40 C | met |
| OTA headroom, constant loop | at least 0.1 V above VDSsat | 0.43 V | ff_hot | met |
| OTA headroom, CTAT loop | at least 0.1 V above VDSsat | 0.41 V | ff_hot | met |
| CTAT share of the ring current | at most 0.5 | 0.218 | tt | met |
| Model against transistors | at most 2% | 0.76% (supply current 0.34%) | ff_hot, high range | met |
| Restorer latch pulse | at most 25 ns | 1.28 ns | ss_cold, high range | met |
| Restorer latch overlap | 0 ns | 0 ns | every corner | met |
| Supply step at -40 C, shortest pulse | at least 40% | 48.6% | 3.6 to 2.7 V | met |
| Supply step at -40 C, recovery | at most 20 us | 8.1 us | 3.6 to 2.7 V | met |
| RANGE toggle at -40 C, shortest pulse | at least 40% | 47.7% (48.8% from high to low) | low to high | met |
| RANGE toggle at -40 C, settling | at most 25 us | 21.6 us (10.8 us from high to low) | low to high | met |
| Bias start-up at -40 C over 30 samples | at most 50 us | 41.8 us | tt, sample 15 | met |
| LU.b, every drawn block | at most 20 um | 17.3 um | OTA | met |
| Wide-metal spacing, every drawn block | 0 | 0 | | met |

At the process skews (`signoff/kumosc_skews.toml`, sf and fs transistors with fast passives,
both ranges, both supply ends, five temperatures each) the spread was at most 3.54% (sf, low
range, 2.7 V), and the duty cycle stayed within 48.3% (fs, high range, 3.6 V) and 53.9% (sf,
high range, 2.7 V). The drawn top's own configuration gave 1.004 MHz and 4.043 MHz at tt.
Each block's own row is given under Layout, and the crossing runs outside CI are in
`doc/crossings.rst`. The planted faults were all caught: the OTA's Miller capacitor a tenth of
its side by the constant loop's phase margin, the mirror's CTAT unit on the constant gate line
by the low-range frequency, and the ring's range-finger drains left off their strap by the
ring's LVS.

The start-up bench ramps VDD from 0 to 2.7 V in 10 us. Its final frequency, from the last five
periods before 60 us, was within 0.37% of the steady frequency of the spread bench at the same
corner and temperature (ss_cold, 85 C, where the bias still moves in the last 10 us; within
0.26% at tt and 85 C and 0.21% at ff_hot and 85 C, and within 0.003% at -40 C). During start-up
on that ramp CLK gives short pulses: the shortest was 22.9 ns (ff_hot, -40 C), and the last
pulse shorter than 40% of the final period ended at most 20.1 us after the ramp began (ss_cold,
85 C). The datasheet says from when CLK may clock logic after this ramp, and where that advice
fails on a ramp to 3.6 V. The mismatch draws depend on the devices in the netlist, since the kit
draws a value for every MOS unit, cap_cmim and resistor strip, so the mismatch figure is not
comparable sample by sample with runs on other netlists.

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
| kumosc_ota | `xschem/kumosc_ota.sch` (drawn) | two-stage Miller OTA, used in both bias loops | `layout/kumosc_ota.py`, 120.0 by 71.2 um |
| kumosc_iconst | `xschem/kumosc_iconst.sch` (drawn) | current-mode constant current (ΔVBE/R1 + VBE/R2), start-up, bias outputs | `layout/kumosc_iconst.py`, 313.0 by 175.9 um |
| kumosc_ctat | `xschem/kumosc_ctat.sch` (drawn) | \|VTHp\| extractor, NMOS follower onto R3, ten-unit CTAT master | `layout/kumosc_ctat.py`, 111.3 by 99.3 um |
| kumosc_mirror | `cells/kumosc_mirror.cir` (typed out) | cascoded summing mirror, range switches with a slow cascode gate, RANGE_S driver, ILIM | `layout/kumosc_mirror.py`, 157.3 by 72.0 um |
| kumosc_ring | `cells/kumosc_ring.cir` (typed out) | five stages with range fingers, n1 and n2 as TAP and TAPB | `layout/kumosc_ring.py` |
| kumosc_restorer | `xschem/kumosc_restorer.sch` (drawn) | PMOS input pair on ILIM, mirrored pull-downs, ILIM-limited cross-coupled load, buffered fall keepers, SR latch, output stage | `layout/kumosc_restorer.py` |
| kumosc_bias | `cells/kumosc_bias.spice` | iconst, ctat and their two OTAs (hand-written) | placed by the top |
| kumosc | `cells/kumosc.spice` | top level (hand-written) | `layout/kumosc.py`, 497.3 by 426.9 um |

The OTA, iconst, ctat and restorer are drawn in xschem with wires, with the reason for each size
beside the device, and are edited there. `make pictures` renders them to
`doc/schematic_<cell>.png` (xschem's SVG export and `rsvg-convert`, from the Debian package
librsvg2-bin). The mirror and the ring are regular arrays of units, so each is a short device
list in `cells/*.cir` that `tools/cir2sch.py` types out as the xschem schematic and symbol in
`xschem/`. Those two schematics are generated, say so in their title, and are committed beside
their device lists, and `make test` fails when one is out of date. xschem netlists every
schematic into `build/schematic/`. The OTA's and the mirror's layout scripts read their
capacitor, resistor and unit wiring from these netlists, so a change in the schematic reaches
the layout.

## Layout

Each block is one KLayout script in `layout/` that places the kit's PCells one at a time and
draws the wires as plain shapes, and `make gds` writes the GDS to `build/gds/`. Each block has
a sign-off configuration of kind analog of its own (`signoff/kumosc_<block>.toml`) with the
kit's DRC, an LVS match and one row from a short bench of that block alone, judged on its
extracted netlist at tt, ss_cold and ff_hot.

| Block | Matching | Row of its own (extracted, worst corner, same run) |
|---|---|---|
| OTA | input pair in 2u/12.5u fingers in the order MP1 MP2 MP2 MP1 and loads in 1u/25u fingers in the order MN1 MN2 MN2 MN1, each about one centroid with a dummy at each end, bias and tail units beside the pair, RZ in 50 strips of 64 um in series, CC over the PMOS row | open-loop DC gain at the CTAT loop's bias and levels, 121.2 dB at ff_hot (at least 80 dB) |
| iconst | 36 npn13G2 in a 6 by 6 common centroid with Q1 in the middle and a ring of 28 dummies, R2a and R2b interleaved in 300 um rppd units about R1's three, branch pairs and master units interdigitated in one row with two dummies at each end | temperature coefficient of one master unit's current, -18.3 ppm/K at ff_hot and +8.8 ppm/K at ss_cold (-200 to +200 ppm/K) |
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
device of the schematic.

`make pex` has signoff extract each drawn cell with Magic and then reduces the netlist as LVS
reduces it (`tools/pex.py`): devices whose terminals are all on one net (the dummies) are left
out, `selft=0` goes back on every npn13G2, which Magic writes without it and whose self-heating
then stops iconst's operating point (Design failures, Extracted npn13G2 with self-heating),
parallel MOS units of one size on the same four nets become one instance with `m`, and series
rppd strips are merged in pairs (Design failures, CPU time with every block extracted, and
Whole resistor chains merged into one strip). The npn13G2 units stay apart, since the kit draws
each one's area mismatch. signoff checks the reduced netlist against the schematic.

The top level `layout/kumosc.py` places the six blocks' GDS as cells, the OTA twice. OTA1,
ctat, OTA2, the mirror, and the ring with the restorer stand in one column with their pins
facing a channel, and iconst stands on the other side of it. The script reads each pin from its
block's port label and runs it straight out on a metal that the block leaves free over the way.
In the channel every net has a Metal2 column of its own. The ring's taps run on Metal4 straight
onto the restorer's, which is mirrored so that the two never cross. VDD and VSS are TopMetal2
rails along the top and bottom with a drop to every block, and RANGE and CLK are labelled at the
channel. `signoff/kumosc_top.toml` checks the top's DRC, its LVS against the hand-written top
(`build/schematic/kumosc.spice`), and the CLK frequency at tt in both ranges. The whole-circuit
benches simulate the top's flat extraction, so every block and every wire between blocks is as
drawn. The stability, bias start-up and model benches instantiate blocks and get each block's
own extraction (`signoff/kumosc.cells.toml`). signoff's table names every row's netlist only as
"configured" for a configuration of kind models, so `.ci/run` reads the run folders' cells.spice
with `tools/netlists.py`, which fails unless every bench got an extraction and every
whole-circuit bench the top's.

## Behavioural model

`model/kumosc.va` is a Verilog-A model of the whole clock, compiled by OpenVAF (`make model`) and
loaded by ngspice. It gives CLK and the supply current against temperature, supply and RANGE,
in continuous time only. A phase node integrates the frequency (its `ddt` term), and CLK is a
smooth square wave of that phase, so a transient with `uic` gives the clock. The equations
follow the circuit. Each master unit current is a quadratic in temperature times a linear term
in supply. The ring feed is five constant and four CTAT units (times four in the high range)
times a mirror gain. The ring settles at VRING = vring + vring_t (T - 27 C) +
n VT ln(I / I_ref), its frequency is I / (5 C_eff VRING), and the supply current is the feed plus
a bias overhead plus the charge that CLK and the restorer move each period.

The model bench (`tools/model_bench.py`, in the whole-circuit configuration) fits the
coefficients at each corner and range from block runs of its own, on the blocks' extractions.
The bias deck (`benches/model_bias.spice`) runs the bias blocks with the mirror, with VRING held
at 0.6 V and ILIM into a copy of the restorer's limit diode, at five temperatures and three
supplies, and reads one master unit's current of each kind from a copy of the unit. The ring
deck (`benches/model_ring.spice`) feeds the ring and restorer from a current source with the
mirror's decoupling capacitor, at the feed that the bias gives at -40, 27 and 85 C and at 0.7
and 1.4 times the 27 C feed. `tools/model_fit.py` fits the coefficients by least squares. The
bench then runs the compiled model and the whole extracted circuit at five temperatures at the
corner's own supply, and prints the largest frequency error (`error_pct`, the model row, at
most 2%) and the largest supply-current error. The whole-circuit runs are only compared with the
model and never fitted to.

Two records use the fitted model alone, outside CI: `make records` runs the model bench at
every corner and range and then sweeps the model from -40 to 85 C in 1 C steps at 2.7 and 3.6 V,
counting the periods of a 1 ms timer from the phase node (`tools/model_records.py`). Its results
are committed in `doc/records/` (the data as CSV, and the two plots with the model's error band
beside each curve), made on the tree of commit d6a7baf. Over -40 to 85 C and both supply ends
the 1 ms count stays within 0.9% of its 27 C count at tt, 1.6% at ss_cold and 1.3% at ff_hot.
The model reads 0.2 to 0.8% above the extracted clock at every corner and temperature, most
near 27 C. We have not looked into where this offset comes from.

The second planted circuit fault (`tests/faults/mirror_ctat_on_vg.patch`) wires one of the
mirror's low-range CTAT units to the constant gate line, which moves the share of CTAT current
that the model's equations count on. LVS still passes, since the mirror's layout takes each
unit's nets from the schematic, and the freq_low row catches it.

## Use

The project needs xschem, ngspice, OpenVAF, KLayout with the kit's PCells (`$PYTHON_EXE`),
Python 3 with numpy, pytest and the klayout module (matplotlib for the plots), the IHP SG13G2
PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine
(`signoff help`).

Run the oscillator at the typical corner in both ranges, printing frequency, duty cycle and
supply current (the target builds the netlists, model, layouts and extractions it needs):

    make typical

Run the tests (schematics in step with their device lists, the measurement, rule, margin and
extraction scripts, and `make typical`'s prerequisites built in a clean copy):

    make test

Run each block's shortest bench at the crossings that the sign-off corners leave out
(recorded in `doc/crossings.rst`, not part of CI):

    make crossings

Fit the model at every corner and range and write its temperature sweep and timer count to
`doc/records/` (about 15 CPU-minutes, not part of CI), then draw the datasheet's plots from a
whole sign-off run in `build/signoff/kumosc` and those records, and the drawn schematics'
pictures:

    make records
    make plots
    make pictures

The whole sign-off is `signoff run` on every configuration in `signoff/`, which `.ci/run`
calls after building everything from source. Its last line is SIGNOFF PASS, OPEN, PARTIAL or
FAIL, and only SIGNOFF PASS is signed off. OPEN means that everything that failed is listed
in `signoff/pending`.

## Testbenches

Every testbench is a plain ngspice deck in `benches/`, run by `signoff` at each corner of the
specification. The top-level benches find the operating point with ring node n4 held low and
the restorer held in the state that follows (A high, B low, Q low, QB high), release it at
t = 0, wait 1.5 us (low range) or 0.7 us (high range), and measure one whole period between
like edges of either kind, which needs one and a half periods of record. In runs of 6 and 2.5
us on the top's reduced extraction at tt, ss_cold and ff_hot, only the first period after the
release was off (by 0.3 to 3.3%), and every period after the wait was within 0.01% (low range)
and 0.02% (high range) of the last one. The start-up bench ramps the supply to 2.7 V
in 10 us, takes the final
period from the last five periods before 60 us, and also prints the shortest CLK pulse and the
end of the last pulse shorter than 40% of the final period. The supply-step and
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

The whole `.ci/run` is budgeted at 120 CPU-minutes (user and system time as it prints them), and
that budget is not reliably met; it stays listed in `signoff/pending`. Four fresh-clone runs with
an empty HOME, nothing else running and the same circuits, benches, tolerances and figures, each
with every configuration in SIGNOFF PASS, took (the three parts in CPU-minutes of user time):

| Run | Whole `.ci/run` | Builds, tests and whole-circuit configuration | Skew configuration | Blocks and top | Wall time |
|---|---|---|---|---|---|
| d6a7baf, 03:59 to 04:19 UTC | 116.7 CPU-min | 97.3 | 12.4 | 5.9 | 20.0 min |
| 5f1b7d4, 04:32 to 04:54 UTC | 125.0 CPU-min | 101.5 | 15.8 | 6.7 | 21.6 min |
| d061187, 07:38 to 07:59 UTC | 121.6 CPU-min | 102.8 | 12.4 | 5.4 | 20.7 min |
| b4a83c4, 08:45 to 09:07 UTC | 123.5 CPU-min | 104.1 | 12.6 | 5.8 | 21.4 min |

On two cores a run would take about an hour. The time of each bench of the whole-circuit
configuration, summed over its runs (each run on one core, at most eight at a time, so these
wall times are close to the CPU time), in the runs of d6a7baf and d061187:

| Bench | Runs | d6a7baf | d061187 | Longest run |
|---|---|---|---|---|
| frequency (with 30 mismatch samples) | 36 | 8.7 min | 9.3 min | 0.3 min |
| current | 2 | 0.6 min | 0.6 min | 0.3 min |
| spread | 12 | 17.1 min | 18.3 min | 2.1 min |
| supply | 18 | 15.6 min | 16.6 min | 1.3 min |
| startup | 6 | 20.5 min | 22.7 min | 4.7 min |
| supply_step | 2 | 4.4 min | 4.5 min | 2.3 min |
| range_toggle | 2 | 9.9 min | 9.9 min | 5.3 min |
| model | 6 | 14.2 min | 14.7 min | 3.1 min |
| stability, bias_startup (with 30 samples), rules | 42 | 5.6 min | 5.3 min | 0.2 min |

In each model run of d061187 the bias deck took 14 to 16 s, the five ring runs 33 to 59 s and
the five whole-circuit runs 66 to 116 s. The CPU time came down from 182.2 CPU-minutes in the fresh clone
of f25cffd by reducing the extractions as LVS does (Design failures, CPU time with every block
extracted), by simulating the top's flat extraction instead of each block's with estimated
wires, and by a shorter settling time in the high range (Testbenches). Since d061187, `.ci/run`
runs numpy with one thread, which saves about 0.7 s of CPU time in each of the hundred-odd
measurement scripts; that run includes it.

The spread between runs is the machine's: the same decks took 14 to 19% more CPU time per
Newton iteration in one batch than in another half an hour earlier. The time goes into the PSP
model's evaluation, about 300 time points for each edge of the restorer and the output, and
the 2 ns step cap between edges. Of the levers we measured, only the truncation test's charge
floor saved much: at 3e-14 C instead of the default 1e-14 C the steady benches took 19 to 25%
fewer Newton iterations, and a fresh-clone run of cb7e307 with it took 107.2 CPU-minutes. But
longer runs at tt and -40 C then stopped with "timestep too small" (2 of 8 runs of 40 us, 1 of
8 more with a smaller gmin, one start-up and one RANGE toggle; the two stops whose waveforms we
saved sat at a falling edge of the restorer's B side), and at 2e-14 C one of 24 ring runs did,
so the sign-off keeps the default and 91b88a8 reverts the trial (Design failures, Charge floor of
the truncation test). The trapezoidal rule saved as much, but 2 of 6 RANGE toggles at
tt and -40 C stopped with it. A looser `trtol`, a coarser step cap, a higher `abstol` and
coupling capacitors moved to ground saved nothing steady.

Every transient and operating point of the four runs finished: none of their run logs holds
"timestep too small", an aborted run or a lost operating point. In each run, four bias start-up
runs and the model bench's bias deck at ss_cold in the high range warned of a singular matrix at
an operating point, at a noise node of one PMOS, and dynamic gmin stepping found the point; in
the runs of d061187 and b4a83c4 so did the OTA block's own bench at tt (at an extracted node of
the OTA) and the stability run at ff_hot of the planted OTA fault, and no run of either, planted
faults included, stopped or lost its operating point.
`.ci/run` prints the wall time of each configuration and the CPU time used so far.
