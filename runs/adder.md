# Weighted adder runs

These runs characterise the weighted adder `cml_adder` alone, at the sizing of designs/cml_interpolator.toml as of commit 714f4fd. The bench is benches/adder.sp. It steps the eight codes of quadrant 0 in one transient, with one settling cycle and one measured cycle per code, and drives clk1 and clk2 through a selector stand-in of 400 ohm and 250 fF. The bench biases vtail from a 140 uA diode replica of the tail and vcas from a 140 uA diode replica of the cascode standing 0.2 V above ground. Every run was made on 2026-12-21 on an 8-core machine.

The adder has no output buffer, so its swing is expected to fall short of the interpolator's 250 mV row. The buffer is part of the whole interpolator.

## Figures at the five corners

The schematic figures come from `signoff sim signoff/cml_interpolator.toml adder --schematic`. The extracted figures come from `signoff run signoff/cml_interpolator.toml`, with drc, lvs and pex passing and the cell at 5078 um2.

| Corner | DNL schematic (LSB) | DNL extracted (LSB) | INL schematic (LSB) | INL extracted (LSB) | Swing schematic (mVpp) | Swing extracted (mVpp) | Supply extracted (mA) |
|---|---|---|---|---|---|---|---|
| tt | 0.39 | 0.37 | 0.41 | 0.30 | 171 | 140 | 0.854 |
| ss_cold | 0.44 | 0.39 | 0.46 | 0.30 | 193 | 145 | 0.802 |
| ss_hot | 0.35 | 0.32 | 0.36 | 0.34 | 157 | 112 | 0.856 |
| ff_cold | 0.48 | 0.39 | 0.47 | 0.38 | 175 | 150 | 0.859 |
| ff_hot | 0.38 | 0.34 | 0.37 | 0.35 | 143 | 122 | 0.915 |

The supply column is the largest window mean, which is the first window. In the extracted run at tt the mean supply current falls from 0.854 mA in the first window to 0.760 mA in the last. vcas recovers from each code step through the bench's 140 uA replica more slowly than the next step arrives, and the tails lose V_DS as vcas sags.

## Time

The whole `signoff run signoff/cml_interpolator.toml` took 151 s of wall time and 497 s of CPU time. The spec group alone took 150 s. `signoff sim signoff/cml_interpolator.toml adder --corner ss_cold` took 86 s of CPU. Run directly in ngspice, the same extracted deck took 89 s with the 10 ps step cap and 65 s with a 20 ps cap. In the first CI run on a clean clone (.ci/run, 8 cores), the interpolator sign-off step took 155 s and the bench at ss_cold 80 s of CPU.

## Maximum step

`signoff sim signoff/cml_interpolator.toml adder --corner tt --at maxstep=20p,10p,2p` ran the extracted bench with three caps on the internal step. `benches/adder_post.py --compare` then gave the largest code difference against the 2 ps run.

| Step cap | Largest code difference against 2 ps |
|---|---|
| 20 ps | 0.0204 LSB, code 7 |
| 10 ps | 0.0059 LSB, code 7 |

A 20 ps cap misses the 0.02 LSB target, so the bench caps the step at 10 ps.

## Selector stand-in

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

Slower edges make the law more linear and cost swing at every corner. DNL is worst at ff_cold and ss_cold, and swing is worst at ff_hot, as in the plan. No stand-in value gives the adder alone both a DNL under 0.5 LSB and a swing of 250 mV, which is why the interpolator has an output buffer. The sweep also shows what a source resistance ahead of the selector does: at ff_hot, going from 400 to 800 ohm halves the swing at the adder output.

## Dwell

`signoff sim signoff/cml_interpolator.toml adder --corner ss_cold --at window=1n,20n` ran the extracted bench in its CI form and with a 20 ns dwell on every code, measuring the last cycle of each window. `benches/adder_post.py --compare` on the two run folders gave a largest code difference of 0.065 LSB, at code 5.

| Form | DNL (LSB) | INL (LSB) | Swing (mVpp) | Supply by window (mA) |
|---|---|---|---|---|
| one settling cycle per code | 0.39 | 0.30 | 145 | 0.802 to 0.717 |
| 20 ns dwell per code | 0.37 | 0.33 | 162 | 0.801 to 0.803 |

This misses the 0.05 LSB that the plan asks of the CI form. With the dwell, the supply current holds within 2 uA, so the difference comes from vcas recovering through the bench's 140 uA replica. The bias generator of the whole interpolator has to restore vcas within one code window before the one-period bench can stand for the settled block.
