# kumosc datasheet

kumosc is an always-on clock for SG13G2 microcontrollers. It runs from the 2.7 to 3.6 V
always-on rail and gives a rail-to-rail clock of 1 MHz or 4 MHz, chosen by the RANGE pin, into
up to 50 fF. It needs no crystal or other outside part, and it is not trimmed. The frequency is
held within a few percent over -40 to 85 C by feeding a subthreshold ring oscillator with the
sum of a temperature-independent current and a smaller current that falls with temperature,
which cancels the ring's own speed-up when hot. The clock and its bias are built only from the
sg13_hv MOS, npn13G2, rppd and cap_cmim devices of the IHP SG13G2 PDK, on 497.3 by 426.9 um.

Every figure in this datasheet comes from simulations of the extracted layout (all blocks and
the wires between them) at the corners named, unless it says it comes from the behavioural
model. The figures were printed by the fresh-clone `.ci/run` of commit d6a7baf with an empty
HOME on 2026-12-26 (03:59 to 04:19 UTC), in which every configuration ended in SIGNOFF PASS. The
fresh-clone run of d061187 (07:38 to 07:59 UTC), with the same circuits, benches and tolerances,
printed the same figures to the digits given here in the table of rows, the table of corners and
the start-up, supply-step and RANGE-toggle figures of the section on use. The model records come
from their own run, named where they are given.

## Block diagram and pins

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

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | always-on rail, 2.7 to 3.6 V |
| VSS | ground | ground and substrate |
| RANGE | input, VDD domain | low selects 1 MHz, high selects 4 MHz |
| CLK | output, VDD domain | rail-to-rail clock into up to 50 fF |

![Layout of the whole clock](layout_top.png)

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 2.7 to 3.6 V |
| Junction temperature | -40 to 85 C |
| CLK load | up to 50 fF |
| RANGE | a CMOS logic level on the VDD rail (characterised through 1 kohm and 0.5 pF) |
| Supply ramp | 0 to 2.7 V in 10 us or slower. The start-up times were characterised on a ramp to 2.7 V: the whole clock at 10 us, the bias at 10 us and 1 ms (the bias with typical and fast transistors also to 3.3 and 3.6 V). A 10 us ramp to 3.6 V fails them at -40 C (Supply ramp and start-up; The clock before it has settled) |
| Process corners | tt at 3.3 V and 27 C; ss with slow passives at 2.7 V and -40 C (ss_cold); ff with fast passives at 3.6 V and 85 C (ff_hot); each run over -40 to 85 C and both supply ends where the row says so |

## Characteristics

The table gives every row that the sign-off judges, with the worst figure over the points that
the row names and where it was found. "Extracted" is the whole clock simulated from the flat
extraction of its drawn layout, "block" a block simulated from its own extraction, and "model"
the behavioural model.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| Frequency, low range, 27 C, 3.3 V, untrimmed | 0.95 to 1.05 MHz | 1.004 MHz | tt | extracted |
| Frequency, high range, 27 C, 3.3 V, untrimmed | 3.8 to 4.2 MHz | 4.043 MHz | tt | extracted |
| Frequency spread over -40 to 85 C, each range, both supply ends | at most 7% | 2.46% | ss_cold, low range, 2.7 V | extracted |
| Frequency spread at tt (stretch) | at most 2% | 0.99% | tt, low range, 2.7 V | extracted |
| Frequency change over 2.7 to 3.6 V at -40, 27 and 85 C | at most 5% | 0.17% | ff_hot, high range, 85 C | extracted |
| Supply current, low range, 27 C, 3.3 V, 50 fF | at most 10 uA (stretch 6 uA) | 6.55 uA | tt | extracted |
| Supply current, high range, 27 C, 3.3 V, 50 fF | at most 16 uA | 15.33 uA | tt | extracted |
| Start-up, 0 to 2.7 V in 10 us, to within 2% of the final frequency | at most 150 us | 47.7 us | ss_cold, 85 C | extracted |
| Mismatch, low range, sigma over mean of 30 fixed-seed samples | at most 3% | 1.65% | tt | extracted |
| Duty cycle at tt | 45 to 55% | 52.1% | tt, low range | extracted |
| Duty cycle at every corner | 40 to 60% | 51.6 to 52.1% | tt, low range | extracted |
| Output swing | at least 95% of VDD | 100% | every corner | extracted |
| Phase margin, constant-current loop | at least 45 deg | 55.3 deg | ff_hot | blocks |
| Gain margin, constant-current loop | at least 10 dB | 14.3 dB | ss_cold | blocks |
| Phase margin, CTAT loop | at least 45 deg | 94.5 deg | ff_hot | blocks |
| Gain margin, CTAT loop | at least 10 dB | 15.8 dB | ss_cold | blocks |
| Bias start-up, 10 us ramp, currents within 1% | at most 50 us | 48.7 us | ss_cold, 85 C | blocks |
| Bias start-up, 1 ms ramp, after the ramp | at most 50 us | 0 us | every corner | blocks |
| Bias start-up at -40 C over 30 mismatch samples | at most 50 us | 41.8 us | tt, sample 15 | blocks |
| Largest npn13G2 collector-emitter voltage | at most 1 V | 0.72 V | tt, -40 C | blocks |
| OTA headroom above VDSsat, constant and CTAT loop | at least 0.1 V | 0.43 and 0.41 V | ff_hot | blocks |
| CTAT share of the ring current | at most 0.5 | 0.218 | tt | extracted |
| Model frequency against the extracted clock, five temperatures | at most 2% | 0.76% | ff_hot, high range | model and extracted |
| Restorer latch pulse, widest | at most 25 ns | 1.28 ns | ss_cold, high range | extracted |
| Restorer latch set and reset overlap | 0 ns | 0 ns | every corner | extracted |
| Supply step in 1 us at -40 C, shortest CLK pulse | at least 40% | 48.6% | 3.6 to 2.7 V | extracted |
| Supply step in 1 us at -40 C, recovery to 2% | at most 20 us | 8.1 us | 3.6 to 2.7 V | extracted |
| RANGE toggle at -40 C, shortest CLK pulse | at least 40% | 47.7% | low to high | extracted |
| RANGE toggle at -40 C, settling to 2% | at most 25 us | 21.6 us | low to high | extracted |
| Spread at the sf and fs process skews | at most 7% | 3.54% | sf, low range, 2.7 V | extracted |
| Duty cycle at the sf and fs process skews | 40 to 60% | 48.3 to 53.9% | fs and sf, high range | extracted |
| Drawn top alone, frequency in both ranges | as above | 1.004 and 4.043 MHz | tt | extracted |
| LU.b, every drawn block | at most 20 um | 17.3 um | OTA | layout |
| Wide-metal spacing, every drawn block | no violation | none | | layout |

Each block also passes DRC, LVS and one row of its own in its configuration: OTA gain 121.2 dB
(at least 80 dB), iconst unit current -18.3 ppm/K (within 200 ppm/K), CTAT slope -6234 to -8739
ppm/K (-10400 to -4600 ppm/K), mirror range ratio 3.998 (3.92 to 4.08), ring supply 0.471 V at
0.9 uA (0.4 to 0.8 V) and restorer duty 49.6% (40 to 60%).

The frequency at each corner, 27 C and its own supply, is below (frequency bench, extracted).
The untrimmed corner spread of the low range is 0.85 to 1.23 MHz.

| Corner | Low range | High range | Duty cycle, low and high |
|---|---|---|---|
| tt, 3.3 V | 1.004 MHz | 4.043 MHz | 52.1%, 52.0% |
| ss_cold, 2.7 V | 0.849 MHz | 3.409 MHz | 51.6%, 51.6% |
| ff_hot, 3.6 V | 1.233 MHz | 5.007 MHz | 52.0%, 51.9% |

The supply current at the other corners, from the model bench's runs of the extracted clock at
the corner's own supply, is 5.2 to 5.7 uA (ss_cold) and 7.6 to 8.0 uA (ff_hot) in the low range,
and 11.5 to 12.2 uA and 19.1 to 19.4 uA in the high range, over -40 to 85 C. The current rows
are set at tt only, and the high range draws more than 16 uA at ff_hot.

## Curves

The plots are made by `make plots` (`tools/plots.py`) from the same run's folders and from the
model's records. The records were made outside CI by `make records` (`tools/model_records.py`)
on the tree of the same commit, and their model bench gave the same errors as the sign-off's.

![Frequency against temperature](plots/frequency_temperature.png)

Frequency against temperature at each corner, both ranges and both supply ends: extracted clock
(spread bench) as marks, the fitted model as lines.

![Frequency against supply](plots/frequency_supply.png)

Frequency change from 3.15 V over the supply range (supply bench, extracted).

![Start-up](plots/startup.png)

CLK through the 10 us supply ramp to 2.7 V at each corner at -40 and 85 C (start-up bench,
extracted).

![Mismatch](plots/mismatch.png)

Low-range frequency over the 30 fixed-seed mismatch samples at tt (frequency bench, extracted).

![Duty cycle](plots/duty.png)

Duty cycle over -40 to 85 C at every corner and process skew (spread benches, extracted).

![Supply current](plots/supply_current.png)

Average supply current against temperature at each corner's own supply: extracted clock as
marks, the fitted model as lines (model bench).

![1 ms timer count](records/timer_count.png)

Count of a 1 ms timer against its count at 27 C, from the fitted model in 1 C steps, with the
model's own error against the extracted clock as a band (model records).

## Using the clock

### RANGE and its settling

RANGE is not latched. It switches the mirror's range units through a slow cascode gate, so the
ring current changes gradually and the clock glides from one frequency to the other without a
short pulse. At tt and -40 C, a toggle from low to high gave no CLK pulse shorter than 47.7% of
the shorter period, and the clock was within 2% of the new frequency 21.6 us after the RANGE
edge. From high to low the figures were 48.8% and 10.8 us (RANGE-toggle bench, extracted). The
clock can clock logic through the change, but a timer that needs the new frequency must wait 25
us after changing RANGE.

### Supply ramp and start-up

The clock starts by itself from the supply ramp. With VDD ramped from 0 to 2.7 V in 10 us, CLK
was within 2% of its final frequency 28.6 to 47.7 us after the ramp began at the three corners
at -40 and 85 C, worst at ss_cold and 85 C (start-up bench, extracted). The bias blocks
themselves settle within 1% in 48.7 us after a 10 us ramp to 2.7 V, and by the end of a 1 ms
ramp; after a 10 us ramp to 3.6 V with slow transistors at -40 C they take longer than 50 us
(bias start-up bench at 3.6 V, blocks, run outside the sign-off for commit 789665d).
Through a supply step from 3.6 to 2.7 V in 1 us at -40 C, no CLK pulse was shorter than 48.6% of
the period, and the clock was back within 2% of its frequency 8.1 us after the step (supply-step
bench, extracted).

### The clock before it has settled

Before the bias has settled, CLK does not give a clean clock. On a 10 us ramp to 2.7 V, CLK
follows VDD up during the ramp, and when the ring first starts, at 16 to 19 us, it gives a burst
of fast and uneven pulses. The shortest pulse was 22.9 ns (ff_hot, -40 C), 2.8% of the final
period, and 32.4 ns at tt and -40 C. The last pulse shorter than 40% of the final period ended
16.9 to 20.1 us after the ramp began, worst at ss_cold and 85 C (start-up bench, extracted).

Logic clocked by CLK must therefore be held in reset for at least 25 us after the supply ramp
begins, for example by the power-on reset, so that it never sees these pulses. A timer that
counts CLK periods should start only after 50 us, when the frequency is within 2% of its final
value at every corner. These times hold for a 10 us ramp to 2.7 V. On a 10 us ramp to 3.6 V
they fail at -40 C: with typical and slow transistors short pulses go on past 25 us, and with
slow transistors the clock is not within 2% by 50 us (start-up bench at 3.6 V, extracted, run
outside the sign-off for commit 789665d).

### Timers and the untrimmed spread

The clock is not trimmed. On one part the frequency moves by at most 2.5% over -40 to 85 C and
by at most 0.2% over the supply range, at every corner, but the process moves it from 0.85 MHz
(ss_cold) to 1.23 MHz (ff_hot) in the low range, -15% to +23% of the nominal 1.00 MHz, and by a
similar share in the high range. A timer of 1 ms counted from the nominal 1000 periods therefore
lasts between 0.81 ms and 1.18 ms on an untrimmed part. On one part, however, the count of a 1
ms timer stays within 1.7% of its count at 27 C over -40 to 85 C and both supply ends (model
records: at most 0.9% at tt, 1.6% at ss_cold and 1.3% at ff_hot, with the model within 0.8% of
the extracted clock). A wake-up timer that needs better absolute accuracy must calibrate the
clock once against a reference, for example a crystal clock where the microcontroller has one,
and scale its count.

## Noise

No noise or jitter figure is given. ngspice's devices are silent in a transient, and no `.noise`
estimate of the ring has been made.

## Later work

Three additions are planned and not part of this version. A frequency trim will take out the
process spread, a level shifter will give the clock on the 1.2 V core domain, and an enable will
let the clock stop.