# Settling of the CI form against a 20 ns dwell

The CI form of the phase bench gives each code one settling period and one measured period. This run checks it against a bench that dwells 20 ns on every code and measures the last period, at ss_cold, on the schematic of the whole interpolator at commit 3717587. The fujphasesizer architecture, section Bias nets, asks for agreement within 0.05 LSB.

## Runs

| Run | Command | CPU (s) | Time points |
|---|---|---|---|
| CI form | `signoff run signoff/cml_interpolator.toml`, the phase run at ss_cold (run A of runs/interpolator-schematic.md) | 15.95 | 3978 |
| Dwell | `signoff sim signoff/cml_interpolator.toml phase --schematic --samples 0 --corner ss_cold --at window=20n` | 223.24 | 72074 |

`.venv/bin/python benches/phase_post.py --compare` read both run folders.

## Result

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

## Cause

Within the dwell, the phase in the third period after each step already equals that of the last of the 40 periods within 0.007 LSB, while the second period, the one that the CI form measures, is off by up to 0.47 LSB (code 28). The error is therefore not in the bias nets, whose window means stay within 0.43 mV over the codes (runs/interpolator-schematic.md), but in the transient that each step starts. It decays with a time constant near 100 ps. The codes that miss are those whose output crossing falls early in the measured period, only about one period after the step, and those that follow a switch of the selector that carries the active clock. The settling bench of the adder measures quadrant 0 only, where the crossings fall late in the period, and did not see this. The design review records it as finding R33, with the leads for a fix.
