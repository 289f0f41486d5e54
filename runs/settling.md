# Settling of the phase bench against a 20 ns dwell

The phase bench gives each code a window of three periods and measures the last one. This record compares that form with a bench that dwells 20 ns on every code and measures its last period. The fujphasesizer architecture, section Phase measurement, asks every code to lie within 0.05 LSB of the dwell at every corner, on the schematic and on the extracted block. The comparison pairs the codes of the two runs by index.

## Three-period windows

Both forms take the codes in index order, with the committed bench and its 25 ps cap on the internal step. The table gives the largest difference of a code between the two forms, raw and after their common offset, and the one-period error phase.settle_lsb that the three-period run prints, which is the error a bench with one settling period would make. The last column repeats the comparison after the common offset with inputs without breakpoints and a 12 ps cap in both forms, a setting of the cost study in runs/bench-cost.md.

| View | Corner and conditions | Largest difference (LSB) | At code | After the common offset (LSB) | phase.settle_lsb (LSB) | At code | Without breakpoints at 12 ps (LSB) |
|---|---|---|---|---|---|---|---|
| schematic | tt | 0.0049 | 0 | 0.0037 | 0.128 | 24 | 0.0166 |
| schematic | ss_cold | 0.0069 | 0 | 0.0066 | 0.120 | 16 | 0.0216 |
| schematic | ss_hot | 0.0078 | 16 | 0.0079 | 0.806 | 16 | 0.0173 |
| schematic | ff_cold | 0.0045 | 0 | 0.0038 | 0.094 | 24 | 0.0217 |
| schematic | ff_hot | 0.0028 | 20 | 0.0029 | 0.102 | 24 | 0.0160 |
| schematic | ss_cold, VDD 1.14 V | 0.0072 | 0 | 0.0060 | 0.626 | 28 | 0.0191 |
| schematic | ss_cold, iref 45 uA | 0.0076 | 0 | 0.0069 | 0.710 | 28 | 0.0245 |
| schematic | ss_cold, iref 55 uA | 0.0059 | 0 | 0.0055 | 0.154 | 24 | 0.0231 |
| mixed | ss_cold | 0.0325 | 28 | 0.0313 | 3.014 | 28 | 0.0377 |
| mixed | ss_hot | 0.0409 | 28 | 0.0398 | 2.505 | 28 | 0.0478 |

Every code lies within 0.05 LSB of the dwell in every run. On the schematic the largest difference stays under 0.008 LSB, mostly at code 0, which the run measures two periods after the operating point.

The table above is of commit 0995da6. After the break-before-make select drivers and the wider slice tail and cascode (commit 4efa22d), the same commands at ss_hot and ss_cold give these results on the schematic:

| Corner | Largest difference (LSB) | At code | After the common offset (LSB) | phase.settle_lsb (LSB) | At code |
|---|---|---|---|---|---|
| ss_hot | 0.0101 | 16 | 0.0093 | 0.594 | 16 |
| ss_cold | 0.0140 | 16 | 0.0139 | 0.833 | 16 |

Code 16 now sets both figures. Its step, 15 to 16, switches both selectors and moves all seven slices onto the switching clock, and the clock lines float for the 57 to 98 ps between break and make, so that code settles with less to spare than before.

With PULSE inputs both forms place time points at the same input corners in every period, so their step errors cancel and the difference is settling alone. Inputs without breakpoints let the time grid fall differently in the two runs, so each code carries up to about 0.02 LSB of step error on its own, which the last column shows.

On the mixed view, where the sign-off extraction of the adder replaces its schematic, code 28 is the slowest. Its step from code 27 swaps every slice in quadrant (sel4, sel3) = (1, 1). One period after that step the code is still 2.5 to 3.0 LSB away, and two periods after it 0.033 to 0.041 LSB. The error falls by a factor of about 60 to 90 over that period, a time constant of 110 to 125 ps, against about 100 ps on the schematic. The extracted adder therefore leaves little margin, and a design that settles a one-position step within one period is what widens it and allows shorter windows.

The one-period error is taken at the latest crossing up to the end of the second period of the window. Where a code crosses next to that boundary, as code 28 does at VDD 1.14 V and with iref at 45 uA, a small shift moves that crossing a whole period earlier, and the figure then jumps between codes and runs.

### Runs

| Run | Command |
|---|---|
| CI form, five corners | `signoff sim signoff/cml_interpolator.toml phase --schematic --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` |
| Dwell, five corners | the same with `--at window=20n` |
| CI form, VDD 1.14 V | `signoff sim signoff/cml_interpolator.toml phase --schematic --samples 0 --corner ss_cold --at vdd=1.14` |
| Dwell, VDD 1.14 V | the same with `--at window=20n` |
| CI form, iref 45 and 55 uA | `signoff sim signoff/cml_interpolator.toml phase --schematic --samples 0 --corner ss_cold --at iref=45u,55u` |
| Dwell, iref 45 and 55 uA | the same with `--at window=20n` |
| CI form, mixed view | `signoff sim signoff/cml_interpolator.toml phase --samples 0 --corner ss_cold,ss_hot -D interpolator_netlist=build/netlist/cml_interpolator_mixed.spice` |
| Dwell, mixed view | the same with `--at window=20n` |

Every run used the committed bench, and the same commands with a copy of the bench that draws its inputs without breakpoints and caps the step at 12 ps gave the last column. `.venv/bin/python benches/phase_post.py --compare` read each pair of run folders. The history runs that `signoff sim` adds to these commands were stopped, because the rows judge them in `signoff run`. Each dwell run cost 104 to 128 s of ngspice CPU on the schematic and 570 to 604 s on the mixed view.

### Choice of the form

The windows stay in index order. Two-period windows missed the dwell at every corner in index order, as the next section shows at ss_cold, and a one-position step in quadrant (1, 1) still missed by 0.087 LSB there. No order of two-period windows can pass until the design settles a step within one period. Three periods pass in every run above.

## One-position steps in two-period windows

A bench with two periods a code is a third cheaper than the CI form, but it needs a design that settles a step within one period. This section tries it in the order where no step is larger than one position, which is also what a clock-recovery loop does.

### Form

The nominal form (`--at nominal=1`) takes the 32 code indices by position, starting at index 7. At a corner pair it takes the code of the quadrant before first, so that the selector switches alone on the clock that carries no weight (index 0 to 8, 15 to 31, 24 to 16, and 23 back to 7 in a second sweep). The history form sweeps the same order twice. With `--at window=1n` each code gets one settling period and one measured period.

### Runs

| Run | Command |
|---|---|
| Two periods, five corners | `signoff sim signoff/cml_interpolator.toml phase --schematic --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at nominal=1 --at window=1n` |
| Dwell, five corners | the same with `--at window=20n` |
| Four periods, ss_hot | the same at ss_hot with `--at window=2n`, for the screening below |

`.venv/bin/python benches/phase_post.py --compare` read each pair of run folders, and the history runs that `signoff sim` adds were stopped.

### Result before the changes

At commit 6faf7a7, the design as it stood before the select drivers and the headroom were changed:

| Corner | Largest difference (LSB) | At code | Code 20, 3 to 4 (LSB) | Code 27, 4 to 3 (LSB) | Code 28, 5 to 4 (LSB) | Codes over 0.05 LSB |
|---|---|---|---|---|---|---|
| tt | +0.053 | 20 | +0.053 | +0.031 | +0.002 | 1 |
| ss_cold | +0.077 | 20 | +0.077 | -0.040 | +0.002 | 1 |
| ss_hot | +0.106 | 20 | +0.106 | +0.071 | +0.077 | 4 |
| ff_cold | +0.043 | 20 | +0.043 | +0.006 | +0.002 | 0 |
| ff_hot | +0.066 | 27 | +0.040 | +0.066 | -0.001 | 1 |

Positive numbers are crossings later than the dwell's. Two kinds of step miss. The first swaps all seven slices (code 20, and code 27 in the other direction), and misses at four corners. The second swaps a single slice (code 28) and misses only at ss_hot. Both show only where the measured crossing falls in the first 100 to 160 ps of the measured period, that is, about one period after the step, which is the case for positions 17 to 25. The same steps in quadrants (0, 0) and (0, 1) cross later in the period and agree within 0.01 LSB.

Within the dwell the error of code 28 at ss_hot falls from 0.079 LSB at the crossing 510 ps after the step to 0.001 LSB one period later. At the adder output the same crossing is 0.049 LSB off, so the buffer adds the rest. Waveforms of the step show where the error comes from. The swapped slice moves its current within about 200 ps, but its pair sources swing by 0.6 V, and the new pair's source is lifted to 1.44 V by the switch gate before the tail pulls it down. The clock lines take the resulting gate charge through the selector's resistance and recover with its own time constant of about 90 ps. A single slice kicks them by about 12 mV, and a swap of all seven by 45 mV.

### Result after the changes

At commit 4efa22d, with the break-before-make select drivers and the wider slice tail and cascode, the same runs give:

| Corner | Largest difference (LSB) | At code | Code 20, 3 to 4 (LSB) | Code 27, 4 to 3 (LSB) | Code 28, 5 to 4 (LSB) | Codes over 0.05 LSB |
|---|---|---|---|---|---|---|
| tt | +0.054 | 20 | +0.054 | +0.023 | -0.001 | 1 |
| ss_cold | +0.087 | 28 | +0.082 | -0.058 | +0.087 | 3 |
| ss_hot | +0.119 | 20 | +0.119 | +0.047 | +0.078 | 3 |
| ff_cold | +0.040 | 20 | +0.040 | -0.002 | +0.003 | 0 |
| ff_hot | +0.064 | 27 | +0.034 | +0.064 | +0.002 | 1 |

The two kinds of step still miss at four corners, and the single-slice step now misses at ss_cold as well (0.087 LSB, against 0.002 LSB before). These runs do not separate the share of the select drivers from that of the wider stack.

### Screening at ss_hot

Each variant below is a copy of the schematic netlist of commit 6faf7a7 with one change, compared between two and four periods in the nominal form at ss_hot. Four periods agreed with the 20 ns dwell within 0.0045 LSB for the design as drawn, at tt and ss_hot. The ideal elements in some variants serve the screening only.

| Variant | Code 20 (LSB) | Code 27 (LSB) | Code 28 (LSB) | Largest |
|---|---|---|---|---|
| design as drawn | +0.108 | +0.072 | +0.080 | +0.108 at 20 |
| one switch driver for each slice | +0.077 | +0.043 | +0.083 | +0.083 at 28 |
| switch drivers and their inverters four times as wide | +0.085 | +0.056 | +0.072 | +0.085 at 20 |
| the wide drivers, with a pass gate that puts both switch gates two stages behind sel | +0.079 | -0.198 | +0.063 | -0.198 at 27 |
| one switch driver for each slice, twice as wide | +0.081 | +0.041 | +0.074 | +0.081 at 20 |
| hold PMOS 4/0.13 um | +0.141 | -0.036 | +0.067 | +0.141 at 20 |
| the wide drivers, with hold PMOS 1/0.13 um | +0.066 | +0.092 | +0.082 | +0.092 at 27 |
| hold PMOS sources on an ideal 1.0 V | +0.057 | +0.222 | +0.094 | +0.222 at 27 |
| hold PMOS sources on an ideal 0.8 V | +0.004 | +0.287 | +0.096 | +0.287 at 27 |
| the wide drivers with the pass gate, and the hold PMOS sources on an ideal 1.0 V | +0.041 | -0.004 | +0.087 | +0.087 at 28 |
| selector PMOS 160/0.13 um and an ideal 1 ohm for each rppd (DNL 0.53 LSB, step-like law) | +0.060 | -0.002 | +0.001 | -0.907 at 17 |
| an ideal 1 ohm for each selector rppd and an ideal 100 fF between the lines of each clock (DNL 0.33 LSB) | +0.087 | +0.091 | +0.058 | +0.091 at 27 |
| the same with selector PMOS 32/0.13 um (DNL 0.43 LSB) | +0.069 | -0.065 | +0.001 | +0.069 at 20 |
| selector PMOS 64/0.13 um, an ideal 1 ohm for each rppd and 250 fF between the lines (DNL 0.45 LSB) | +0.064 | -0.081 | -0.000 | -0.081 at 27 |

Stronger or balanced switch drivers, a driver for each slice and other hold widths move the seven-slice steps by up to 0.03 LSB and leave the single-slice step at 0.06 to 0.09 LSB. A lower hold level fixes the 3 to 4 step but makes the 4 to 3 step worse. Only a clock line of low common-mode impedance removes the single-slice error. Selector PMOS of four times the width without the series resistor, with a capacitor between the two lines of each clock to keep the differential time constant, brought code 28 to 0.001 LSB, but the seven-slice steps stayed at 0.064 to 0.081 LSB and the DNL rose to 0.45 LSB, because the law turned step-like.

### Outcome

No change that this study found brings every code of the two-period form within 0.05 LSB at ss_hot, so the CI form keeps three periods a code in index order. Two changes together are the lead. Steering by a thermometer code, one slice for each position step, turns the seven-slice swap into a single-slice one. Clock lines of low common-mode impedance, with the shaping set by a differential capacitance, then remove the single-slice error. Both change the adder and the selector, and with them the adder layout, the select-driver load and the load on the divider. The design review records this as finding R47.

## Two-period windows, at commit 3717587

The CI form of the phase bench gives each code one settling period and one measured period. This run checks it against a bench that dwells 20 ns on every code and measures the last period, at ss_cold, on the schematic of the whole interpolator at commit 3717587. The fujphasesizer architecture, section Bias nets, asks for agreement within 0.05 LSB.

### Runs

| Run | Command | CPU (s) | Time points |
|---|---|---|---|
| CI form | `signoff run signoff/cml_interpolator.toml`, the phase run at ss_cold (run A of runs/interpolator-schematic.md) | 15.95 | 3978 |
| Dwell | `signoff sim signoff/cml_interpolator.toml phase --schematic --samples 0 --corner ss_cold --at window=20n` | 223.24 | 72074 |

`.venv/bin/python benches/phase_post.py --compare` read both run folders.

### Result

The largest difference is 0.129 LSB at code 16, so the CI form misses the 0.05 LSB criterion. Five codes differ by more than 0.05 LSB:

| Code index | sel4, sel3, code | Position | Step into it | CI less dwell (LSB) |
|---|---|---|---|---|
| 16 | 1, 0, 0 | 21 | both selectors switch, code 7 to 0 | -0.129 |
| 24 | 1, 1, 0 | 21 | sel3 switches, code 7 to 0 | +0.103 |
| 27 | 1, 1, 3 | 18 | code 2 to 3 | -0.088 |
| 26 | 1, 1, 2 | 19 | code 1 to 2 | -0.087 |
| 20 | 1, 0, 4 | 25 | code 3 to 4, every slice swaps | +0.075 |

The other 27 codes agree within 0.048 LSB (code 4, after the 3 to 4 step).

| Figure | CI form | Dwell |
|---|---|---|
| phase.dnl_lsb | 0.380 | 0.339 |
| phase.inl_lsb | 0.413 | 0.408 |
| phase.corner_pair_lsb | 0.221 | 0.011 |
| phase.swing_mvpp | 557.9 | 565.4 |
| phase.supply_ma | 2.022 | 2.010 |
| phase.duty_lsb | 0.164 | 0.006 |
| phase.fft_diff_lsb | 0.200 | 0.083 |

### Cause

Within the dwell, the phase in the third period after each step already equals that of the last of the 40 periods within 0.007 LSB, while the second period, the one that the CI form measures, is off by up to 0.47 LSB (code 28). The error is therefore not in the bias nets, whose window means stay within 0.43 mV over the codes (runs/interpolator-schematic.md), but in the transient that each step starts. It decays with a time constant near 100 ps. The codes that miss are those whose output crossing falls early in the measured period, only about one period after the step, and those that follow a switch of the selector that carries the active clock. The settling bench of the adder measures quadrant 0 only, where the crossings fall late in the period, and did not see this. The design review records it as finding R33, with the leads for a fix.
