# Weighted adder runs

These runs characterise the weighted adder `cml_adder` alone, as drawn at commit 3e5014e, with the sizing of designs/cml_interpolator.toml at that commit. The bench is benches/adder.sp. It steps the eight codes of quadrant 0 in one transient, with one settling cycle and one measured cycle per code, and drives clk1 and clk2 through a selector stand-in of 400 ohm and 250 fF. The bench biases vtail from a 140 uA tail replica fed through a cascode at vcas, and vcas from a 1.65/0.13 um diode at 140 uA (benches/adder_bias.spi). Every run uses the KLU solver and a 15 ps cap on the internal step, unless its section says otherwise. Every run was made on 2026-12-22 on an 8-core machine. runs/adder-steering.md compares the steering of this cell with the one before it.

The adder has no output buffer, so its swing is expected to fall short of the interpolator's 250 mV row. The buffer is part of the whole interpolator.

## Layout

Each unit slice stacks its tail, one cascode on vcas and two steering switches, with a hold PMOS on each pair source in an n-well ring above the switches. The clock pairs are drawn as single fingers. Each pair has its own block of four fingers in the order p n n p, so that its two devices share a centroid, and every other finger is mirrored, so that each drain faces only its own source strip and a drain of its own output. The output tracks run under the pairs and the clock tracks over them, each 1 um from its neighbours and its shields, so that no gate riser crosses an output track. The vcas decap lies along the bottom of the block under the steer tracks, and the vtail decap sits above the switch gate drivers. Neither plate covers an output or clock track.

| Item | Previous layout (291d2dd) | This layout (3e5014e) |
|---|---|---|
| Distance between the centroids of either clock pair | 0 um | 0 um |
| Cell area | 7680 um2 | 9221 um2 |
| Total wiring capacitance (signoff figure cml_adder.wiring_fF) | 493.6 fF | 575.3 fF |

The centroid distances are printed by the layout script. The areas and wiring totals come from the sign-off runs of each commit.

Since these runs, the tail, cascode and two pair source nets of every unit slice carry labels with the flat names of their schematic instance, such as xslice2_1_source1, and the units of a bit count from the left. Each label sits on a via where the resistor network of the unlabelled net already had a node. After `make layout`, `signoff extract signoff/cml_interpolator.toml cml_adder` gave all 28 names as nodes. Against the extraction without labels it had the same 272 devices, 2438 resistors, 2000 capacitors and 575.31 fF, one more node on each tail and cascode net, and the same resistance between the device groups of each net of xslice0_0. `signoff run signoff/cml_interpolator.toml --only drc,lvs,pex` then passed drc, lvs and pex of cml_adder.

## Output and clock wiring

`fujphasesizer wiring` summed the wiring capacitance of each net of the sign-off netlist, with capacitors inside a net left out.

| Net | Previous layout (fF) | This layout (fF) |
|---|---|---|
| out_p | 40.94 | 40.85 |
| out_n | 40.50 | 40.34 |
| clk1_p | 30.45 | 30.45 |
| clk1_n | 29.69 | 29.69 |
| clk2_p | 30.35 | 30.35 |
| clk2_n | 28.89 | 28.89 |
| steer1_0 | 18.81 | 19.64 |
| steer2_0 | 19.37 | 20.64 |
| steer1_1 | 20.25 | 22.45 |
| steer2_1 | 19.64 | 22.47 |
| steer1_2 | 21.20 | 26.60 |
| steer2_2 | 25.57 | 31.13 |
| out_p less out_n | 0.43 | 0.51 |
| clk1_p less clk2_p | 0.11 | 0.11 |
| clk1_n less clk2_n | 0.80 | 0.80 |

Each output still carries about 41 fF, so the aim of well under 30 fF is not met. Of the 41 fF, 14.7 to 15.9 fF goes to VSS and 6.6 fF to the other output, and most of the rest to the pair sources and the clocks. The pair sources are not reachable by routing. A single 4.1 um finger of the kit's nmos PCell, extracted alone with its drain facing only its own source, gave 0.37 fF from drain to source, and each output has 28 such fingers. The steer tracks now also reach the hold devices, which adds 1 to 6 fF to each steer net. Each pair source carries 6.7 fF of wiring.

## Load resistance and via arrays

Every load riser is 0.6 um wide, and every rppd pad and riser level has a 2 by 2 via array. The layout script sizes the VDD track (0.66 um of Metal3) for the whole adder current of 0.98 mA and the output tracks (0.38 um) for the largest current in any piece of them at full steer, 0.56 mA. Each wire and via array stays at or below 75 % of its rating in the SG13G2 Process Specification, section 2.15.

`signoff sim signoff/cml_interpolator.toml adder_load`, with and without `--schematic`, gave the resistance from VDD to each output at code 7 with the whole current steered into that output.

| Corner | Schematic (ohm) | Previous layout, out_p (ohm) | Previous layout, out_n (ohm) | This layout, out_p (ohm) | This layout, out_n (ohm) |
|---|---|---|---|---|---|
| tt | 371.6 | 383.6 | 386.5 | 382.8 | 385.6 |
| ss_cold | 406.3 | 417.6 | 420.5 | 417.5 | 420.3 |

The layout adds 11 to 14 ohm to the schematic load. The schematic figure at tt agrees within 0.9 % with the hand value of 4 R0 / 7 = 374.8 ohm, where R0 = 260 ohm x 4.79 / 2.006 + 2 x 35 ohm um / 2 um = 655.8 ohm. The previous schematic read 372.4 ohm at tt, with 0.86 mA instead of 0.99 mA in the loads.

## Figures at the five corners

The extracted figures come from `signoff run signoff/cml_interpolator.toml` at 3e5014e, which ended in SIGNOFF OPEN with drc, lvs and pex of cml_adder passing. The schematic figures come from `signoff sim signoff/cml_interpolator.toml adder --schematic` on the same tree.

| Corner | DNL schematic (LSB) | DNL extracted (LSB) | INL schematic (LSB) | INL extracted (LSB) | Swing schematic (mVpp) | Swing extracted (mVpp) | Supply extracted (mA) |
|---|---|---|---|---|---|---|---|
| tt | 0.35 | 0.31 | 0.36 | 0.26 | 188 | 161 | 0.982 |
| ss_cold | 0.36 | 0.32 | 0.38 | 0.28 | 219 | 185 | 0.973 |
| ss_hot | 0.33 | 0.29 | 0.32 | 0.28 | 172 | 143 | 0.983 |
| ff_cold | 0.39 | 0.33 | 0.40 | 0.29 | 193 | 168 | 0.983 |
| ff_hot | 0.34 | 0.30 | 0.34 | 0.28 | 153 | 132 | 1.009 |

The supply column is the largest window mean. Over the eight windows the mean supply current now stays within 0.3 % at every corner, against a fall of 6 to 8 % on the previous cell, whose vcas sagged at every code step.

## Time

The whole `signoff run signoff/cml_interpolator.toml` at 3e5014e took 147 s of wall time and 724 s of CPU time, including the settling bench. `fujphasesizer rusage` read the adder bench logs of that run.

| Corner | ngspice CPU (s) | Time points | Iterations |
|---|---|---|---|
| tt | 28.84 | 1278 | 4158 |
| ss_cold | 27.11 | 1278 | 4040 |
| ss_hot | 30.38 | 1278 | 4106 |
| ff_cold | 31.63 | 1278 | 4145 |
| ff_hot | 26.81 | 1278 | 4094 |

The five corners ran side by side, so each CPU time includes some sharing of the machine. The counts of time points and iterations do not depend on that sharing.

## Solver

At 291d2dd, `signoff sim` ran the extracted bench at tt once with the project's configuration and once with a copy of it without `options = "klu"`, which leaves ngspice on Sparse 1.3. Both runs printed the same 56 measure lines, character for character.

| Solver | ngspice CPU (s) | Time points | Iterations |
|---|---|---|---|
| KLU | 26.08 | 1278 | 4004 |
| Sparse 1.3 | 117.38 | 1278 | 4004 |

## Maximum step

`signoff sim signoff/cml_interpolator.toml adder --corner tt --at maxstep=15p,2p`, in a worktree of 3e5014e, ran the extracted bench with two caps on the internal step. `benches/adder_post.py --compare` then gave the largest code difference between them.

| Step cap | Largest code difference against 2 ps | ngspice CPU (s) | Time points |
|---|---|---|---|
| 15 ps | 0.0119 LSB, code 7 | 24.36 | 1278 |
| 2 ps | reference | 103.91 | 6014 |

The 15 ps cap stays inside the 0.02 LSB target. The same comparison at 291d2dd gave 0.0127 LSB, at code 7.

## Dwell

`signoff sim signoff/cml_interpolator.toml adder --corner ss_cold --at window=1n,20n` at 3e5014e ran the extracted bench, with its bias replicas, in its CI form and with a 20 ns dwell on every code, measuring the last cycle of each window. `benches/adder_post.py --compare` on the two run folders gave a largest code difference of 0.0127 LSB, at code 3.

| Form | DNL (LSB) | INL (LSB) | Swing (mVpp) | Supply by window (mA) | ngspice CPU (s) | Time points |
|---|---|---|---|---|---|---|
| one settling cycle per code | 0.321 | 0.279 | 185.0 | 0.970 to 0.973 | 29.95 | 1278 |
| 20 ns dwell per code | 0.322 | 0.264 | 184.9 | 0.971 to 0.972 | 322.97 | 18302 |

This meets the 0.05 LSB that the plan asks of the CI form, for the adder alone. The same comparison at 714f4fd, on the landed layout with the previous steering, gave 0.065 LSB at code 5 (below).

## Earlier runs on the landed layout

The two studies below were made on the landed layout at 714f4fd, with the previous steering, the previous bias replicas, the default solver and a 10 ps step cap. The selector sweep has not been repeated on this layout.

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

### Dwell with the previous steering

`signoff sim signoff/cml_interpolator.toml adder --corner ss_cold --at window=1n,20n` ran the extracted bench in its CI form and with a 20 ns dwell on every code, measuring the last cycle of each window. `benches/adder_post.py --compare` on the two run folders gave a largest code difference of 0.065 LSB, at code 5.

| Form | DNL (LSB) | INL (LSB) | Swing (mVpp) | Supply by window (mA) |
|---|---|---|---|---|
| one settling cycle per code | 0.39 | 0.30 | 145 | 0.802 to 0.717 |
| 20 ns dwell per code | 0.37 | 0.33 | 162 | 0.801 to 0.803 |

This misses the 0.05 LSB that the plan asks of the CI form. With the dwell, the supply current holds within 2 uA, so the difference comes from vcas recovering through the bench's 140 uA replica. The bias generator of the whole interpolator has to restore vcas within one code window before the one-period bench can stand for the settled block.
