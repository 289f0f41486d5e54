# Divider at schematic level

These runs size the CML divide-by-two and judge it with the divider testbench and the integration testbench. Every run is at schematic level, with the whole interpolator as the divider's load. The divider is not laid out.

## Runs

| Run | Tree | Command or method |
|---|---|---|
| A | before 9392eef, latches of 1 mA on 300 ohm driving the interpolator directly | `signoff sim signoff/cml_divider.toml divider --corner tt --samples 0` |
| B | before 9392eef, latches of 0.5 mA on 600 ohm and buffers of 1 mA on 300 ohm | the same |
| C | the deck of run B with pair widths, load resistors and buffer sizes changed in its cell netlist, 14 variants | ngspice on copies of the run folder at tt |
| D | the design of 9392eef with a 10 um clock pair and a level shift at 25 uA a line | `signoff sim signoff/cml_divider.toml divider --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 5` |
| E | the design of run D | `signoff run signoff/cml_divider.toml` |
| F | the design of run D, with case 1 one master period longer | `signoff sim signoff/cml_divider.toml divider --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 30 -j 8` |
| G | the run folders of F with the divider rebuilt from changed design targets, 11 variants | ngspice on copies of the run folders, 35 to 65 runs each |
| H | 9392eef | `signoff run signoff/cml_divider.toml` |
| I | 9392eef | `signoff run signoff/cml_interpolator.toml` |
| J | 9392eef | `signoff sim signoff/cml_divider.toml divider --corner ss_cold --samples 0`, alone on the machine |
| K | the run folder of H at tt, with ngspice measures of one I-to-Q edge pair added to the deck | ngspice |
| L | 9392eef | `signoff sim signoff/cml_divider.toml divider --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 30 -j 6` |
| M | the run folders of L, with the adder's slices given nodesets, and the divider rebuilt from changed design targets, 6 variants of 67 runs each, then 10 release phases of case 3 at the five corners for 3 of them | ngspice on copies of the run folders |
| N | 87683cb | `signoff run signoff/cml_divider.toml` |
| O | 87683cb | `signoff run signoff/cml_interpolator.toml` |
| P | 87683cb | `signoff sim signoff/cml_divider.toml divider --corner ss_cold,ss_hot,ff_cold,ff_hot --samples 30 -j 8` |
| Q | 87683cb | `signoff sim signoff/cml_interpolator.toml integration --schematic --corner tt --samples 30 -j 8` |
| R | 87683cb | `signoff sim signoff/cml_divider.toml divider --corner ss_cold --samples 0`, alone on the machine |
| S | 87683cb | `signoff sim signoff/cml_divider.toml divider --corner tt,ff_cold --samples 0 --at maxstep=2p -j 2` |

## From the first sizing to the buffered latches

Run A put 1 mA into each latch and drove the interpolator's pins from the latch loads. Each output then carried about 250 fF of the interpolator, 30 fF of wiring and the gates of both latches. The latches never reached a full swing at 4 GHz, and the outputs collapsed to within 20 mV of their common mode after the clock started.

Run B gave each latch an output buffer, so that the latches see only their own gates and the buffer's. The latches toggled, but the swing at the interpolator's pins was 156 mVpp, and the latch outputs reached 180 mVpp, because the latches were too slow for 4 GHz at that load.

Run C traded pair width, latch load and buffer size at tt. Narrow pairs at 62.5 uA/um on 1 kohm gave the latches 340 mVpp at 4 GHz, and a buffer of 24 um on 250 ohm at 1.5 mA gave 284 mVpp at the pins. Narrower pairs on 600 ohm stalled (73 mVpp), and wider buffers loaded the latches more than they gained.

Run D ran that design at the five corners. It ran at each corner, with a quadrature error of 0.78 to 1.33 degrees and 244 to 292 mVpp at the pins.

## Mismatch, the held state and the release on a running clock

Run E ran the 30 mismatch samples at tt. Sample 2 missed both rows. Init was released 0.37 of a master period after a rising clock edge, late in the master's transparent phase, while the tracking pair was pulling the master away from the state that init held. The master entered its latching phase near balance and stayed there for about three master periods, so the outputs did not toggle from the fourth period, and the first edges after the release were 7.3 degrees off quadrature.

In runs A to E every case ran an even number of master periods, so the clock always stopped in the state that init sets, and init never had to flip a held latch. Run F therefore lengthened case 1 by one period. With mismatch at every corner, 18 of 30 samples at ff_hot then started case 2 in the wrong polarity, and samples at ss_hot, ss_cold and tt missed the release on the running clock. The latch held its state while init was high, but lost it during the wait of 8.4 master periods after the release. An operating point at ff_hot with the clock pair widened to 25 um still kept only 320 mV between the held master's outputs. Its latching-side clock device sat at a V_DS of 80 mV on the static clock difference of 243 mV, and 53 uA of the 0.5 mA tail went into the tracking pair, which pushes against the held state.

Run G rebuilt the divider from changed design targets and reran the failing folders of run F with the tt samples and the five corners.

| Variant | Change against run D | Failing runs | Largest quadrature error from the fourth master period (degrees) |
|---|---|---|---|
| clock25 | clock pair 25 um | 8 of 36 | 7.8 |
| P | latch pairs 12 um, clock pair 25 um, clock shifted to 0.8 V | 6 of 36 | 10.4 |
| Q | latch pairs 16 um, clock pair 25 um, clock shifted to 0.8 V | 8 of 36 | 9.3 |
| R | clock shifted to 0.8 V | 16 of 65 | 8.0 |
| S | clock shifted to 0.8 V, clock pair 20 um | 3 of 65 | 8.3 |
| S20 | as S, bypass sized for 20 fF of clock gate | 8 of 65 | 16.1 |
| S30 | as S, bypass sized for 30 fF of clock gate | 1 of 65 | 12.9 |
| T | as S, level shift at 100 uA a line | 4 of 65 | 12.0 |
| U | clock pair 20 um, level shift at 100 uA a line | 4 of 65 | 5.8 |
| V | level shift at 100 uA a line | 22 of 65 | 49.1 |
| W | as U, buffer pairs 36 um | 1 of 35 | 6.0 |
| X | as U, latch pairs 12 um | 0 of 35 | 7.1 |

A wider clock pair keeps the held state, because the static clock then switches it fully. The quadrature error of the variants was dominated by two slow effects. The level shift at 25 uA a line has a time constant near 1.4 ns, and any error in its compensation leaves a duty-cycle error at the clock pairs that decays over several nanoseconds after a clock start. A smaller bypass made this worse (variants S20 and S30). Variant U raised the level-shift current to 100 uA a line, which cuts that time constant to about 0.35 ns, and gave 0.37 to 1.01 degrees at the five corners. Its tt samples all ran, except one whose operating point failed. The largest errors of variant U sat in case 3, the release on the running clock. Variant U is the design of 9392eef, whose bench also starts the interpolator's clock lines where init puts the divider's outputs, and every run of H converged.

Two of the 18 ff_hot samples of run F that lost the held state still lose it with variant U.

## The design of 9392eef

Runs H to K judge variant U. Every row of signoff/cml_divider.toml was met on the schematic. The quadrature error lay from 0.36 to 0.44 degrees at the five corners, and up to 3.73 degrees over the 30 samples at tt. The integration bench read a DNL of 0.208 to 0.285 LSB. The bench took 8.51 s of CPU at ss_cold alone on the machine.

Run K measured the first steady rising and falling edge pair of case 3 at tt with ngspice's own measures. They put Q 0.58 and 0.37 degrees late. Linear crossings of the written waveform, as the post script takes them, put the same edges 0.34 and 0.37 degrees late. The two methods differ by 0.34 ps on the rising I crossing and agree within 0.01 ps on the other three.

Run L ran 30 mismatch samples at every corner. Samples 10 and 28 at ff_hot lost the held state before case 2, sample 13 at ss_cold missed the release on the running clock, and sample 12 at ss_hot found no operating point.

## Latching pairs wider than the tracking pairs

Run M started the adder's slices near their operating point, which gave sample 12 at ss_hot its operating point by Newton, and rebuilt the divider for six variants. The folders were the 30 samples at tt and at ff_hot, the five corners, and the two other failing samples of run L.

| Variant | Change against 9392eef | Failing runs of 67 | Largest quadrature error, tt samples (degrees) | Largest quadrature error, ff_hot samples (degrees) | Least swing at a corner (mVpp) |
|---|---|---|---|---|---|
| base | none | 3 | 3.73 | 3.78 | 252.8 |
| H12 | latching pairs 12 um | 1 (ss_hot, release on the running clock) | | | |
| C30 | clock pairs 30 um | 5 | | | |
| H12C30 | latching pairs 12 um, clock pairs 30 um | 0 | 3.52 | 4.71 | 267.2 |
| HCB | as H12C30, buffer pairs 36 um | 9 | 6.43 | 8.75 | 237.0 |
| HCT | as H12C30, tracking pairs 12 um | 0 | 4.54 | 4.98 | 260.0 |

A wider latching pair holds the state against the tracking pair's share of the tail. Wider clock pairs alone made the held state worse, and wider buffer or tracking pairs loaded the latches and raised the mismatch error. Run M then moved the release of case 3 to ten phases of the master period, from 0.05 to 0.95, at the five corners. The base design missed one of the 50 (ss_hot at 0.45), and H12 and H12C30 missed none. The window in which a release leaves the master too near balance is narrower than a tenth of a period, and it moves with the sizes, so a fixed release phase can meet it at one corner of one design, as H12 did at ss_hot. H12C30 is the design of 87683cb.

## Sign-off figures

Run N gives the divider's figures at the five corners.

| Corner | running | Quadrature (degrees) | Quadrature from the fourth period (degrees) | Swing at the pins (mVpp) | Supply (mA) |
|---|---|---|---|---|---|
| tt | 1 | 0.405 | 1.322 | 289.5 | 3.786 |
| ss_cold | 1 | 0.397 | 1.492 | 293.5 | 3.423 |
| ss_hot | 1 | 0.379 | 1.039 | 286.3 | 3.690 |
| ff_cold | 1 | 0.427 | 2.152 | 283.1 | 3.933 |
| ff_hot | 1 | 0.380 | 0.904 | 267.2 | 4.230 |

Every one of the 30 mismatch samples at tt runs. Their quadrature error lies from 0.55 to 3.52 degrees (sample 6). From the fourth period it reaches 14.84 degrees (sample 9), on the falling edge pair that follows the release on the running clock, and the later falling edges of that case read 2.7 to 3.1 degrees. The least swing of a sample is 256.4 mVpp. Every row of signoff/cml_divider.toml is met on the schematic with the interpolator held at code 4, and each stays open until the divider is laid out. With mismatch, mc_quadrature is missed on the schematic when the interpolator holds a code at the end of a quadrant, which the divider bench does not hold.

Run P ran 30 samples at each of the other four corners. Every held state survived, and 119 of the 120 samples ran. Sample 13 at ss_hot missed the release on the running clock (design review, R49). The largest quadrature error was 3.16 degrees at ss_cold, 4.65 at ss_hot, 3.50 at ff_cold and 4.71 at ff_hot, and the least swing 239.7 mVpp at ff_hot.

The design aimed at 3 degrees (design review, R42). The corners lie far below it, and 6 of the 30 samples at tt lie above it, so the divider's mismatch share is what the integration bench must absorb.

Run O gives the integration bench, the divider driving the interpolator, at the five corners.

| Corner | DNL (LSB) | INL (LSB) | Swing (mVpp) | Corner pair (LSB) | Interpolator supply (mA) | Settle (LSB, code) |
|---|---|---|---|---|---|---|
| tt | 0.2546 | 0.2894 | 521.4 | 0.0426 | 2.086 | 0.156, 4 |
| ss_cold | 0.2731 | 0.3323 | 546.2 | 0.0409 | 1.974 | 0.261, 20 |
| ss_hot | 0.2163 | 0.2748 | 507.4 | 0.0549 | 2.070 | 0.230, 4 |
| ff_cold | 0.2779 | 0.3295 | 509.3 | 0.0358 | 2.129 | 0.111, 4 |
| ff_hot | 0.2247 | 0.2505 | 456.1 | 0.0454 | 2.275 | 0.136, 16 |

Every integration row is met. The figures lie below those of the phase bench with its trapezoidal inputs (DNL 0.265 to 0.418 LSB in the same run), because the buffers drive the interpolator with nearly sinusoidal edges, which move its law toward the arctan law. The settling figure reaches 0.26 LSB, at indices that follow a step where a selector switches or many slices swap (4, 16 and 20). No row judges it.

Run Q ran the integration bench on 30 mismatch samples at tt, with mismatch in both blocks. The DNL reached 0.490 LSB (sample 6), the INL 0.683 LSB (sample 9), and the least swing was 474.8 mVpp. No row judges the integration bench with mismatch, and the DNL lies 0.01 LSB inside the interpolator's limit (design review, R42).

## Cost

Run R took 8.21 s of CPU at ss_cold, with 3,204 time points, 9,467 iterations and an operating point by Newton, against the budget of 10 s a divider run. In run O the integration bench took 15.9 s at ss_cold with 5,240 time points, and its operating point came by gmin stepping, while eight runs shared the machine.

Run S capped the internal step at 2 ps in place of 10 ps. The quadrature error moved from 0.405 to 0.395 degrees at tt and from 0.427 to 0.426 degrees at ff_cold, and the swing by under 1 mV. The figure from the fourth period moved from 2.15 to 1.37 degrees at ff_cold, because it rests on the edges that resolve a release on the running clock. Each 2 ps run took about 27 s of CPU.
