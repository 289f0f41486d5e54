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

## From the first sizing to the buffered latches

Run A put 1 mA into each latch and drove the interpolator's pins from the latch loads. Each output then carried about 250 fF of the interpolator, 30 fF of wiring and the gates of both latches. The latches never reached a full swing at 4 GHz, and the outputs collapsed to within 20 mV of their common mode after the clock started.

Run B gave each latch an output buffer, so that the latches see only their own gates and the buffer's. The latches toggled, but the swing at the interpolator's pins was 156 mVpp, and the latch outputs reached 180 mVpp, because the latches were too slow for 4 GHz at that load.

Run C traded pair width, latch load and buffer size at tt. Narrow pairs at 62.5 uA/um on 1 kohm gave the latches 340 mVpp at 4 GHz, and a buffer of 24 um on 250 ohm at 1.5 mA gave 284 mVpp at the pins. Narrower pairs on 600 ohm stalled (73 mVpp), and wider buffers loaded the latches more than they gained.

Run D ran that design at the five corners. It ran at each corner, with a quadrature error of 0.78 to 1.33 degrees and 244 to 292 mVpp at the pins.

## Mismatch, the held state and the release on a running clock

Run E ran the 30 mismatch samples at tt. Sample 2 missed both rows. Init was released 0.37 of a master period after a rising clock edge, late in the master's transparent phase, while the tracking pair was pulling the master away from the state that init held. The master entered its latching phase near balance and stayed there for about three master periods, so the outputs did not toggle from the fourth period, and the first edges after the release were 7.3 degrees off quadrature.

In runs A to E every case ran an even number of master periods, so the clock always stopped in the state that init sets, and init never had to flip a held latch. Run F therefore lengthened case 1 by one period. With mismatch at every corner, 18 of 30 samples at ff_hot then started case 2 in the wrong polarity, and samples at ss_hot, ss_cold and tt missed the release on the running clock. The latch held its state while init was high, but lost it during the wait of 8.4 master periods after the release. An operating point at ff_hot with the clock pair widened to 25 um still kept only 320 mV between the held master's outputs. Its latching-side clock device sat at a V_DS of 80 mV on the static clock difference of 243 mV, and 53 uA of the 0.5 mA tail went into the tracking pair, which pushes against the held state.

Run G rebuilt the divider from changed design targets and reran the failing folders of run F with the tt samples and the five corners.

| Variant | Change against run D | Failing runs | Largest quadrature error (degrees) |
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

Two of the 18 ff_hot samples of run F that lost the held state still lose it with variant U. The mismatch rows judge only tt, so no row sees this (design review, R48).

## Sign-off figures

Run H gives the divider's figures at the five corners.

| Corner | running | Quadrature (degrees) | Quadrature from the fourth period (degrees) | Swing at the pins (mVpp) | Supply (mA) |
|---|---|---|---|---|---|
| tt | 1 | 0.401 | 0.848 | 289.8 | 3.779 |
| ss_cold | 1 | 0.396 | 1.012 | 297.4 | 3.426 |
| ss_hot | 1 | 0.356 | 0.369 | 283.4 | 3.683 |
| ff_cold | 1 | 0.436 | 0.744 | 283.7 | 3.924 |
| ff_hot | 1 | 0.372 | 0.372 | 252.8 | 4.216 |

Every one of the 30 mismatch samples at tt runs. Their quadrature error lies from 0.55 to 3.73 degrees (sample 23), and from the fourth period up to 5.84 degrees (sample 4), where the first edge pair after the release on the running clock carries it. The least swing of a sample is 256.7 mVpp. Every row of signoff/cml_divider.toml is met on the schematic, and each stays open until the divider is laid out.

The design aimed at 3 degrees (design review, R42). The corners lie far below it, and 3 of the 30 samples lie above it, so the divider's mismatch share is what the integration bench must absorb. It runs at the corners only.

Run I gives the integration bench, the divider driving the interpolator, at the five corners.

| Corner | DNL (LSB) | INL (LSB) | Swing (mVpp) | Corner pair (LSB) | Interpolator supply (mA) | Settle (LSB, code) |
|---|---|---|---|---|---|---|
| tt | 0.2497 | 0.2715 | 523.8 | 0.0465 | 2.087 | 0.232, 20 |
| ss_cold | 0.2718 | 0.3092 | 544.6 | 0.0392 | 1.974 | 0.392, 20 |
| ss_hot | 0.2085 | 0.2610 | 509.5 | 0.0532 | 2.070 | 0.232, 20 |
| ff_cold | 0.2854 | 0.3293 | 509.6 | 0.0358 | 2.130 | 0.129, 8 |
| ff_hot | 0.2079 | 0.2427 | 452.0 | 0.0448 | 2.274 | 0.113, 16 |

Every integration row is met. The figures lie below those of the phase bench with its trapezoidal inputs (DNL 0.265 to 0.418 LSB in the same run), because the buffers drive the interpolator with nearly sinusoidal edges, which move its law toward the arctan law. The settling figure reaches 0.39 LSB, at the indices that follow a step where every slice swaps or a selector switches (8, 16 and 20). No row judges it.

## Cost and a second measurement

Run J took 8.51 s of CPU at ss_cold, with 3,204 time points, 9,500 iterations and an operating point by Newton, against the budget of 10 s a divider run. In run I the integration bench took 17.3 s at ss_cold with 5,585 time points, while eight runs shared the machine.

Run K measured the first steady rising and falling edge pair of case 3 at tt with ngspice's own measures. They put Q 0.58 and 0.37 degrees late. Linear crossings of the written waveform, as the post script takes them, put the same edges 0.34 and 0.37 degrees late. The two methods differ by 0.34 ps on the rising I crossing and agree within 0.01 ps on the other three.
