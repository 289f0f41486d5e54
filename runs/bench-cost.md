# Bench cost

The CI budget leaves 57 s of ngspice CPU for a settled phase run at ss_cold on the fully extracted interpolator, and the fujphasesizer architecture, section Budgets, gives 33 s for the same run on the mixed view. This record measures the phase bench on the schematic and on the mixed view, where the sign-off extraction of the adder replaces its schematic, and projects the cost of the fully extracted block. It also records the shorter long window of the adder settling bench.

CPU times on this machine vary between identical runs. The same mixed-view deck took 76.0 s, 61.2 s and 59.9 s in three runs on idle cores, so compare time points and iterations first. They do not vary.

## Phase bench at ss_cold

Every run below is one ngspice process on a core of its own, with a copy of a `signoff sim` run folder (the deck as signoff writes it and its cells.spice), run with the kit's .spiceinit and one thread. `fujphasesizer rusage` read each log.

| Run | View | Form | CPU (s) | Time points | Iterations | Operating point | Equations | Non-zeros | Load (s) | Factor (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| sch_before | schematic | 2 periods, 15 ps cap | 8.99 | 3978 | 12896 | Newton, 29 | 602 | 3432 | 7.41 | 0.32 |
| sch_p15 | schematic | 3 periods, 15 ps cap | 14.73 | 5770 | 18615 | Newton, 29 | 602 | 3432 | 12.59 | 0.54 |
| sch_p25 | schematic | 3 periods, 25 ps cap | 10.69 | 4717 | 15606 | Newton, 29 | 602 | 3432 | 8.93 | 0.38 |
| sch_b12 | schematic | 3 periods, inputs without breakpoints, 12 ps cap | 12.20 | 4248 | 14057 | Newton, 29 | 602 | 3432 | 10.16 | 0.41 |
| mixed_before | mixed | 2 periods, 15 ps cap | 77.45 | 3934 | 16547 | transient operating point, 3869 | 2075 | 56045 | 39.63 | 31.91 |
| mixed_p15 | mixed | 3 periods, 15 ps cap | 76.03 | 5726 | 18495 | Newton, 29 | 2075 | 56045 | 37.15 | 32.24 |
| mixed_p25 | mixed | 3 periods, 25 ps cap | 50.55 | 4584 | 15271 | Newton, 29 | 2075 | 55331 | 24.59 | 21.15 |
| mixed_b12 | mixed | 3 periods, inputs without breakpoints, 12 ps cap | 56.98 | 4248 | 13853 | Newton, 29 | 2075 | 56045 | 28.59 | 23.27 |

The committed form is the 25 ps cap with PULSE inputs (sch_p25 and mixed_p25). The runs were made in two batches on idle cores, and repeats show how far the seconds move. mixed_p15 took 76.03 s in the first batch, 61.17 s beside mixed_b12 at 46.65 s, and 59.85 s beside mixed_p25 at 50.90 s. The mixed-view run of the committed form therefore meets the 60 s target of its work item in both measurements, 50.55 s and 50.90 s, and misses the 33 s budget.

The before runs use the bench of commit e815d52, with one settling period and without the slice nodesets. The others use the bench of this change, with the cap or the inputs changed where the form says so. The source folders are the ss_cold runs of these commands:

| Run | Command |
|---|---|
| sch_before | `signoff sim signoff/cml_interpolator.toml phase --samples 0 --corner ss_cold`, in a worktree of e815d52 |
| mixed_before | the same, with the mixed view as that worktree's interpolator netlist |
| sch_p15, sch_p25, sch_b12 | `signoff sim signoff/cml_interpolator.toml phase --schematic --samples 0 --corner ss_cold` |
| mixed_p15, mixed_p25, mixed_b12 | `signoff sim signoff/cml_interpolator.toml phase --samples 0 --corner ss_cold -D interpolator_netlist=build/netlist/cml_interpolator_mixed.spice` |

## What each change bought

| Change | Effect at ss_cold on the mixed view |
|---|---|
| Labels on the 28 slice nets and nodesets on them | operating point by Newton in 29 iterations instead of 3869 through gmin stepping, source stepping and the transient operating point, about 18 s at this run's 4.7 ms an iteration |
| Three periods a code instead of two | settled phase, for 46 % more time points (3934 to 5726) |
| A 25 ps cap instead of 15 ps | 20 % fewer time points and 17 % fewer iterations |

Together the committed form measures settled phase with 8 % fewer iterations than the unsettled two-period form of commit e815d52. The transient operating point of the old form also stopped short of the operating point. At ss_cold it gave 2.024 mA of supply current, where Newton gives 2.039 mA.

## Operating point

These runs replace the transient of a phase run by `op` alone, on the mixed view, for the first window of each form. The CI form starts at index 0 and the history form at index 7, so every slice is steered the other way. Before means without the slice nodesets, after means with the committed ones.

| Corner | CI form before | CI form after | History form before | History form after |
|---|---|---|---|---|
| tt | 469, gmin stepping | 34, Newton | 479, gmin stepping | 25, Newton |
| ss_cold | 4181, transient operating point | 29, Newton | 4160, transient operating point | 18, Newton |
| ss_hot | 2347, true gmin stepping | 19, Newton | 4139, transient operating point | 24, Newton |
| ff_cold | 4278, transient operating point | 31, Newton | 4341, transient operating point | 29, Newton |
| ff_hot | 769, gmin stepping | 15, Newton | 571, gmin stepping | 17, Newton |

The nodesets start the tail at 0.24 V, the cascode at 0.52 V and both pair sources at 0.6 V. With the held source at 1.2 V, Newton failed at ss_cold and ff_cold in the CI form and at four corners in the history form. With the pair sources left out, it failed in the history form at ff_cold. The schematic converges by Newton without these nodesets, and ngspice ignores them there with a warning for each.

## Transient settings

The settings were compared on the mixed view against a reference with a 2 ps cap and reltol 1e-4. A tighter reference with a 1 ps cap and reltol 1e-5 differed from it by at most 0.0005 LSB after the common offset. A setting passes when every code lies within 0.02 LSB of the reference once the common offset is removed, at ss_cold and at ss_hot. Each run is a copy of the three-period mixed-view runs with one change, and `phase_post.py --compare` gave the differences.

| Setting | Corner | CPU (s) | Time points | Iterations | Raw largest (LSB) | Common offset (LSB) | After the offset (LSB) | Result |
|---|---|---|---|---|---|---|---|---|
| 2 ps cap, reltol 1e-4, PULSE | ss_cold | 244.4 | 26830 | 80355 | | | | reference |
| 2 ps cap, reltol 1e-4, PULSE | ss_hot | 244.3 | 26830 | 80283 | | | | reference |
| 15 ps cap, PULSE | ss_cold | 55.6 | 5726 | 18490 | 0.0291 | -0.0255 | 0.0053 | pass |
| 15 ps cap, PULSE | ss_hot | 52.3 | 5726 | 17825 | 0.0269 | -0.0206 | 0.0063 | pass |
| 20 ps cap, PULSE | ss_cold | 52.6 | 5004 | 16384 | 0.0482 | -0.0414 | 0.0145 | pass |
| 20 ps cap, PULSE | ss_hot | 51.0 | 5004 | 15800 | 0.0330 | -0.0294 | 0.0059 | pass |
| 25 ps cap, PULSE | ss_cold | 49.1 | 4584 | 15270 | 0.0605 | -0.0520 | 0.0145 | pass |
| 25 ps cap, PULSE | ss_hot | 43.5 | 4580 | 14707 | 0.0493 | -0.0392 | 0.0101 | pass |
| 30 ps cap, PULSE | ss_cold | 43.8 | 4203 | 14046 | 0.0861 | -0.0730 | 0.0260 | miss |
| 30 ps cap, PULSE | ss_hot | 43.6 | 4203 | 13560 | 0.0750 | -0.0571 | 0.0179 | pass |
| 10 ps cap, without breakpoints | ss_cold | 49.3 | 5095 | 16167 | 0.0224 | -0.0189 | 0.0066 | pass |
| 10 ps cap, without breakpoints | ss_hot | 47.0 | 5095 | 15645 | 0.0185 | -0.0145 | 0.0044 | pass |
| 12 ps cap, without breakpoints | ss_cold | 43.2 | 4248 | 13848 | 0.0442 | -0.0291 | 0.0151 | pass |
| 12 ps cap, without breakpoints | ss_hot | 47.8 | 4248 | 13240 | 0.0364 | -0.0221 | 0.0143 | pass |
| 15 ps cap, without breakpoints | ss_cold | 38.0 | 3462 | 11647 | 0.0644 | -0.0479 | 0.0198 | too close to call |
| 15 ps cap, without breakpoints | ss_hot | 37.3 | 3462 | 10946 | 0.0498 | -0.0361 | 0.0159 | pass |

Up to ten ngspice processes shared the eight cores during these runs, so their seconds are not comparable with the table above. The inputs without breakpoints are behavioural sources that draw the same trapezoids as the PULSE sources, within 2e-14 V at 43 times in each of five periods spread over the run.

The 25 ps cap with PULSE inputs is committed. The cheaper settings with inputs without breakpoints pass against the reference, but their time grid falls differently in every window, so the step error of a code changes from window to window instead of repeating. The history run compares two visits of each code and shows it. On the schematic at ss_hot (copies of the sign-off history run with the cap and inputs changed), it gave these figures:

| Setting | phase.history_lsb | Time points | Iterations |
|---|---|---|---|
| 15 ps cap, PULSE | 0.0028 | 13525 | 42477 |
| 20 ps cap, PULSE | 0.0022 | 11746 | 37265 |
| 25 ps cap, PULSE | 0.0028 | 10942 | 35138 |
| 10 ps cap, without breakpoints | 0.0028 | 11987 | 37139 |
| 12 ps cap, without breakpoints | 0.0157 | 9991 | 31476 |

The 12 ps setting leaves the history row 0.0043 LSB of its 0.02 LSB limit, and all of that is step error. It also widened the difference between the three-period form and the dwell to up to 0.024 LSB on the schematic, against 0.0079 LSB with PULSE inputs (runs/settling.md). The 15 ps setting without breakpoints lies 0.00024 LSB inside the limit at ss_cold, less than the 0.0005 LSB between the two references, so its pass is not decided. With PULSE inputs the 25 ps cap is the cheapest that passes, and 30 ps misses. The committed runs of the bench give the phases of the 25 ps study runs, 0.0144 LSB at ss_cold and 0.0101 LSB at ss_hot from the reference after the common offset.

## Adder settling bench

The long form of the adder settling bench only has to stand for settled phase. Four periods give every code within 0.002 LSB of eight at the five corners, on the extracted adder of commit e815d52 (`signoff sim signoff/cml_interpolator.toml adder_settle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at long=2n`, against `--at long=4n`).

| Long window | Largest code difference against 8 periods (LSB) | CPU a corner (s) | Time points | Iterations |
|---|---|---|---|---|
| 8 periods | reference | 39.1 to 44.2 | 4926 | 15069 to 15307 |
| 3 periods | 0.0022 to 0.0146, code 7 | 20.9 to 23.7 | 2686 | 8319 to 8502 |
| 4 periods | 0 to 0.0011, code 7 | 23.3 to 25.6 | 3134 | 9669 to 9863 |
| 5 periods | 0 | 29.0 to 30.3 | 3582 | 11019 to 11224 |

The printed crossings resolve 10 fs, or 0.00056 LSB, and crossings recomputed from the waveforms gave 0.00114 LSB at ss_cold for four periods. settle_lsb is the same for four and eight periods at every corner. The step charges are integrated over the long window, and four periods cut the bit-0 charge at ss_cold by 0.0020 fC, the other two by less than 0.0002 fC. The bench now uses four periods, which cuts its time points by 36 %.

## Projection for the fully extracted block

The projection starts from run mixed_p25, 3.31 ms an iteration, of which matrix load took 24.6 s and factoring 21.2 s.

- Devices: the adder's 206 schematic fingers came out as 254 extracted MOS, dummies included. The rest of the block has 192 fingers, mostly in the neutraliser (56) and the selectors (36 each), so the whole block comes to about 490 MOS against 298 in the mixed view. Load time grows with the devices, to about 40 s.
- Matrix: the adder's extraction added about 52,000 non-zeros, about 255 a finger. The rest of the block at the same density adds about 49,000, which gives about 105,000. Factoring grew as the 1.44th power of the non-zeros from the schematic to the mixed view (0.41 s to 23.3 s for 3432 to 56,045 in the 12 ps runs), so it grows to about 53 s.
- Iterations: the schematic and the mixed view take the same iterations within 2 %, so the count stays at about 15,300.

With the other 5 s of the run grown by half, that gives about 100 s a run in the committed form, against 57 s. The levers that are left:

| Lever | Owner | Expected effect |
|---|---|---|
| A one-position step that settles within one period, which allows two-period windows | the design | about 30 % fewer time points, to about 70 s |
| Supply meshes with fewer pieces, which held 54 % of the non-zeros of the mixed view in the cost study of the design review (finding R46) | the layout | a quarter fewer non-zeros, factoring down by about 35 %, to about 82 s alone or 57 s with two-period windows |
| Signal tracks shielded by a rail, so that coupling goes to a supply | the layout | part of the third of the non-zeros that coupling capacitors add |
| No more fingers than matching needs | the layout | fewer devices to load |

Both the design lever and the supply meshes are needed to reach 57 s, and the projection is to be measured again on the first extraction of the whole block.

## After the select drivers and the headroom change

The sign-off run at commit 4efa22d (`signoff run signoff/cml_interpolator.toml`) gives these costs on the schematic, read with `fujphasesizer rusage` from its logs.

| Bench | Runs a sign-off | CPU (s) | Time points | Equations | Non-zeros | Operating point |
|---|---|---|---|---|---|---|
| phase, ss_cold | 1 of 38 | 11.29 | 4717 | 708 | 4000 | Newton, 26 iterations |
| select_step, ss_cold | 1 of 5 | 8.80 | 5033 | 708 | 4000 | Newton, 26 iterations |

Each select driver grows from 4 to 18 devices, so the matrix grows from 602 to 708 equations, and the phase bench keeps its 4717 time points. The new rows add five select_step runs (47.0 s together), one phase run at ff_hot with iref at 55 uA (11.1 s) and 20 operating points of interpolator_op. The design lever of the table above is not reached yet (finding R47), so the phase bench keeps three periods a code, and the projection stands.

## Divider and integration benches

The sign-off runs at commit 87683cb (`signoff run signoff/cml_divider.toml` and `signoff run signoff/cml_interpolator.toml`, each with eight runs sharing the machine) give these costs on the schematic, and `signoff sim signoff/cml_divider.toml divider --corner ss_cold --samples 0`, alone on the machine, gives the divider's cost against its budget of 10 s.

| Bench | Runs a sign-off | CPU (s) | Time points | Equations | Non-zeros | Operating point |
|---|---|---|---|---|---|---|
| divider, ss_cold, alone | 1 of 35 | 8.21 | 3204 | 868 | 5036 | Newton, 79 iterations |
| divider, ss_cold, in the sign-off run | 1 of 35 | 7.83 | 3204 | 868 | 5036 | Newton, 79 iterations |
| integration, ss_cold | 1 of 5 | 15.91 | 5240 | 872 | 5080 | gmin stepping, 734 iterations |
| phase, ss_cold, same run | 1 of 38 | 11.62 | 4717 | 708 | 4000 | Newton, 26 iterations |

The divider bench carries the whole interpolator as its load, so its matrix holds the interpolator's 708 equations beside about 160 of the divider. The integration bench costs the phase bench's windows, 2 ns of divider start before them and the divider's equations. At 9392eef, where the divider's clock pairs were 20 um and its latching pairs 8 um, the integration run at ss_cold took 17.41 s with 5585 time points and found its operating point by Newton in 93 iterations. On the 2-core CI run of that commit the divider's sign-off took 164 s and the interpolator's 492 s. The integration deck now starts the divider and the interpolator's clock lines in the state that init sets. With that change `signoff sim signoff/cml_interpolator.toml integration --schematic --corner ss_cold,tt,ff_hot --samples 0 -j 3` found each operating point by Newton in 61 to 74 iterations and printed the same DNL and INL as run O of runs/divider-schematic.md.
