# Interpolator at schematic level

These runs judge the whole interpolator `cml_interpolator` on its schematic netlist, before it is laid out. Every run was made on 2026-12-22 on an 8-core machine at commit 3717587, with the KLU solver and a 15 ps cap on the internal step.

## The circuit

The block follows the adder with the parts that the fujphasesizer architecture, section Interpolator, names. Sizes come from designs/cml_interpolator.toml, which `fujphasesizer size` writes from the design equations.

| Part | Devices |
|---|---|
| Quadrant selector, one for I and one for Q | four transmission gates, PMOS 16/0.13 um in 8 fingers and NMOS 1/0.13 um, and one rppd of 200 ohm (1 by 0.5 um) in each output line |
| Select driver, one for sel3 and one for sel4 | two inverters, PMOS 2/0.13 um and NMOS 1/0.13 um, in the runs A to H (section Quadrant select drivers gives the interlock that replaced them) |
| Weighted adder | cml_adder as signed off, with its decaps of 1.06 pF on vtail and 2.7 pF on vcas at the low corner |
| Neutraliser | four NMOS of 57.4/0.26 um in 14 fingers, one per clock net, gate on the clock, drain on the opposite adder output, source on VDD |
| Output buffer stage 1 | pair 24/0.13 um, loads 1.2 kohm, tail 60/0.5 um at 420 uA |
| Output buffer stage 2 | pair 24/0.13 um, loads 950 ohm, tail 80/0.5 um at 560 uA |
| Bias generator | tail replica 10.7/0.5 um fed through a cascode at vcas, a cascoded NMOS mirror into a PMOS diode, PMOS mirrors into the vcas diode and into the buffer's own diode, a start-up NMOS, and 1.06 pF on vbuf |
| Supply decap | cap_cmim of 39 by 39 um between VDD and VSS |

The iref pin is the tail bias net. The reference current of 50 uA flows through the replica cascode into the replica tail, so the tail bias comes from a replica near the slice tail's V_DS. The bias branches draw 135 uA with the reference.

## Runs

| Run | Command |
|---|---|
| A | `signoff run signoff/cml_interpolator.toml`, SIGNOFF OPEN |
| B | `signoff sim signoff/cml_interpolator.toml phase --schematic --samples 0 --corner C` at each corner, which runs the CI form and the history form |
| C | `signoff sim signoff/cml_interpolator.toml phase --schematic --samples 0 --corner ss_cold --at window=20n`, in runs/settling.md |
| D | `signoff sim signoff/cml_interpolator.toml interpolator_op --schematic --corner C` at each corner |
| E | ngspice on copies of the CI-form decks of run B, with averages of vcas, vtail and vbuf over each measured period and the extremes of vcas added |
| F | one at a time on the otherwise idle machine: `signoff sim ... adder --schematic`, `signoff sim ... adder` (extracted) and `signoff sim ... phase --schematic`, each at ss_cold |
| G | ngspice on a copy of the ss_hot CI-form deck of run B with window={8/fin}, compared with run B by `benches/phase_post.py --compare` |
| H | `signoff run signoff/cml_interpolator.toml` with the three-period form of the phase bench, SIGNOFF OPEN |

## Binding rows

Run A judges the ten binding rows on the schematic. The corner figures come from the CI form at each corner, and the mismatch figures are the worst of 30 samples at tt.

| Corner | DNL (LSB) | INL (LSB) | Corner pair (LSB) | Swing (mVpp) | Supply (mA) |
|---|---|---|---|---|---|
| tt | 0.350 | 0.390 | 0.100 | 537.0 | 2.120 |
| ss_cold | 0.380 | 0.413 | 0.221 | 557.9 | 2.022 |
| ss_hot | 0.555 | 0.458 | 0.956 | 547.6 | 2.108 |
| ff_cold | 0.433 | 0.495 | 0.007 | 517.7 | 2.162 |
| ff_hot | 0.322 | 0.351 | 0.083 | 487.2 | 2.263 |
| worst of 30 samples at tt | 0.474 (sample 24) | 0.459 (sample 8) | 0.156 (sample 8) | 483.6 (sample 17) | 2.231 (sample 27) |
| limit | at most 0.5 | at most 0.75 | at most 0.25 | at least 250 | at most 2.5 |

DNL and corner pair miss at ss_hot. Both come from codes that have not settled in their measured period, code 16 above all, which is 0.83 LSB from an 8-period window there (run G, finding R33 of the design review, and runs/settling.md). With 8-period windows the same corner reads 0.257 LSB of DNL, 0.258 LSB of INL and 0.041 LSB of corner pair. Every other figure is met. The supply figure includes the reference current.

### Three-period windows

The phase bench now gives each code three periods (runs/settling.md). Run H judges the same rows with it, and every row is met on the schematic at every corner and over 30 samples.

| Corner | DNL (LSB) | INL (LSB) | Corner pair (LSB) | Swing (mVpp) | Supply (mA) |
|---|---|---|---|---|---|
| tt | 0.338 | 0.391 | 0.015 | 538.4 | 2.119 |
| ss_cold | 0.348 | 0.410 | 0.010 | 559.2 | 2.014 |
| ss_hot | 0.269 | 0.266 | 0.040 | 547.4 | 2.096 |
| ff_cold | 0.422 | 0.492 | 0.003 | 518.4 | 2.164 |
| ff_hot | 0.323 | 0.348 | 0.020 | 487.9 | 2.264 |
| worst of 30 samples at tt | 0.449 (sample 24) | 0.460 (sample 8) | 0.024 (sample 26) | 484.7 (sample 17) | 2.230 (sample 27) |

In run H the history run read 0.0028 LSB at ss_hot and 0.171 % at ss_cold.

## History

Run B sweeps the 32 codes twice in nominal order after 40 settling periods. The figures are the largest change of a code between its two visits.

| Corner | Phase (LSB) | Code | Supply (%) |
|---|---|---|---|
| tt | 0.0039 | 7 | 0.156 |
| ss_cold | 0.0095 | 7 | 0.231 |
| ss_hot | 0.0101 | 7 | 0.155 |
| ff_cold | 0.0011 | 7 | 0.194 |
| ff_hot | 0.0022 | 7 | 0.078 |

The row history (at most 0.02 LSB) is judged at ss_hot, where the phase changes most, and the row history_supply (at most 1 %) at ss_cold, where the supply changes most. Both are met in run A. Code 7 is the first code of the sweep, so its first visit follows the settling time and its second a step from position 27. With six settling periods the first sweep still carried the start-up of the bias nets, which recover with a time constant near 4 ns, and the supply figure read 0.81 % at ss_cold.

## Duty cycle and FFT check

The CI form of run A prints these figures.

| Corner | Duty (LSB) | FFT INL (LSB) | FFT difference (LSB) | Code | Common offset (LSB) |
|---|---|---|---|---|---|
| tt | 0.153 | 0.384 | 0.144 | 4 | -0.163 |
| ss_cold | 0.164 | 0.400 | 0.200 | 4 | -0.201 |
| ss_hot | 0.912 | 0.305 | 0.480 | 16 | -0.170 |
| ff_cold | 0.100 | 0.456 | 0.148 | 4 | -0.157 |
| ff_hot | 0.117 | 0.353 | 0.147 | 4 | -0.131 |

At ss_hot code 16 has not settled, so its rising and falling crossings and its fundamental disagree, and the post script sets phase.fft_flag. At the other corners the two methods agree within 0.2 LSB once the common offset is removed.

## Operating point

Run D holds code index 7 with every input at its crossing. The margins are V_DS less the PSP saturation voltage vdss.

| Corner | vcas (V) | Adder tail (mV) | Adder cascode (mV) | Slice tail current (uA) | Stage 1 tail (mV) | Stage 2 tail (mV) | Replica tail (mV) | Stage 1 current (uA) | Stage 2 current (uA) | Supply (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.775 | 86.1 | 98.1 | 136.4 | 293.5 | 205.1 | 93.9 | 439 | 559 | 2.088 |
| ss_cold | 0.853 | 101.9 | 64.9 | 134.3 | 243.9 | 172.5 | 121.0 | 397 | 506 | 1.980 |
| ss_hot | 0.817 | 76.9 | 27.1 | 137.0 | 228.5 | 137.2 | 83.9 | 430 | 549 | 2.073 |
| ff_cold | 0.733 | 94.4 | 156.7 | 136.4 | 349.6 | 259.1 | 99.9 | 457 | 580 | 2.117 |
| ff_hot | 0.688 | 72.6 | 114.4 | 141.3 | 337.4 | 234.8 | 39.7 | 491 | 628 | 2.247 |

vcas lies inside the range that runs/adder-steering.md gives for each corner, 4 mV below its upper bound at ss_cold and 16 mV above its lower bound at ss_hot. The adder tail keeps at least 60 mV at every corner and the cascode 64.9 mV at ss_cold. At ss_hot the cascode keeps 27 mV, as with the bench replicas, where no vcas gives both devices 60 mV. The replica cascode works in triode, because its drain sits at vtail. Its tail therefore keeps 6 to 19 mV more margin than a slice tail at four corners and 33 mV less at ff_hot, and the slice tails carry 134 to 141 uA against 140 uA. The bias mirrors keep at least 85 mV and the buffer pairs at least 182 mV.

### Headroom of the adder stack

The adder cascode had almost no headroom hot and at low supply (finding R40 of the design review). The sizes below widen the tail and the cascode and lower vcas, so that the tail and the cascode keep 60 mV above vdss at every corner and every device of the stack stays in saturation at VDD 1.14 V and with iref within 10 %. The rows headroom, headroom_low_supply, headroom_iref and supply_current_iref_high in signoff/cml_interpolator.toml judge this.

| Device | Before | After |
|---|---|---|
| Slice tail | 30/0.5 um, 6 fingers | 60/0.5 um, 12 fingers |
| Slice cascode | 24/0.13 um, 6 fingers | 36/0.13 um, 8 fingers |
| Tail replica | 10.714/0.5 um, 2 fingers | 21.429/0.5 um, 4 fingers |
| Cascode replica | 11.143/0.13 um, 2 fingers | 16.714/0.13 um, 2 fingers |
| Mirror | 5.357/0.5 um, 1 finger | 10.714/0.5 um, 2 fingers |
| vcas diode | 0.339/0.13 um at 25 uA | 0.5/0.13 um at 25 uA |

The unit current (140 uA), the switch (8/0.13 um), the clock pairs, the mirror cascode and the buffer keep their sizes.

| Run | Command | Commit |
|---|---|---|
| P | `signoff sim signoff/cml_interpolator.toml interpolator_op --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3`, once as it stands, once with `--at vdd=1.14` and once with `--at iref=45u,55u` | f89a263, the sizes of a1cdb6e |
| Q | the same three runs | c2f57d3 |
| R | `signoff sim signoff/cml_interpolator.toml phase --schematic --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3`, history runs stopped | 864dff4 (the sizes of a1cdb6e) and c2f57d3 |
| S | `signoff sim signoff/cml_interpolator.toml phase --schematic --samples 0 --corner ff_hot --at iref=55u -j 3`, history run stopped | f89a263 and c2f57d3 |
| T | `signoff sim signoff/cml_interpolator.toml adder_settle adder adder_op --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3` | f89a263 and c2f57d3 |
| U | `signoff run signoff/cml_interpolator.toml -j 3` | c2f57d3 |
| V | interpolator_op, adder_settle and phase on copies of the tree with other sizes, while the sizes were chosen | c2f57d3 and its parents |

Runs P and Q print the margin of every stage. The margins are V_DS less the PSP vdss, in mV, and the worst stack is the least margin of the tail, the cascode and both devices of the on clock pair over the bit-0 and bit-2 slices (interpolator_op.stack_margin_mv). The two slices agree within 0.1 mV, and so do the two devices of a pair, so the tables give the bit-2 slice and one pair device. The switch works in triode, so its column gives its drop. The worst stack is set by the tail or the cascode in every case. Before the change it is below 0 mV at ss_hot with VDD 1.14 V and 6.4 mV at ss_hot with iref at 55 uA. After the change it is at least 68.0 mV at the five corners, 19.7 mV at VDD 1.14 V and 49.5 mV with iref 10 % off, each at ss_hot.

#### Five corners, VDD 1.2 V, iref 50 uA

| Corner | Design | vcas (V) | Tail | Cascode | Clock pair | Switch drop | Slice tail current (uA) | Worst stack |
|---|---|---|---|---|---|---|---|---|
| tt | before | 0.775 | 86.1 | 98.1 | 312.7 | 63.7 | 136.4 | 86.1 |
| tt | after | 0.718 | 81.2 | 131.6 | 313.6 | 63.5 | 135.5 | 81.2 |
| ss_cold | before | 0.853 | 102.1 | 65.7 | 397.9 | 58.9 | 134.3 | 65.7 |
| ss_cold | after | 0.796 | 92.9 | 104.7 | 399.9 | 58.7 | 132.6 | 92.9 |
| ss_hot | before | 0.817 | 76.8 | 27.1 | 264.4 | 70.7 | 137.0 | 27.1 |
| ss_hot | after | 0.747 | 69.6 | 68.0 | 264.8 | 70.6 | 136.6 | 68.0 |
| ff_cold | before | 0.732 | 94.1 | 156.3 | 332.9 | 60.0 | 136.3 | 94.1 |
| ff_cold | after | 0.684 | 91.9 | 185.4 | 333.8 | 59.8 | 135.3 | 91.9 |
| ff_hot | before | 0.688 | 72.5 | 114.4 | 197.1 | 69.4 | 141.2 | 72.5 |
| ff_hot | after | 0.630 | 72.7 | 142.7 | 195.1 | 69.8 | 143.6 | 72.7 |

| Corner | Design | Stage 1 tail | Stage 1 pair | Stage 2 tail | Stage 2 pair | Replica tail | Replica cascode | Mirror | PMOS vcas | PMOS vbuf | Supply (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 293.5 | 320.0 | 205.1 | 401.0 | 93.8 | -17.3 | 96.6 | 226.9 | 591.4 | 2.088 |
| tt | after | 296.9 | 322.9 | 211.6 | 400.4 | 89.3 | -31.9 | 69.2 | 285.2 | 594.5 | 2.063 |
| ss_cold | before | 243.1 | 433.5 | 170.4 | 497.8 | 121.0 | 88.5 | 111.0 | 178.3 | 552.8 | 1.974 |
| ss_cold | after | 247.7 | 436.4 | 178.0 | 497.3 | 113.7 | 83.7 | 81.0 | 236.8 | 556.0 | 1.958 |
| ss_hot | before | 228.5 | 295.3 | 137.2 | 379.5 | 83.8 | -68.7 | 90.4 | 142.3 | 534.9 | 2.073 |
| ss_hot | after | 231.4 | 298.3 | 143.3 | 378.8 | 73.4 | -86.4 | 57.9 | 213.5 | 538.1 | 2.055 |
| ff_cold | before | 350.3 | 318.8 | 260.5 | 400.6 | 99.7 | 0.4 | 103.2 | 298.5 | 644.1 | 2.129 |
| ff_cold | after | 353.6 | 321.7 | 266.8 | 400.1 | 98.8 | -11.7 | 79.8 | 348.4 | 646.9 | 2.101 |
| ff_hot | before | 337.4 | 182.2 | 234.8 | 276.4 | 39.7 | -143.9 | 85.5 | 273.1 | 627.9 | 2.247 |
| ff_hot | after | 335.0 | 184.7 | 234.9 | 276.2 | 24.5 | -160.6 | 60.0 | 331.5 | 627.9 | 2.264 |

#### VDD 1.14 V

| Corner | Design | vcas (V) | Tail | Cascode | Clock pair | Switch drop | Slice tail current (uA) | Worst stack |
|---|---|---|---|---|---|---|---|---|
| tt | before | 0.772 | 79.8 | 48.5 | 307.8 | 63.4 | 135.9 | 48.5 |
| tt | after | 0.716 | 75.5 | 81.9 | 308.8 | 63.2 | 134.9 | 75.5 |
| ss_cold | before | 0.850 | 95.7 | 15.8 | 393.1 | 58.7 | 133.9 | 15.8 |
| ss_cold | after | 0.794 | 87.6 | 54.2 | 395.1 | 58.4 | 132.1 | 54.2 |
| ss_hot | before | 0.814 | 68.4 | -20.4 | 259.4 | 70.4 | 136.4 | -20.4 |
| ss_hot | after | 0.745 | 62.7 | 19.7 | 259.9 | 70.3 | 135.9 | 19.7 |
| ff_cold | before | 0.730 | 88.9 | 105.6 | 328.1 | 59.6 | 135.9 | 88.9 |
| ff_cold | after | 0.682 | 87.1 | 134.8 | 329.1 | 59.5 | 134.8 | 87.1 |
| ff_hot | before | 0.686 | 66.0 | 65.5 | 192.1 | 69.1 | 140.7 | 65.5 |
| ff_hot | after | 0.628 | 66.6 | 93.7 | 190.2 | 69.4 | 142.9 | 66.6 |

| Corner | Design | Stage 1 tail | Stage 1 pair | Stage 2 tail | Stage 2 pair | Replica tail | Replica cascode | Mirror | PMOS vcas | PMOS vbuf | Supply (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 241.9 | 321.8 | 160.8 | 395.3 | 92.0 | -15.3 | 90.6 | 169.4 | 532.4 | 2.051 |
| tt | after | 245.4 | 324.6 | 167.4 | 394.7 | 87.8 | -30.4 | 63.9 | 227.2 | 535.6 | 2.025 |
| ss_cold | before | 191.5 | 437.3 | 127.6 | 492.2 | 118.4 | 91.1 | 105.2 | 121.4 | 493.6 | 1.927 |
| ss_cold | after | 196.3 | 440.0 | 135.2 | 491.6 | 111.9 | 85.7 | 76.1 | 179.2 | 497.0 | 1.913 |
| ss_hot | before | 177.2 | 296.6 | 93.0 | 373.8 | 81.6 | -66.2 | 83.0 | 85.6 | 476.1 | 2.008 |
| ss_hot | after | 180.3 | 299.6 | 99.4 | 373.0 | 72.0 | -84.7 | 51.7 | 155.9 | 479.4 | 2.019 |
| ff_cold | before | 298.4 | 320.9 | 215.9 | 395.1 | 98.0 | 2.2 | 98.1 | 240.7 | 584.9 | 2.089 |
| ff_cold | after | 301.9 | 323.6 | 222.2 | 394.6 | 97.4 | -10.2 | 75.3 | 290.3 | 587.7 | 2.061 |
| ff_hot | before | 285.6 | 182.2 | 188.8 | 270.7 | 38.9 | -142.7 | 79.3 | 215.3 | 569.0 | 2.213 |
| ff_hot | after | 283.5 | 184.7 | 189.1 | 270.5 | 24.0 | -159.7 | 54.5 | 273.5 | 569.1 | 2.228 |

#### iref 45 uA

| Corner | Design | vcas (V) | Tail | Cascode | Clock pair | Switch drop | Slice tail current (uA) | Worst stack |
|---|---|---|---|---|---|---|---|---|
| tt | before | 0.760 | 83.3 | 117.2 | 326.4 | 61.6 | 122.8 | 83.3 |
| tt | after | 0.705 | 78.3 | 148.7 | 327.2 | 61.5 | 122.0 | 78.3 |
| ss_cold | before | 0.839 | 98.8 | 84.8 | 413.8 | 56.7 | 120.8 | 84.8 |
| ss_cold | after | 0.784 | 89.5 | 121.8 | 415.6 | 56.4 | 119.3 | 89.5 |
| ss_hot | before | 0.799 | 74.2 | 48.9 | 279.0 | 68.8 | 123.4 | 48.9 |
| ss_hot | after | 0.732 | 66.7 | 87.4 | 279.3 | 68.7 | 123.0 | 66.7 |
| ff_cold | before | 0.718 | 91.1 | 174.4 | 345.7 | 57.6 | 122.7 | 91.1 |
| ff_cold | after | 0.672 | 88.9 | 201.8 | 346.5 | 57.5 | 121.8 | 88.9 |
| ff_hot | before | 0.671 | 70.3 | 135.1 | 208.7 | 67.3 | 127.3 | 70.3 |
| ff_hot | after | 0.615 | 70.1 | 161.3 | 206.9 | 67.7 | 129.5 | 70.1 |

| Corner | Design | Stage 1 tail | Stage 1 pair | Stage 2 tail | Stage 2 pair | Replica tail | Replica cascode | Mirror | PMOS vcas | PMOS vbuf | Supply (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 320.0 | 321.6 | 234.9 | 399.3 | 89.5 | -14.7 | 93.8 | 248.3 | 606.1 | 1.899 |
| tt | after | 323.2 | 324.3 | 241.0 | 398.7 | 84.9 | -29.7 | 66.8 | 304.4 | 609.1 | 1.876 |
| ss_cold | before | 269.7 | 434.6 | 199.1 | 497.0 | 116.2 | 92.6 | 107.5 | 198.5 | 565.7 | 1.807 |
| ss_cold | after | 274.1 | 437.2 | 206.2 | 496.5 | 109.1 | 87.3 | 78.1 | 254.9 | 568.9 | 1.779 |
| ss_hot | before | 258.5 | 296.3 | 170.4 | 377.2 | 78.9 | -66.8 | 87.5 | 167.1 | 552.9 | 1.886 |
| ss_hot | after | 261.3 | 299.0 | 176.2 | 376.5 | 68.8 | -84.9 | 55.4 | 235.5 | 556.0 | 1.869 |
| ff_cold | before | 374.3 | 321.3 | 288.1 | 399.4 | 95.5 | 3.9 | 100.2 | 318.2 | 656.8 | 1.937 |
| ff_cold | after | 377.4 | 323.9 | 294.0 | 398.9 | 94.6 | -8.5 | 77.3 | 366.2 | 659.5 | 1.911 |
| ff_hot | before | 364.7 | 184.2 | 266.6 | 274.1 | 35.8 | -142.6 | 83.1 | 296.9 | 645.5 | 2.048 |
| ff_hot | after | 362.4 | 186.5 | 266.4 | 273.9 | 20.6 | -159.2 | 57.8 | 352.9 | 645.3 | 2.064 |

#### iref 55 uA

| Corner | Design | vcas (V) | Tail | Cascode | Clock pair | Switch drop | Slice tail current (uA) | Worst stack |
|---|---|---|---|---|---|---|---|---|
| tt | before | 0.789 | 88.6 | 80.0 | 298.6 | 65.6 | 149.9 | 80.0 |
| tt | after | 0.730 | 83.9 | 115.4 | 299.6 | 65.5 | 149.0 | 83.9 |
| ss_cold | before | 0.867 | 105.2 | 47.6 | 381.6 | 61.0 | 147.8 | 47.6 |
| ss_cold | after | 0.808 | 96.1 | 88.4 | 383.8 | 60.8 | 146.0 | 88.4 |
| ss_hot | before | 0.834 | 79.1 | 6.4 | 249.3 | 72.5 | 150.5 | 6.4 |
| ss_hot | after | 0.761 | 72.3 | 49.5 | 249.8 | 72.4 | 150.1 | 49.5 |
| ff_cold | before | 0.746 | 96.8 | 139.0 | 319.8 | 62.2 | 149.9 | 96.8 |
| ff_cold | after | 0.695 | 94.8 | 169.9 | 320.9 | 62.0 | 148.8 | 94.8 |
| ff_hot | before | 0.704 | 74.6 | 94.7 | 185.1 | 71.4 | 155.1 | 74.6 |
| ff_hot | after | 0.644 | 75.1 | 124.9 | 182.9 | 71.8 | 157.6 | 75.1 |

| Corner | Design | Stage 1 tail | Stage 1 pair | Stage 2 tail | Stage 2 pair | Replica tail | Replica cascode | Mirror | PMOS vcas | PMOS vbuf | Supply (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 267.7 | 318.5 | 176.4 | 402.5 | 97.9 | -19.9 | 99.2 | 206.6 | 577.5 | 2.275 |
| tt | after | 271.3 | 321.7 | 183.3 | 401.8 | 93.3 | -34.2 | 71.4 | 267.0 | 580.7 | 2.248 |
| ss_cold | before | 217.1 | 432.6 | 142.7 | 498.6 | 125.5 | 84.4 | 114.3 | 159.2 | 540.4 | 2.141 |
| ss_cold | after | 222.0 | 435.7 | 150.8 | 498.0 | 118.1 | 80.2 | 83.7 | 219.7 | 543.9 | 2.102 |
| ss_hot | before | 199.3 | 294.4 | 105.2 | 381.5 | 88.4 | -70.7 | 93.1 | 118.8 | 517.9 | 2.258 |
| ss_hot | after | 202.3 | 297.7 | 111.7 | 380.8 | 77.8 | -88.0 | 60.2 | 192.6 | 521.2 | 2.239 |
| ff_cold | before | 326.9 | 316.5 | 233.8 | 401.6 | 103.6 | -3.0 | 106.0 | 279.9 | 632.0 | 2.319 |
| ff_cold | after | 330.4 | 319.6 | 240.5 | 401.1 | 102.7 | -14.7 | 82.2 | 331.6 | 634.9 | 2.289 |
| ff_hot | before | 310.8 | 180.2 | 204.2 | 278.4 | 43.3 | -145.3 | 87.8 | 250.6 | 611.4 | 2.444 |
| ff_hot | after | 308.4 | 182.9 | 204.4 | 278.1 | 28.1 | -162.0 | 62.0 | 311.3 | 611.4 | 2.462 |

#### Choosing the sizes

Run V held vcas at fixed levels from 0.58 to 0.92 V in 5 mV steps and took, at ss_hot, the lowest vcas at which the tail keeps 60 mV and the highest at which the cascode does. The window between them is negative when no vcas gives both. The replica and mirror fingers were scaled with the tail, so that the slice tails kept their current. Only the row marked committed is in the design.

| Variant | vcas window at ss_hot (mV) | adder_settle at ss_cold, extracted (LSB) |
|---|---|---|
| before: tail 30 um in 6 fingers, cascode 24 um, switch 8 um, 140 uA | -19 | 0.0094 |
| switch 12 um | +6 | |
| switch 16 um | +20 | |
| tail 45 um in 9, cascode 36 um | +11 | |
| tail 45 um in 9, cascode 36 um in 9, switch 10 um | +28 | 0.0083 |
| tail 60 um in 12, cascode 24 um | +11 | 0.0099 |
| tail 60 um in 12, cascode 36 um in 9 | +21 | 0.0100 |
| unit current 125 uA, tail 30 um in 5 | +2 | 0.0275 |
| unit current 100 uA, tail 30 um in 4 | +46 | 0.0601 |
| tail 60 um in 12, cascode 36 um in 8 (committed) | +21 | 0.0114 |

A lower unit current gives the most window, because every overdrive and the switch drop fall with it, but the adder then settles a code step too slowly. With the geometry unchanged, 125 uA read 0.0251 LSB and 100 uA 0.0602 LSB at ss_cold, against the 0.02 LSB of the row adder_settle. The cascode's vdss at ss_hot stays near 170 mV whatever its width, so a wider cascode gains little, and a wider switch adds capacitance to the pair sources, which runs/adder-steering.md keeps small for settling. The committed variant doubles the tail, which opens the most window below the switch, and widens the cascode by half. It keeps the switch at 8 um.

The window at ss_hot is 0.736 to 0.757 V, and the 0.5 um diode puts vcas at 0.747 V there, 11 mV above its lower and 10 mV below its upper bound. At the other corners the windows are wide (89 mV at ss_cold, 108 mV at tt, 112 mV at ff_hot and 179 mV at ff_cold), and vcas lies at least 16 mV inside each. The mirror cascode keeps 4.286 um. Scaled with the 36 um cascode it raised the mirror's V_DS and with it the mirror and buffer currents by 2.6 % at ff_hot, and the supply with iref at 55 uA read 2.511 mA in the phase bench at ff_hot (run V).

#### Supply with iref 10 % high

Run S reads phase.supply_ma, the largest mean supply current of a code, at ff_hot with iref at 55 uA. The operating point of run P and Q holds one code and reads less.

| Design | phase.supply_ma (mA) | interpolator_op.supply_ma (mA) |
|---|---|---|
| before | 2.463 | 2.444 |
| after | 2.481 | 2.462 |

The row supply_current_iref_high therefore judges phase.supply_ma. The after design meets 2.5 mA by 19 uA, against 37 uA before, because the wider tail sits at a higher V_DS than its replica at ff_hot and carries 1.6 % more current there.

#### Phase figures and the adder

Run R gives the CI form of the phase bench.

| Corner | DNL before (LSB) | DNL after (LSB) | INL before (LSB) | INL after (LSB) | Corner pair before (LSB) | Corner pair after (LSB) | Swing before (mVpp) | Swing after (mVpp) | Supply before (mA) | Supply after (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.338 | 0.334 | 0.391 | 0.385 | 0.015 | 0.016 | 538.4 | 528.9 | 2.119 | 2.093 |
| ss_cold | 0.348 | 0.340 | 0.410 | 0.404 | 0.010 | 0.011 | 559.2 | 547.1 | 2.014 | 1.980 |
| ss_hot | 0.269 | 0.268 | 0.266 | 0.262 | 0.040 | 0.040 | 547.4 | 539.3 | 2.096 | 2.077 |
| ff_cold | 0.422 | 0.417 | 0.492 | 0.481 | 0.003 | 0.003 | 518.4 | 509.2 | 2.164 | 2.136 |
| ff_hot | 0.323 | 0.320 | 0.348 | 0.344 | 0.020 | 0.021 | 487.9 | 490.5 | 2.264 | 2.281 |

Runs T and U give the adder figures. On the extracted cell (run U) adder_settle reads 0.0085, 0.0114, 0.0074, 0.0128 and 0.0126 LSB at tt, ss_cold, ss_hot, ff_cold and ff_hot, against 0.0092, 0.0095, 0.0078, 0.0127 and 0.0123 LSB in runs/adder-steering.md, and DRC, LVS and pex of cml_adder pass. The cell measures 141.62 by 65.61 um. The adder DNL, INL and swing on the schematic (run T) move by less than 0.013 LSB and 1.3 mVpp at every corner.

In run U the operating point of the phase bench failed in two of its runs, mismatch sample 7 at tt and the history run at ss_hot ("Transient op failed, timestep too small", trouble with node iref), so the mismatch rows and the row history gave no value. Copies of both decks with `.options rshunt=1e9 reltol=1e-4` in place of `.options rshunt=1e12` found their operating point. The operating-point bench takes those options, which made it find every one of 195 points of supply, reference and corner, where 1 Tohm and the default reltol missed 1 to 3. The phase and select-step benches now shunt every node with 1 Gohm at the default reltol. On the operating points of nine phase runs (the five corners, mismatch samples 7 and 22 at tt, and the history runs at ss_cold and ss_hot), Newton then converged from the nodesets at once in all nine, where 1 Tohm needed gmin or source stepping or the transient operating point in three to four of them, depending on the nodesets tried.

## Bias nets through the code steps

Run E averages each bias net over the measured period of every code of the CI form, whose steps include the 4 to 3 and 7 to 0 steps and every quadrant change.

| Corner | vcas window means, spread (mV) | vcas below its mean, largest (mV) | vcas above its mean, largest (mV) | vtail window means, spread (mV) | vbuf window means, spread (mV) |
|---|---|---|---|---|---|
| tt | 0.38 | 6.5 | 2.0 | 0.12 | 1.66 |
| ss_cold | 0.39 | 6.7 | 1.9 | 0.15 | 1.82 |
| ss_hot | 0.32 | 6.6 | 1.8 | 0.18 | 1.63 |
| ff_cold | 0.43 | 6.6 | 2.5 | 0.08 | 1.53 |
| ff_hot | 0.36 | 6.5 | 2.4 | 0.11 | 0.97 |

vcas stays within 6.7 mV of its mean at every instant and its window means within 0.43 mV, inside the 8 mV that the fujphasesizer architecture, section Bias nets, allows.

## Choosing the selector and the neutraliser

The first whole-block runs at tt, on copies of the deck with the netlist edited, compared the CI form with 8-period windows (window=4n). The first selector had 6/0.13 um PMOS and no neutraliser. Only the row marked committed is in the design.

| Variant | CI DNL | CI INL | CI corner pair | 8-period DNL | 8-period INL | 8-period corner pair | Largest CI against 8-period (LSB, code) |
|---|---|---|---|---|---|---|---|
| PMOS 6 um, rppd 200 ohm | 0.442 | 0.333 | 0.326 | 0.280 | 0.310 | 0.246 | 0.373, 16 |
| PMOS 6 um, rppd 100 ohm | 0.375 | 0.409 | 0.199 | 0.372 | 0.399 | 0.165 | 0.229, 16 |
| PMOS 12 um | 0.484 | 0.532 | 0.147 | 0.476 | 0.528 | 0.074 | 0.132, 16 |
| PMOS 6 um, neutraliser | 0.674 | 0.444 | 0.257 | 0.219 | 0.234 | 0.041 | 0.590, 16 |
| PMOS 6 um, neutraliser, drivers 4/2 um | 0.644 | 0.415 | 0.169 | 0.219 | 0.233 | 0.042 | 0.516, 16 |
| PMOS 9 um, neutraliser | 0.488 | 0.299 | 0.076 | 0.268 | 0.294 | 0.031 | 0.286, 16 |
| PMOS 12 um, neutraliser | 0.404 | 0.353 | 0.025 | 0.307 | 0.347 | 0.023 | 0.173, 24 |
| PMOS 16 um, neutraliser (committed) | 0.350 | 0.390 | 0.100 | 0.342 | 0.387 | 0.017 | 0.126, 24 |
| PMOS 12 um, rppd 100 ohm, neutraliser | 0.378 | 0.431 | 0.012 | 0.371 | 0.426 | 0.008 | 0.111, 24 |

Without the neutraliser the off clock pairs couple the unused clock into the outputs, and even settled the two codes of a corner pair differ by 0.25 LSB (finding R34). Faster selectors settle sooner after a step but make the law step-like, so the settled DNL and INL rise. The committed size is the fastest selector that keeps the CI DNL near its settled value at tt. At ss_hot the same design still leaves code 16 unsettled (finding R33).

## Quadrant select drivers

Each select driver now breaks before it makes. It turns the select bit into two enables with a cross-coupled pair of NOR gates, one enable per path of the selector, and each enable drives that path's PMOS-gate net through an inverter and its NMOS-gate net through a second inverter after it. The NMOS-gate net is the last of a path to turn off, so each NOR takes the other path's NMOS-gate net as its second input, and a path turns on only once the other is fully off. The driver before this change (commit a1cdb6e) drove both paths from one inverter pair, which shared each net between the PMOS of one path and the NMOS of the other and shorted I to Ibar through two 16 um PMOS at every rising select edge (finding R39 of the design review).

The four gate nets of each selector are nets of cml_interpolator, so that the layout can label them.

| Net | Drives | On level |
|---|---|---|
| straight3_pgate, straight4_pgate | PMOS of the straight path, in_p to out_p and in_n to out_n | VSS |
| straight3_ngate, straight4_ngate | NMOS of the straight path | VDD |
| cross3_pgate, cross4_pgate | PMOS of the cross path, in_n to out_p and in_p to out_n | VSS |
| cross3_ngate, cross4_ngate | NMOS of the cross path | VDD |

| Device, all at L = 0.13 um | PMOS (um) | NMOS (um) |
|---|---|---|
| Select inverter | 1 | 0.5 |
| NOR of the interlock, two per driver | 1.5, two in series | 0.75, two in parallel |
| PMOS-gate driver, one per path | 3 | 1.5 |
| NMOS-gate driver, one per path | 2 | 1 |

### Runs

| Run | Tree | Command |
|---|---|---|
| I | a1cdb6e, with a copy of benches/select_step.sp whose gate waveforms name the two select nets of that commit (the straight path's PMOS gate is cross3, its NMOS gate straight3, and the reverse for the cross path) | `signoff sim signoff/cml_interpolator.toml select_step --schematic --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at rsource=0,750 -j 2` |
| J | 1a4c873 | the command of run I |
| K | a1cdb6e | `signoff sim signoff/cml_interpolator.toml phase --schematic --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at rsource=750 -j 2` |
| L | 1a4c873 | `signoff sim signoff/cml_interpolator.toml phase --schematic --samples 0 --corner tt,ss_cold --at rsource=750 -j 2`, then the same at ss_hot, ff_cold and ff_hot |
| M | a1cdb6e and 1a4c873 | `signoff sim signoff/cml_interpolator.toml phase --schematic --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` |
| N | a1cdb6e and 1a4c873 | `signoff sim signoff/cml_interpolator.toml phase --schematic --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at nominal=1 --at rsource=750 -j 2` |

The history variants that the phase runs start were stopped, because no history figure was wanted.

### Select-step bench

The bench benches/select_step.sp holds every input static, with i_p and q_p at vdd and i_n and q_n at vdd - 0.3 V, and holds code 4 on sel0 to sel2, which puts four slices on clk1 and three on clk2. Both selectors then carry weight, so each input pair drives the on-pair gate load that a quadrant change meets in use. The bench steps sel3 up and down and then sel4 up and down, each edge with a 2 ns window. The parameter rsource puts each input behind a resistor, a stand-in for the divider's output.

benches/select_step_post.py reads these figures for each edge:

| Figure | Meaning |
|---|---|
| gap_EDGE_ps | time at which the first gate of the new path leaves its off rail by 10 % of vdd, less the time from which every gate of the old path stays within 10 % of vdd of its off rail; negative is an overlap |
| peak_EDGE_ma | largest current of either source of the switching pair within the window |
| charge_EDGE_fc | trapezoidal integral of the current that the pair's source at vdd delivers, from the select edge to the end of the window, less the mean current of the quarter window before the edge |
| pins_min_EDGE_mv | least differential voltage at the switching pair's pins within the window |
| gap_ps | least gap of the four edges, which the row select_gap holds at 0 ps or more at every corner |

The row select_gap is a stretch row until the interpolator is laid out, because a row on the interpolator fails on its extracted item before then and the pending list takes no new row. `signoff run` prints its figure at every corner and names the corner of an overlap, but the row gates nothing yet.

In run J one corner cost 8.0 to 8.4 s of CPU for 5033 time points, on a machine shared with other runs, so the row adds about 41 s of CPU to a sign-off run.

### Gap between the select gate edges

Run J gives these gaps in ps with ideal sources. Behind 750 ohm every gap is within 2 ps of its ideal-source value.

| Corner | sel3 up | sel3 down | sel4 up | sel4 down | Least, 750 ohm | Least before, run I |
|---|---|---|---|---|---|---|
| tt | 78.6 | 78.5 | 78.6 | 78.5 | 76.6 | -278.7 |
| ss_cold | 98.5 | 98.3 | 98.5 | 98.3 | 96.6 | -310.3 |
| ss_hot | 96.2 | 96.1 | 96.2 | 96.1 | 94.2 | -349.1 |
| ff_cold | 61.0 | 61.0 | 61.0 | 61.0 | 59.1 | -229.2 |
| ff_hot | 57.1 | 57.1 | 57.1 | 57.1 | 55.2 | -259.2 |

With ideal sources the old path is off 166 to 292 ps after the select edge, the new path leaves its off rail 227 to 388 ps after it, and its PMOS gates are within 10 % of VSS after 331 to 543 ps, the falling select edges taking the longer times. Before the change the rising edge overlapped the PMOS of both paths. The falling edge turned the old PMOS off first, but by the bench's measure it still overlapped, because each net was the PMOS gate of one path and the NMOS gate of the other.

### Input current and charge

The table gives the largest peak current and the largest charge over the four edges. Before the change the rising edges set both, and the falling edges drew 0.45 to 0.68 mA and 48 to 53 fC with ideal sources.

| Corner | Before, ideal (mA, fC) | After, ideal (mA, fC) | Before, 750 ohm (mA, fC) | After, 750 ohm (mA, fC) |
|---|---|---|---|---|
| tt | 1.345, 160.6 | 0.612, 51.0 | 0.216, 53.9 | 0.223, 54.4 |
| ss_cold | 1.176, 138.5 | 0.565, 50.1 | 0.209, 53.0 | 0.214, 53.3 |
| ss_hot | 1.049, 157.4 | 0.492, 50.7 | 0.195, 54.0 | 0.203, 53.3 |
| ff_cold | 1.749, 173.8 | 0.746, 51.9 | 0.234, 55.5 | 0.241, 56.0 |
| ff_hot | 1.566, 195.6 | 0.658, 52.7 | 0.217, 55.4 | 0.228, 55.9 |

After the change the charge is what the clock lines of the selector and the adder's gates need to swap their levels, 47 to 53 fC at every edge. Behind 750 ohm the resistor limits the current either way. The least differential at the switching pins behind 750 ohm is below.

| Corner | Before (mV) | After (mV) |
|---|---|---|
| tt | 9 | -8 |
| ss_cold | 17 | 2 |
| ss_hot | 37 | 18 |
| ff_cold | -16 | -31 |
| ff_hot | 4 | -17 |

The pins reverse briefly after the change, because the clock lines, still at the levels of the old path, share their charge with the pins when the new path closes.

### Phase bench behind 750 ohm

Runs K and L give the CI form behind 750 ohm.

| Corner | Tree | DNL (LSB) | INL (LSB) | Corner pair (LSB) | Swing (mVpp) | Supply (mA) | Settle (LSB, code) |
|---|---|---|---|---|---|---|---|
| tt | a1cdb6e | 0.2118 | 0.1683 | 0.1092 | 452.3 | 2.1005 | 0.665, 16 |
| tt | 1a4c873 | 0.2096 | 0.1683 | 0.1036 | 452.3 | 2.1013 | 0.591, 16 |
| ss_cold | a1cdb6e | 0.1841 | 0.1635 | 0.0515 | 515.2 | 1.9947 | 0.420, 24 |
| ss_cold | 1a4c873 | 0.2415 | 0.1614 | 0.1641 | 515.2 | 1.9962 | 0.759, 16 |
| ss_hot | a1cdb6e | 0.1446 | 0.1755 | 0.1786 | 397.0 | 2.0816 | 0.642, 16 |
| ss_hot | 1a4c873 | 0.3076 | 0.2454 | 0.2615 | 396.9 | 2.0831 | 0.802, 16 |
| ff_cold | a1cdb6e | 0.2320 | 0.1581 | 0.1999 | 466.8 | 2.1447 | 1.100, 16 |
| ff_cold | 1a4c873 | 0.2686 | 0.1788 | 0.2733 | 466.8 | 2.1450 | 1.383, 16 |
| ff_hot | a1cdb6e | 0.2034 | 0.1521 | 0.1238 | 336.1 | 2.2528 | 0.722, 16 |
| ff_hot | 1a4c873 | 0.2731 | 0.2199 | 0.2643 | 336.1 | 2.2530 | 1.333, 16 |

Every code but index 16 lies within 0.001 LSB of its phase before the change. Index 16 is the one step of the CI order where both selectors switch and all seven slices move onto the clock whose selector switches (index 15 to 16). The clk2 pairs that turn on pull the clock lines' common mode down by up to 140 mV, as they did before the change. Before it, the overlapping paths tied the lines to the inputs at once. After it, the lines float until the make and recover behind 750 ohm from there, so at ss_hot and ff_hot their common mode is still 30 to 75 mV low one period after the edge, against 7 to 9 mV before. Index 16 then moves in its measured period by up to 0.44 LSB against the phase before the change (0.005 LSB at tt), by an amount that depends on where in the input cycle the new path closes, and the corner pair misses 0.25 LSB by up to 0.023 LSB at ss_hot, ff_cold and ff_hot. Gate drivers from 2/1 to 6/3 um were tried, and each size moved the miss between corners without removing it. In the nominal order, where a selector switches only on the clock that carries no weight, run N reads the same figures before and after the change at every corner, within 0.0007 LSB of DNL, INL and corner pair.

| Corner | DNL, nominal, 750 ohm (LSB) | INL (LSB) | Corner pair (LSB) |
|---|---|---|---|
| tt | 0.1421 | 0.1777 | 0.0409 |
| ss_cold | 0.1418 | 0.1738 | 0.0420 |
| ss_hot | 0.1512 | 0.1836 | 0.0431 |
| ff_cold | 0.1368 | 0.1675 | 0.0381 |
| ff_hot | 0.1397 | 0.1591 | 0.0403 |

### Phase bench with ideal sources

Run M gives the CI form of the binding rows after the change. Every figure lies within 0.0062 LSB, 0.02 mV and 0.0002 mA of a1cdb6e, and every row is met.

| Corner | DNL (LSB) | INL (LSB) | Corner pair (LSB) | Swing (mVpp) | Supply (mA) |
|---|---|---|---|---|---|
| tt | 0.340 | 0.391 | 0.016 | 538.4 | 2.119 |
| ss_cold | 0.348 | 0.410 | 0.010 | 559.2 | 2.015 |
| ss_hot | 0.267 | 0.266 | 0.046 | 547.4 | 2.096 |
| ff_cold | 0.423 | 0.492 | 0.004 | 518.4 | 2.164 |
| ff_hot | 0.323 | 0.348 | 0.020 | 487.9 | 2.264 |

The settle figure of index 16 between its second and third period rose at ss_cold from 0.120 to 0.868 LSB, so that code now settles within its window with less to spare.

## Bench cost

Run F gives the cost of one run at ss_cold, each alone on the machine.

| Run | CPU (s) | Time points | Iterations |
|---|---|---|---|
| adder bench, schematic | 2.97 | 1286 | 4269 |
| adder bench, extracted | 16.55 | 1278 | 4040 |
| phase bench CI form, schematic | 12.60 | 3978 | 12896 |
| phase bench history form, schematic | 32.59 | 9976 | 33789 |

The extracted adder costs 5.57 times its schematic in CPU at the same time points, and 5.9 times per iteration. Applied to the CI form of the whole block, that projects 70 s of CPU for the extracted phase run at ss_cold by CPU and 74 s by iterations, against the 70 s budget of the fujphasesizer architecture, section Budgets. Two changes to the bench, each measured at ss_cold on the same netlist before this commit, made it cheaper. Starting two periods after the operating point instead of six cut the time points from 4202 to 3978 and moved no code by more than 0.0031 LSB. The 1 Tohm shunts on every node, added so that every mismatch sample finds its operating point, cut the iterations from 16803 to 12896 and the CPU time on the idle machine from 15.9 to 12.6 s, and moved no code at tt. The projection has no margin, so the layout must add no more parasitics per device than the adder's do (finding R35).

In run A the 30 mismatch samples and the seven corner and history runs took 19 min 49 s of CPU and 2 min 59 s on 8 cores, the whole sign-off run included.
