# Weighted adder runs

These runs characterise the weighted adder `cml_adder` alone, as drawn at commit 291d2dd, with the sizing of designs/cml_interpolator.toml at that commit. The bench is benches/adder.sp. It steps the eight codes of quadrant 0 in one transient, with one settling cycle and one measured cycle per code, and drives clk1 and clk2 through a selector stand-in of 400 ohm and 250 fF. The bench biases vtail from a 140 uA diode replica of the tail and vcas from a 140 uA diode replica of the cascode standing 0.2 V above ground. Every run uses the KLU solver and a 15 ps cap on the internal step, unless its section says otherwise. Every run was made on 2026-12-22 on an 8-core machine.

The adder has no output buffer, so its swing is expected to fall short of the interpolator's 250 mV row. The buffer is part of the whole interpolator.

## Layout

The clock pairs are drawn as single fingers. Each pair has its own block of four fingers in the order p n n p, so that its two devices share a centroid, and every other finger is mirrored, so that each drain faces only its own source strip and a drain of its own output. The output tracks run under the pairs and the clock tracks over them, each 1 um from its neighbours and its shields, so that no gate riser crosses an output track. The vcas decap lies along the bottom of the block under the steer tracks, and the vtail decap sits above the switches. Neither plate covers an output or clock track.

| Item | Landed layout (17a0308) | This layout (291d2dd) |
|---|---|---|
| Distance between the centroids of the outer clock pair | 6.94 um | 0 um |
| Distance between the centroids of the inner clock pair | 2.18 um | 0 um |
| Cell area | 5078 um2 | 7680 um2 |
| Total wiring capacitance (signoff figure cml_adder.wiring_fF) | 550.3 fF | 493.6 fF |

The centroid distances of the landed layout come from the column geometry of its layout script. Those of this layout are printed by the layout script. The areas and wiring totals come from the sign-off runs of each commit.

## Output and clock wiring

`signoff extract signoff/cml_interpolator.toml cml_adder` extracted each layout, and `fujphasesizer wiring` summed the wiring capacitance of each net, with capacitors inside a net left out. The same reader adds all capacitors of each netlist to 550.31 fF and 493.61 fF, which equals the signoff figure cml_adder.wiring_fF of each run.

| Net | Landed layout (fF) | This layout (fF) |
|---|---|---|
| out_p | 54.09 | 40.94 |
| out_n | 53.74 | 40.50 |
| clk1_p | 36.30 | 30.45 |
| clk1_n | 36.89 | 29.69 |
| clk2_p | 36.28 | 30.35 |
| clk2_n | 36.65 | 28.89 |
| steer1_0 | 25.72 | 18.81 |
| steer2_0 | 35.44 | 19.37 |
| steer1_1 | 35.57 | 20.25 |
| steer2_1 | 34.96 | 19.64 |
| steer1_2 | 36.70 | 21.20 |
| steer2_2 | 28.06 | 25.57 |
| out_p less out_n | 0.35 | 0.43 |
| clk1_p less clk2_p | 0.01 | 0.11 |
| clk1_n less clk2_n | 0.25 | 0.80 |

Each output still carries about 41 fF, so the aim of well under 30 fF is not met. Of the 41 fF, 14.7 to 16.0 fF goes to VSS, 6.6 fF to the other output, about 10.6 fF to the pair sources and 3 fF to the clocks. The pair sources are not reachable by routing. A single 4.1 um finger of the kit's nmos PCell, extracted alone with its drain facing only its own source, gave 0.37 fF from drain to source, and each output has 28 such fingers. The output tracks, their shields and the drops from the drain buses carry most of the rest. The steer nets lost a third of their capacitance, because their tracks are now 1 um apart.

## Load resistance and via arrays

Every load riser is 0.6 um wide, and every rppd pad and riser level has a 2 by 2 via array. The layout script sizes the VDD track (0.66 um of Metal3) for the whole adder current of 0.98 mA and the output tracks (0.38 um) for the largest current in any piece of them at full steer, 0.56 mA. Each wire and via array stays at or below 75 % of its rating in the SG13G2 Process Specification, section 2.15.

`signoff sim signoff/cml_interpolator.toml adder_load`, with and without `--schematic`, gave the resistance from VDD to each output at code 7 with the whole current steered into that output. The landed layout was run with the same bench at 17a0308.

| Corner | Schematic (ohm) | Landed, out_p (ohm) | Landed, out_n (ohm) | This layout, out_p (ohm) | This layout, out_n (ohm) |
|---|---|---|---|---|---|
| tt | 372.4 | 402.3 | 407.6 | 383.6 | 386.5 |
| ss_cold | 406.5 | 436.5 | 441.8 | 417.6 | 420.5 |

The layout now adds 11 to 14 ohm to the schematic load, against 30 to 35 ohm before. The schematic figure at tt agrees within 0.7 % with the hand value of 4 R0 / 7 = 374.8 ohm, where R0 = 260 ohm x 4.79 / 2.006 + 2 x 35 ohm um / 2 um = 655.8 ohm.

## Figures at the five corners

The extracted figures come from `signoff run signoff/cml_interpolator.toml` at 291d2dd, which ended in SIGNOFF OPEN with drc, lvs and pex of cml_adder passing. The schematic figures come from `signoff sim signoff/cml_interpolator.toml adder --schematic` on the same tree.

| Corner | DNL schematic (LSB) | DNL extracted (LSB) | INL schematic (LSB) | INL extracted (LSB) | Swing schematic (mVpp) | Swing extracted (mVpp) | Supply extracted (mA) |
|---|---|---|---|---|---|---|---|
| tt | 0.39 | 0.35 | 0.41 | 0.34 | 171 | 146 | 0.854 |
| ss_cold | 0.44 | 0.37 | 0.45 | 0.40 | 193 | 162 | 0.803 |
| ss_hot | 0.35 | 0.32 | 0.36 | 0.34 | 157 | 130 | 0.856 |
| ff_cold | 0.48 | 0.37 | 0.47 | 0.37 | 175 | 152 | 0.859 |
| ff_hot | 0.37 | 0.33 | 0.37 | 0.34 | 143 | 122 | 0.915 |

The supply column is the largest window mean, which is the first window. In the extracted run at tt the mean supply current falls from 0.854 mA in the first window to 0.798 mA in the last, against 0.760 mA on the landed layout, and at ss_cold from 0.803 to 0.754 mA. vcas still recovers from each code step through the bench's 140 uA replica more slowly than the next step arrives.

## Time

The whole `signoff run signoff/cml_interpolator.toml` at 291d2dd took 41 s of wall time and 189 s of CPU time, against 191 s of wall time on the landed layout with the default solver. `fujphasesizer rusage` read the adder bench logs of that run.

| Corner | ngspice CPU (s) | Time points | Iterations |
|---|---|---|---|
| tt | 28.71 | 1278 | 4004 |
| ss_cold | 28.61 | 1278 | 4104 |
| ss_hot | 29.01 | 1278 | 3973 |
| ff_cold | 28.93 | 1278 | 4118 |
| ff_hot | 27.14 | 1278 | 3861 |

The five corners ran side by side, so each CPU time includes some sharing of the machine. The counts of time points and iterations do not depend on that sharing. In the .ci/run on a clean clone of e4c4fcd with an empty HOME, the same bench at ss_cold took 17.32 s of ngspice CPU with 1278 time points and 4104 iterations, and the interpolator's sign-off step took 29 s.

## Solver

`signoff sim` ran the extracted bench at tt once with the project's configuration and once with a copy of it without `options = "klu"`, which leaves ngspice on Sparse 1.3. Both runs printed the same 56 measure lines, character for character.

| Solver | ngspice CPU (s) | Time points | Iterations |
|---|---|---|---|
| KLU | 26.08 | 1278 | 4004 |
| Sparse 1.3 | 117.38 | 1278 | 4004 |

## Maximum step

`signoff sim signoff/cml_interpolator.toml adder --corner tt --at maxstep=15p,2p` ran the extracted bench with two caps on the internal step. `benches/adder_post.py --compare` then gave the largest code difference between them.

| Step cap | Largest code difference against 2 ps | ngspice CPU (s) | Time points |
|---|---|---|---|
| 15 ps | 0.0127 LSB, code 7 | 26.08 | 1278 |
| 2 ps | reference | 94.15 | 6014 |

The 15 ps cap stays inside the 0.02 LSB target.

## Earlier runs on the landed layout

The two studies below were made on the landed layout at 714f4fd with the default solver and a 10 ps step cap. They have not been repeated on this layout.

### Selector stand-in

`signoff sim signoff/cml_interpolator.toml adder --schematic --at rsel=200,400,800,1600` swept the stand-in resistance with its 250 fF capacitor. The pair gates add their own load, so the input time constant is larger than rsel times 250 fF.

| Corner | rsel (ohm) | DNL (LSB) | INL (LSB) | Swing (mVpp) |
|---|---|---|---|---|
| tt | 200 | 1.10 | 0.84 | 248 |
| tt | 400 | 0.39 | 0.41 | 171 |
| tt | 800 | 0.23 | 0.28 | 98 |
| tt | 1600 | 0.17 | 0.30 | 51 |
| ss_cold | 200 | 1.20 | 0.92 | 267 |
| ss_cold | 400 | 0.44 | 0.46 | 193 |
| ss_cold | 800 | 0.23 | 0.25 | 114 |
| ss_cold | 1600 | 0.19 | 0.27 | 60 |
| ss_hot | 200 | 0.83 | 0.70 | 238 |
| ss_hot | 400 | 0.35 | 0.36 | 157 |
| ss_hot | 800 | 0.23 | 0.33 | 88 |
| ss_hot | 1600 | 0.18 | 0.35 | 46 |
| ff_cold | 200 | 1.21 | 0.98 | 245 |
| ff_cold | 400 | 0.48 | 0.47 | 175 |
| ff_cold | 800 | 0.24 | 0.26 | 102 |
| ff_cold | 1600 | 0.15 | 0.29 | 54 |
| ff_hot | 200 | 0.94 | 0.74 | 217 |
| ff_hot | 400 | 0.38 | 0.37 | 143 |
| ff_hot | 800 | 0.24 | 0.34 | 80 |
| ff_hot | 1600 | 0.18 | 0.37 | 42 |

Slower edges make the law more linear and cost swing at every corner. DNL is worst at ff_cold and ss_cold, and swing is worst at ff_hot. No stand-in value gives the adder alone both a DNL under 0.5 LSB and a swing of 250 mV, which is why the interpolator has an output buffer. At ff_hot, going from 400 to 800 ohm halves the swing at the adder output.

### Dwell

`signoff sim signoff/cml_interpolator.toml adder --corner ss_cold --at window=1n,20n` ran the extracted bench in its CI form and with a 20 ns dwell on every code, measuring the last cycle of each window. `benches/adder_post.py --compare` on the two run folders gave a largest code difference of 0.065 LSB, at code 5.

| Form | DNL (LSB) | INL (LSB) | Swing (mVpp) | Supply by window (mA) |
|---|---|---|---|---|
| one settling cycle per code | 0.39 | 0.30 | 145 | 0.802 to 0.717 |
| 20 ns dwell per code | 0.37 | 0.33 | 162 | 0.801 to 0.803 |

This misses the 0.05 LSB that the plan asks of the CI form. With the dwell, the supply current holds within 2 uA, so the difference comes from vcas recovering through the bench's 140 uA replica. The bias generator of the whole interpolator has to restore vcas within one code window before the one-period bench can stand for the settled block.
