# Adder steering runs

These runs compare the steering of the weighted adder `cml_adder` before and after the change at commit 3e5014e. Every run was made on 2026-12-22 on an 8-core machine, with the KLU solver and a 15 ps cap on the internal step.

## The two cells

In the cell before (commit 22ecd74) each unit slice had two steering cascodes on its tail, and the bit's select switched their gates between vcas and VSS, so that one cascode was on. Every code step charged cascode gates from vcas, and the source of the pair whose cascode had turned off floated.

In the cell after, each slice keeps one cascode on at vcas. Two NMOS switches between the cascode and the two clock pairs steer the current, and their gates swing between the rails. A small PMOS on each pair source, gated like that pair's switch, holds the source of the off pair at VDD. The PMOS sit in an n-well ring inside the isolbox, between the switch row and the steer tracks.

| Device | Before | After |
|---|---|---|
| Tail | 30/0.5 um, 6 fingers | unchanged |
| Cascode | two of 8/0.13 um, gates switched | one of 24/0.13 um, 6 fingers, gate on vcas |
| Steering switch | none | two of 8/0.13 um, 2 fingers |
| Hold PMOS | none | two of 2/0.13 um, source and body on VDD |
| Gate driver of each steer net | PMOS 8/0.13 um from vcas, NMOS 1/0.5 um | PMOS 8/0.13 um from VDD, NMOS 4/0.13 um |
| Clock pair | 8.2/0.26 um, 2 fingers | unchanged |

The cell after measures 141.62 by 65.11 um (9221 um2) against 141.62 by 54.23 um before. DRC, LVS and pex of cml_adder pass in `signoff run signoff/cml_interpolator.toml` at 3e5014e (run A below).

## Runs

| Run | Command and tree |
|---|---|
| A | `signoff run signoff/cml_interpolator.toml` at 3e5014e, extracted netlist, SIGNOFF OPEN |
| B | `signoff sim signoff/cml_interpolator.toml adder_settle --schematic` at 3e5014e |
| C | `signoff sim signoff/cml_interpolator.toml adder_settle`, with and without `--schematic`, in a worktree of 22ecd74 that holds the settling bench and post script of 3e5014e, with the bias replicas of 22ecd74 wrapped as the subcircuit adder_bias |
| D | `signoff sim signoff/cml_interpolator.toml adder` in the same worktree of 22ecd74, extracted |
| E | `signoff sim signoff/cml_interpolator.toml adder_op --schematic` at 3e5014e, at each corner, with the replica and with `--at vcas_level=0.60,...,1.00` in 10 mV steps |
| F | `signoff sim signoff/cml_interpolator.toml adder --schematic` at 3e5014e |

## Settling and step charge

The settling bench benches/adder_settle.sp holds vtail and vcas with ideal sources at the operating point of the bench's bias replicas. It runs the eight codes of quadrant 0 in 2-period windows and then in 8-period windows, in one transient. The settle figure is the largest phase difference of a code between the two forms. The step charges are the charge drawn from the ideal vcas source over the 8-period window after the step, less the current of the period before it.

| Corner | Settle before, extracted (LSB) | Settle after, extracted (LSB) | Settle before, schematic (LSB) | Settle after, schematic (LSB) |
|---|---|---|---|---|
| tt | 0.0537 (code 1) | 0.0092 (code 3) | 0.0552 (code 3) | 0.0105 (code 3) |
| ss_cold | 0.0489 (code 1) | 0.0095 (code 3) | 0.0537 (code 3) | 0.0101 (code 3) |
| ss_hot | 0.0692 (code 1) | 0.0078 (code 6) | 0.0721 (code 3) | 0.0095 (code 3) |
| ff_cold | 0.0554 (code 3) | 0.0127 (code 3) | 0.0425 (code 3) | 0.0095 (code 3) |
| ff_hot | 0.0636 (code 3) | 0.0123 (code 3) | 0.0564 (code 3) | 0.0074 (code 3) |

The after figures come from runs A and B, the before figures from run C. The row adder_settle (at most 0.02 LSB) is met at every corner on the extracted netlist.

| Corner | Bit-0 step before (fC) | after (fC) | Bits 0 and 1 before (fC) | after (fC) | 4 to 3 step before (fC) | after (fC) |
|---|---|---|---|---|---|---|
| tt | 33.79 | 0.029 | 76.57 | -0.003 | 149.14 | 0.074 |
| ss_cold | 35.99 | 0.035 | 81.79 | 0.010 | 159.61 | 0.111 |
| ss_hot | 33.86 | 0.020 | 76.89 | -0.013 | 150.08 | 0.049 |
| ff_cold | 33.40 | 0.038 | 75.35 | 0.006 | 146.41 | 0.084 |
| ff_hot | 30.98 | 0.015 | 69.83 | -0.024 | 135.51 | 0.027 |

These step charges are extracted (runs A and C). On the schematic the cell before drew 18.39, 45.66 and 90.19 fC at tt (run C), which matches the 18, 46 and 90 fC that the fujphasesizer architecture, section Bias nets, records from a separate schematic run. The cell after draws at most 0.18 fC on the schematic (run B).

## Choosing the switch size

The steering study of the design review used 16/0.13 um switches and 1/0.13 um hold devices. That cell, with a 16/0.13 um cascode, settled within 0.006 LSB on the schematic at all five corners but only to 0.067 LSB at ss_cold once extracted. The following extracted runs at ss_cold were made on copies of the tree with one size changed, while the sizes were chosen. Only the last row is committed.

| Variant | Settle at ss_cold, extracted (LSB) |
|---|---|
| 16/0.13 um switches and cascode, 1/0.13 um hold, vcas diode 1.4 um | 0.0669 |
| the same, driver PMOS 16/0.13 um | 0.0654 |
| the same, vcas diode 1.5 um | 0.0666 |
| the same, hold 2/0.13 um | 0.0754 |
| the same, hold 4/0.13 um | 0.0858 |
| 8/0.13 um switches, 1/0.13 um hold | 0.0103 |
| 4/0.13 um switches, 1/0.13 um hold | 0.0146 |
| 8/0.13 um switches, 2/0.13 um hold | 0.0091 |
| 8/0.13 um switches, 2/0.13 um hold, 24/0.13 um cascode, vcas diode 1.65 um (committed) | 0.0095 |

To find the slow part, a shortened copy of the ss_cold deck (codes 7 to 4 in 2-period windows, then code 3 for 8 periods) was run on copies of the extracted netlist of the first variant. It reproduced the 0.0669 LSB of code 3. Removing every extracted capacitor gave 0.0073 LSB, and a selector stand-in of 100 ohm and 1 pF, with the same 100 ps time constant, gave 0.0206 LSB. Moving vcas by up to 80 mV changed nothing. In the period measured after the 4 to 3 step the mean of clk2_p was 3.2 mV below its settled value, and the output difference started 13 mV off and decayed with a time constant near 170 ps. The source of each pair swings by about 0.7 V when its switch opens or closes, and the gate charge that this moves is drawn through the selector resistance. Smaller switches put less capacitance on the sources and switch them sooner, so that less of that disturbance reaches the measured period.

## Headroom at full steer

Run E holds code 7 with both clock pairs at their crossing, where the pair sources sit lowest, and reads V_DS less the PSP saturation voltage vdss from the operating point. Bit-0 and bit-2 slices read the same to 0.1 mV. The switch works in triode, so its margin is negative by design.

| Corner | vcas (V) | Tail margin (mV) | Cascode margin (mV) | Switch V_DS (mV) | Switch V_DS less vdss (mV) | Slice tail current (uA) | Pair source (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.776 | 83.7 | 95.2 | 64.4 | -161.2 | 140.9 | 0.551 |
| ss_cold | 0.852 | 97.4 | 64.4 | 59.8 | -146.5 | 139.7 | 0.480 |
| ss_hot | 0.813 | 69.9 | 28.6 | 71.2 | -173.9 | 141.0 | 0.543 |
| ff_cold | 0.742 | 98.8 | 146.2 | 60.8 | -155.9 | 141.2 | 0.571 |
| ff_hot | 0.691 | 71.5 | 111.0 | 69.9 | -190.5 | 144.7 | 0.634 |

The tail keeps at least 60 mV at every corner and the cascode at ss_cold, as required. The cascode has only 28.6 mV at ss_hot, where no vcas gives both devices 60 mV. Before the change, the bench's vcas replica left the tail 7 mV at ff_hot and the diode tail replica made the slice tails carry 115 to 132 uA (finding R32 of the design review). At tt the tail V_DS read from the device (240.8 mV) equals the tail node voltage, and the cascode V_DS (246.1 mV) equals the difference of its node voltages. The PSP vdss of the tail at ss_cold, 130 mV, is near the 150 mV of the hand estimate in the architecture's headroom table.

### vcas range for the bias generator

Run E also held vcas at fixed levels from 0.60 to 1.00 V in 10 mV steps. The bounds below are interpolated linearly between those levels, at the level where the tail margin rises through 60 mV and where the cascode margin falls through 60 mV.

| Corner | Tail margin of 60 mV from (V) | Cascode margin of 60 mV up to (V) | Range that the bias generator must hold (V) |
|---|---|---|---|
| tt | 0.748 | 0.817 | 0.748 to 0.817 |
| ss_cold | 0.809 | 0.857 | 0.809 to 0.857 |
| ss_hot | 0.801 | 0.776 | 0.801 and above, tail only |
| ff_cold | 0.697 | 0.840 | 0.697 to 0.840 |
| ff_hot | 0.677 | 0.750 | 0.677 to 0.750 |

The bench's replica, a 1.65/0.13 um diode at 140 uA, gives the vcas column of the headroom table and lies inside every range, 5 mV below the upper bound at ss_cold and 12 mV above the lower bound at ss_hot. A generator whose vcas falls by about 40 mV from ss_cold to ss_hot and by 110 to 120 mV from ss to ff, as this diode does, fits the window.

## Adder figures

Runs A and D give the extracted figures of the adder bench (benches/adder.sp, bench replicas of each tree), run F the schematic figures after the change. The schematic figures before are those of runs/adder.md.

| Corner | DNL before (LSB) | DNL after (LSB) | INL before (LSB) | INL after (LSB) | Swing before (mVpp) | Swing after (mVpp) | Supply before (mA) | Supply after (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.348 | 0.309 | 0.337 | 0.258 | 146.3 | 160.9 | 0.854 | 0.982 |
| ss_cold | 0.375 | 0.321 | 0.401 | 0.279 | 161.6 | 185.0 | 0.803 | 0.973 |
| ss_hot | 0.321 | 0.291 | 0.343 | 0.279 | 130.4 | 143.1 | 0.856 | 0.983 |
| ff_cold | 0.373 | 0.330 | 0.373 | 0.293 | 152.2 | 168.4 | 0.859 | 0.983 |
| ff_hot | 0.325 | 0.298 | 0.342 | 0.285 | 122.4 | 132.3 | 0.915 | 1.009 |

| Corner | DNL after, schematic (LSB) | INL after, schematic (LSB) | Swing after, schematic (mVpp) | Supply after, schematic (mA) |
|---|---|---|---|---|
| tt | 0.351 | 0.357 | 187.8 | 0.988 |
| ss_cold | 0.364 | 0.380 | 218.8 | 0.980 |
| ss_hot | 0.326 | 0.320 | 172.4 | 0.988 |
| ff_cold | 0.391 | 0.403 | 192.9 | 0.990 |
| ff_hot | 0.343 | 0.344 | 153.0 | 1.014 |

The supply column is the largest window mean. Before, the window means fell by 6.0 to 8.3 % over the eight codes, because vcas sagged with every step. After, they stay within 0.3 %, and the tails carry their design current, so the supply rises to 7 Iu and the swing rises with it. The adder alone still misses the 250 mVpp of the stretch row adder_swing, as expected without the output buffer.

## Bench cost

`fujphasesizer rusage` read the logs of run A. The five corners ran side by side.

| Corner | Adder bench CPU (s) | Adder bench time points | Settling bench CPU (s) | Settling bench time points |
|---|---|---|---|---|
| tt | 28.84 | 1278 | 107.85 | 4926 |
| ss_cold | 27.11 | 1278 | 108.91 | 4926 |
| ss_hot | 30.38 | 1278 | 109.68 | 4926 |
| ff_cold | 31.63 | 1278 | 104.19 | 4926 |
| ff_hot | 26.81 | 1278 | 104.48 | 4926 |

The settling bench adds about 535 s of CPU to each sign-off run of the interpolator, about 4.5 minutes on two cores. Run A took 147 s of wall time and 724 s of CPU time.
