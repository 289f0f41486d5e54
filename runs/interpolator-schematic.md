# Interpolator at schematic level

These runs judge the whole interpolator `cml_interpolator` on its schematic netlist, before it is laid out. Every run was made on 2026-12-22 on an 8-core machine at commit 3717587, with the KLU solver and a 15 ps cap on the internal step.

## The circuit

The block follows the adder with the parts that the fujphasesizer architecture, section Interpolator, names. Sizes come from designs/cml_interpolator.toml, which `fujphasesizer size` writes from the design equations.

| Part | Devices |
|---|---|
| Quadrant selector, one for I and one for Q | four transmission gates, PMOS 16/0.13 um in 8 fingers and NMOS 1/0.13 um, and one rppd of 200 ohm (1 by 0.5 um) in each output line |
| Select driver, one for sel3 and one for sel4 | two inverters, PMOS 2/0.13 um and NMOS 1/0.13 um |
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
