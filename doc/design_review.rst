Design review
=============

This table keeps the findings against the interpolator and divider plan, the change that each one caused, and the test or run that covers it. A finding is closed when its covering part is built and the test or run has passed. It is open while that part is not built yet, and the pending list in signoff/pending then still holds the part. Runs named here are reported under runs/.

Findings R1 to R17 come from the first review of the plan and the check runs after it. R18 and R19 come from a second review that read the plan and the specification without simulating. R20 comes from the first extracted runs of the adder. R21 to R26 come from the review of the first adder landing, which consisted of a layout review, a cost study of the adder bench and runs of the schematic adder with an ideal vcas. R27 to R30 come from a review of the changed plan that was worked through on the extracted adder. R31 and R32 come from a schematic study of the adder's steering with ideal vtail and vcas. R33 to R35 come from the schematic runs of the whole interpolator. R36 to R40 come from a review of the whole-interpolator schematic, with runs of the CI form against a 20 ns dwell, a circuit review and runs of the block with the extracted adder in place of its schematic (the mixed view). R41 to R44 come from a review of the changed plan that followed, worked through by reading and arithmetic, and R45 and R46 from a cost study on the mixed view. R47 comes from the runs of one-position steps in two-period windows against a 20 ns dwell, and R48 and R49 from the mismatch runs of the divider at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - #
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - State
   * - R1
     - Phase taken modulo the period and never unwrapped. With the block delay near 55 degrees, one step reads 27.8 LSB of DNL, and a corner pair near 0 degrees reads 27.9 LSB.
     - breaks dnl, inl, corner_pair
     - Deviations and corner differences are taken on the circle with wrap180.
     - tests/test_metrics.py: ideal law offset by 0, 300 and 350 degrees gives 0.265 LSB DNL and 0.304 LSB INL.
     - closed
   * - R2
     - A 0.38 V full-steer adder swing cannot meet swing and DNL together. Edges slow enough for DNL under 0.5 LSB leave 151 to 243 mV at ff with bcs (model).
     - breaks swing or dnl
     - A limiting output buffer of two stages follows the adder, and the sizer uses the pair transfer curve and an edge model.
     - Adder sweep of the selector stand-in at five corners in runs/adder.md. With the passive selectors and the two-stage buffer of the whole interpolator, the schematic phase bench read 487 to 558 mVpp and a DNL of 0.32 to 0.55 LSB at the five corners (runs/interpolator-schematic.md), where the DNL missed only at ss_hot, from settling (R33). With three periods a code it reads 0.27 to 0.42 LSB, and 0.45 LSB at worst over 30 samples (runs/interpolator-schematic.md, run H).
     - open
   * - R3
     - The mismatch estimate left out the pair factor and the worst-of-30 rule, so mc_dnl fails near the arctan law with 4/0.13 um pairs.
     - breaks mc_dnl
     - Mismatch share of DNL budgeted at 0.1 LSB at 3 sigma. The equations size the pairs at 8.2/0.26 um (3.78 mV one sigma).
     - tests/test_equations.py checks the pair area against the budget. The 30-sample Monte Carlo of the search is not built yet.
     - open
   * - R4
     - Code steps collapse the cascode bias. At the code 4 to 3 step all seven slices swap cascodes and pull a 20 fF net from 0.87 V to about 0.22 V.
     - breaks dnl, inl, swing
     - cap_cmim on both bias nets inside cml_adder, 28 by 28 um (1.06 pF at the low corner) on vtail and 118 by 17 um (2.7 pF) on vcas. The cascodes no longer swap at a code step (R31), so the extracted step charge from vcas is now under 0.12 fC at every corner (runs/adder-steering.md).
     - tests/test_generators.py checks both capacitors. On the whole interpolator the bias generator holds the window means of vcas within 0.43 mV over the 32 codes at every corner (runs/interpolator-schematic.md).
     - open
   * - R5
     - An eight-parameter arctan model cannot reach 0.1 LSB against the estimated law.
     - blocks the model view
     - Law-shape parameter and a 32-code residual table, fitted once at tt after sizing.
     - make check-model and the model_linear_law fault, not built yet.
     - open
   * - R6
     - A load cut to a quarter moves INL by only 0.05 LSB, because all loads share the outputs.
     - blocks the faults check
     - Loads per bit (R0, 2R0 and 4R0 as one, two and four R0 segments). The post script substitutes 14 LSB for a code without a crossing.
     - The per-bit loads are in the netlist and layout. The 14 LSB substitution is in tests/test_metrics.py and tests/test_adder_post.py. The load_cut_short fault entries are not listed yet.
     - open
   * - R7
     - CI was budgeted against 120 minutes, not 60.
     - breaks the CI time limit
     - CI prints the time of each step and the CPU time of the adder bench at ss_cold.
     - .ci/run prints both. runs/adder.md gives the current CPU time of the extracted adder bench alone at ss_cold. The budget for a phase run of the whole block at ss_cold is now 70 s (R28). A CI run pinned to two cores has not been made.
     - open
   * - R8
     - The pending list did not fit the order of work, so a spec fault could land before its row passes, and a row ROW* hides a schematic regression.
     - blocks CI and releases
     - Spec faults are listed only after their row passes after extraction, and ROW* is narrowed to ROW once ROW/schematic passes.
     - signoff run of each configuration and its lock check.
     - closed
   * - R9
     - The quadrature budget is a subtraction. Through the phasor model 5.7 degrees gives INL 0.48 and DNL 0.40 LSB.
     - costs margin
     - The locked 5.7 degrees stays. The phasor model reports the sweep.
     - tests/test_phasor.py: 0.48 and 0.40 LSB at 5.7 degrees, DNL limit reached at 9.89 degrees, INL limit at 12.73 degrees.
     - closed
   * - R10
     - No schematic bench prints the area, so a search over every row would fail each trial.
     - blocks the search
     - The objective takes only the rows that the schematic benches print.
     - Search unit test and a count-limited search in CI, not built yet.
     - open
   * - R11
     - The ss_cold headroom margin is about 0.05 V once the body effect is counted.
     - costs margin
     - The sizer checks saturation of the whole stack at every corner from operating points.
     - Operating-point check of the search, not built yet.
     - open
   * - R12
     - The AC-coupled divider clock holds the static clock difference after the clock starts.
     - breaks start
     - Coupling time constant under 1 ns, now superseded by R19.
     - The divider bench, not built yet.
     - open
   * - R13
     - Raising the adder swing alone does not close R2. DNL is worst cold and swing is worst hot.
     - breaks swing or dnl
     - Output buffer in the block, adder pair degeneration as a sizer knob.
     - The adder alone gives 143 to 193 mV on the schematic and 112 to 150 mV extracted (runs/adder.md). The buffer is not built yet.
     - open
   * - R14
     - A load cut is weaker than planned, because the rppd model keeps its end resistance and the kit's minimum length is 0.5 um.
     - blocks the faults check
     - R0 is drawn 2 um wide, and the fault cuts it to 0.5 um.
     - The 2 um load is in the sizing file. The faulted schematic run at ff_hot is not made yet.
     - open
   * - R15
     - The measured window rested on an ideal bias and an ideal selector.
     - breaks swing or mc_dnl
     - Passive transmission-gate selectors with series rppd shaping.
     - The selectors are built (generators/cml_interpolator.py) and sized by the schematic runs in runs/interpolator-schematic.md. The search with mismatch is not built yet.
     - open
   * - R16
     - Decoupled bias nets recover slowly, so the one-period bench may compare two unsettled states.
     - breaks corner_pair
     - The CI bench is checked against a 20 ns dwell per code at ss_cold.
     - On the extracted adder alone at ss_cold, with the bench's bias replicas, the one-period bench and the 20 ns dwell now differ by 0.0127 LSB at code 3, against 0.065 LSB with the previous steering (runs/adder.md). On the schematic of the whole interpolator at ss_cold they differ by up to 0.13 LSB, at codes measured in the period after a step of all seven slices or of a selector (runs/settling.md, R33). The bias nets are not the cause, because every code has settled one period later.
     - open
   * - R17
     - A 5 ps tran step also caps the internal step at 5 ps, which doubles the bench time.
     - breaks the CI time limit
     - The bench gives an explicit maximum step. On the extracted adder at tt a 20 ps cap moved code 7 by 0.0204 LSB against a 2 ps cap, which misses the 0.02 LSB target. Under KLU (R25) the bench caps the step at 15 ps. In the cost study of the landing review, that cap kept every code of the extracted adder within 0.0124 LSB of a 2 ps run.
     - With KLU, 15 ps against 2 ps moved no code of the extracted adder by more than 0.0127 LSB at tt at 291d2dd and 0.0119 LSB at 3e5014e (runs/adder.md). The run on the extracted whole interpolator is not made yet.
     - open
   * - R18
     - The divider is signed off into 30 fF, but the passive selector makes it drive the adder's gates through its own output resistance. A 750 ohm divider output in series with the selector raises the adder input time constant from about 90 to 190 ps and drops the 2 GHz swing at the adder, so each block can pass its rows while the pair fails.
     - breaks swing and dnl of the pair
     - Before the whole interpolator is laid out, the integration bench (divider driving the interpolator) runs at every corner and fails CI on the locked DNL, INL and swing limits. The divider bench loads each output with the interpolator's input network instead of a bare 30 fF.
     - The adder sweep in runs/adder.md shows the effect on the adder alone: raising the stand-in resistance from 400 to 800 ohm at ff_hot drops the worst-code swing from 143 to 80 mV. The divider drives the interpolator's pins through output buffers of 250 ohm, and the divider bench loads them with the whole interpolator. The integration bench reads a DNL of 0.216 to 0.278 LSB, an INL of 0.251 to 0.333 LSB and 456 to 546 mVpp at the five corners on the schematic, and the rows integration_dnl, integration_inl and integration_swing hold them (runs/divider-schematic.md, run O).
     - closed on the schematic, open until both blocks are laid out
   * - R19
     - The AC-coupled clock lets the divider lose its initialised state before the clock starts. With a static clock and the coupling settled, both clock-pair gates sit at the re-bias level, so the tracking and latching pairs of each latch carry half the tail current and the two latches form a free-running ring once init is released. I and Q then lock in either of two phases 180 degrees apart, and divider.running and divider.quadrature_deg accept both.
     - breaks start
     - The clock reaches the clock pairs through a DC level shift (a resistor drop bypassed by cap_cmim), so that a static clock holds the latches. The divider bench also requires the same I polarity against the clock for several waits between init release and clock start.
     - The divider bench runs three static-clock starts with waits of 0.3, 2.6 and 8.4 master periods, one of them after a run that leaves I low, so that init must flip the held master. I rises on the same clock edge parity in every sample at tt and at every corner (runs/divider-schematic.md, run N).
     - closed on the schematic, open until the divider is laid out
   * - R20
     - The switch and bias plan for the cascode gates did not hold after extraction. With the switch PMOS body at VDD and its source at vcas, the PMOS barely turned on, and with 1.1 pF on vcas the net fell by up to 150 mV when the codes stepped every nanosecond. At ss_cold the bit-2 cascodes then left the tails without a path for about 0.5 ns after the code 4 to 3 step, and the window's supply current fell to 0.46 mA.
     - breaks dnl, swing, supply_current
     - First fix: the vcas-side switch PMOS in its own n-well on vcas, a 1/0.5 um pull-down and 2.7 pF on vcas. The tail current still fell by about 11 % over the eight codes at tt. The cascode gate switches are now gone (R31). The cascodes stay on at vcas and the steering switches take their gate charge from VDD.
     - Extracted adder figures in runs/adder.md. The supply current of the CI form now stays within 0.3 % over the eight codes at every corner.
     - closed
   * - R21
     - The phase of a code depends on the codes before it. In runs of the schematic adder at tt with an ideal vcas, a code step takes 18 to 90 fC from vcas, and the bench's 140 uA replica needs about 5 ns to put it back. Repeating the codes over 32 windows of 2 periods on the extracted adder pumped vcas down from 0.79 to 0.59 V and the supply current from 854 to 124 uA, and code 7 shifted by 5.9 LSB from its first to its fourth visit.
     - breaks every phase row and swing
     - The adder steering is reworked so that the step charge no longer comes from vcas (R31), and a history run is added to the phase bench.
     - On the extracted adder with an ideal vcas, a code step now draws at most 0.11 fC from vcas at any of the five corners, against 31 to 160 fC before (runs/adder-steering.md). The history form of the phase bench sweeps the 32 codes twice in nominal order. On the schematic of the whole interpolator a code came back within 0.0101 LSB and 0.23 % of its first supply current at every corner (rows history and history_supply, runs/interpolator-schematic.md).
     - closed on the schematic
   * - R22
     - Each output saw 54 fF of wiring, 1.8 times the 30 fF load of the specification, because the bottom plates of the decaps lay over the output tracks. In the extracted run at tt the corner pair at position 7 read -0.065 LSB, against +0.016 LSB on the schematic and +0.008 LSB with the output wiring capacitors taken out.
     - costs a quarter of the corner_pair limit, and swing
     - No cap_cmim plate is placed over an output or clock track, and the decaps sit beside the tracks instead. Output and clock tracks are spaced 1 um or more apart and from their shields, the outputs under the pairs and the clocks over them.
     - The wiring of out_p and out_n fell from 54.1 and 53.7 fF to 40.9 and 40.5 fF in the sign-off extraction at 291d2dd (runs/adder.md), short of the aim of well under 30 fF. About 10.6 fF of it is the drain-to-source coupling of the pair fingers themselves. The corner-pair figure at tt needs the phase bench of the whole interpolator, not built yet.
     - open
   * - R23
     - At tt the whole 0.86 mA of supply current flowed through a VDD track of 0.3 um Metal3, while the SG13G2 Process Specification, section 2.15, allows 0.6 mA at 105 C for that line. Sign-off does not check current density.
     - reliability
     - The layout helper sizes each supply, load and tail wire and each via array for its current, 25 % below the section 2.15 limits, and stops rather than draw a wire or via array that is too small.
     - tests/test_draw.py for the layout helper. The review proposed solving the mean wire currents on the extracted network. That solve is not made, so the check covers the wires as drawn.
     - closed for the drawn wires
   * - R24
     - Each load branch met VDD and its output through one via cut per level (21 and 40 ohm extracted), which put 30 ohm over the schematic at full steer. At ss_cold the on pair lost 21 mV of V_DS, 40 % of the headroom margin of R11. At full steer a bit-2 stack draws 0.48 mA, more than the 0.4 mA that one cut may carry.
     - costs headroom margin
     - Every rppd pad and riser level has four or more cuts, and the risers are 0.6 um wide.
     - At 291d2dd the extraction adds 11 to 14 ohm to the 372 ohm schematic load at tt and ss_cold, against 30 to 35 ohm on the landed layout (runs/adder.md, adder_load bench).
     - closed
   * - R25
     - Without a KLU option this ngspice falls back on Sparse 1.3, and the extracted adder bench then needed 63 to 127 s of CPU. The whole block would take 340 to 690 s a run, too slow for CI to end within 60 minutes on 2 cores.
     - breaks the CI time limit
     - Both sign-off configurations set ``options = "klu"``. In the cost study this gave the same measures in 15 to 27 s. The bench caps the step at 15 ps (R17).
     - .ci/run reads the CPU time and time points of the adder bench at ss_cold from the log of the sign-off run itself. At 291d2dd the bench took 28.6 s of ngspice CPU and 1278 time points at ss_cold, and at tt KLU and Sparse 1.3 printed the same measures in 26 and 117 s (runs/adder.md). The run of the whole block against 70 s is not made yet.
     - closed for the adder
   * - R26
     - On the extracted waveform at tt the FFT and zero-crossing phases stray up to 0.16 LSB from their mean, since the harmonics change with the code and the duty cycle shifts by up to 0.19 LSB. A 0.01 LSB agreement test would then always fail on the real waveform, and on ideal sines alone it would never catch the difference.
     - blocks the FFT check
     - On ideal sines the two methods must agree to 0.01 LSB and both read a 10 ps shift as 0.56 LSB. On the real waveform a difference over 0.3 LSB is flagged, and phase.duty_lsb is reported.
     - tests/test_phase_deck.py runs the bench's measurement path on ideal sines: crossings, FFT and phasor model agree within 0.001 LSB, and a 10 ps delay reads 0.559 to 0.561 LSB in both methods. On the schematic of the whole interpolator fft_diff reads 0.14 to 0.20 LSB at four corners and 0.48 LSB at ss_hot, where code 16 has not settled (runs/interpolator-schematic.md). The post script then sets phase.fft_flag and names the code.
     - closed on the schematic
   * - R27
     - The adder does not settle within one period even with ideal bias. With ideal vtail and vcas, a 2-period window read up to 0.055 LSB away from an 8-period window at tt (code 1) and 0.046 LSB at ss_cold. That leaves 0.004 LSB of the 0.05 LSB dwell criterion of R16 for the real bias. 0.5 ns after the 0 to 7 step, code 7 was still 0.54 LSB late at every corner, with a 2 ps step cap as with 15 ps.
     - breaks the history and dwell checks whatever the bias
     - The adder must settle within one period. With ideal bias each code of the CI form has to read within 0.02 LSB of an 8-period window at tt, ss_cold and ff_hot. The history run steps through the codes in nominal order, one position at a time.
     - The settling bench benches/adder_settle.sp and the row adder_settle (at most 0.02 LSB) at all five corners on the extracted adder. The worst figure is 0.0127 LSB at ff_cold, against 0.049 to 0.069 LSB for the steering it replaced (runs/adder-steering.md). The history and dwell runs of the whole block are not built yet.
     - closed for the adder
   * - R28
     - The CI count exceeded its budgets. 52 runs of 90 s need 39 minutes on 2 cores, more than the 35 minutes that the interpolator's sign-off had before DRC and extraction, and the history and integration runs were not counted. With 4-period windows the phase runs alone would reach 70 minutes.
     - breaks the CI time limit
     - The fujphasesizer architecture, section CI, now counts 59 runs, including history, integration, spec faults and the model check. It allows the interpolator's sign-off 40 minutes on 2 cores and a phase run 70 s of CPU at ss_cold, and keeps 2-period windows, which R27 makes possible.
     - .ci/run prints the time of every step and the CPU time and time points of the adder bench and the settling bench. The settling bench, not in the count of 59 runs, adds five runs of 104 to 110 s of CPU, about 535 s a sign-off run (runs/adder-steering.md). No CI run pinned to two cores has been made yet.
     - open
   * - R29
     - A falling edge mistaken for a rising one passes the 0.3 LSB flag of the FFT check. On ideal sines the falling crossing lags by exactly half a period at every code, so it disappears with the common offset. On the extracted adder at tt the swap raised fft_diff only from 0.166 to 0.199 LSB, while the common offset moved from -0.047 to -13.94 LSB.
     - the FFT check misses a swapped edge
     - The common offset of the two methods is checked to be within 1 LSB before it is taken out. A test runs a copy of the deck switched to falling edges, which must fail.
     - tests/test_phase_deck.py applies tests/faults/phase_falling_edge.patch to a copy of the deck, and the post script stops on a common offset of -14 LSB. tests/test_phase_post.py puts the offset just either side of 1 LSB.
     - closed
   * - R30
     - On the extracted adder the step charge is about three times what the schematic draws. With an ideal vcas a bit-0 step took 50 to 63 fC at ss_cold and the 4 to 3 step 214 fC, enough to pull 2.7 pF down by 79 mV. To keep vcas within 8 mV (1 % of supply current), even an ideal exponential follower would need 172 uA at ss_cold and 267 uA at ff_hot, on top of the 2.18 mA that the test deck of the fujphasesizer architecture, section Measured here, already drew at ff_hot.
     - breaks supply_current at ff_hot with a vcas driver
     - Every fix is sized from the extracted step charge. The charge is reduced until a driver within the bias budget holds vcas to 8 mV, or the cascodes are left on and rail-to-rail switches steer the current, or a driver is given its own share of the current budget.
     - The settling bench prints the step charge of the bit-0 step, the step of bits 0 and 1, and the 4 to 3 step at five corners. On the extracted adder none exceeds 0.11 fC (runs/adder-steering.md), so no vcas driver is needed for the step charge. The history run and the supply row at ff_hot come with the whole interpolator.
     - closed for the adder
   * - R31
     - The slow node of R27 is the common source of the clock pair whose cascode has just turned off. It floats, the pair charges it from the outputs with a subthreshold current that the clock steers, and at tt it was still 65 mV short in the measured period after the 4 to 3 step. Always-on cascodes with steering switches alone settled no better (0.054 LSB).
     - breaks R27 and the history row
     - Each slice keeps a 24/0.13 um cascode on at vcas and steers the current through two 8/0.13 um NMOS switches, whose gates the drivers swing between the rails. A 2/0.13 um PMOS per pair source, gated with that pair's switch, holds the off pair's source at VDD. With the study's 16/0.13 um switches the cell settled within 0.006 LSB on the schematic but only to 0.067 LSB at ss_cold once extracted. The source swing of the switched pairs draws gate charge from the clock nets through the selector stand-in, and the clock nets recover with a time constant near 170 ps. Switches of 8/0.13 um brought the extracted figure to 0.010 LSB, and to 0.009 LSB with the wider hold device.
     - The row adder_settle at five corners on the extracted netlist, 0.0078 to 0.0127 LSB (runs/adder-steering.md).
     - closed
   * - R32
     - At ff_hot the tail sat 7 mV above its saturation voltage in every steering variant, because the vcas replica put the tail drains near 0.2 V. The diode tail replica at V_DS = vtail made the slice tails carry 115 to 132 uA instead of 140 uA.
     - costs tail accuracy and headroom at ff_hot
     - The bench's tail replica is fed through a cascode at vcas, so that it sits at the slice tail's V_DS, and vcas comes from a 1.65/0.13 um diode at 140 uA. At full steer the tail keeps 70 to 99 mV above its saturation voltage (PSP vdss) at the five corners and the cascode 64 mV at ss_cold, and the slice tails carry 139.7 to 144.7 uA.
     - benches/adder_op.sp at five corners, with the vcas range that the bias generator has to hold at each corner, in runs/adder-steering.md. The bias generator of the whole interpolator puts vcas inside that range at every corner. Its tail replica feeds iref through a cascode at vcas, which works in triode, so the replica tail keeps 6 to 19 mV more margin above its saturation voltage than a slice tail at four corners and 33 mV less at ff_hot, and the slice tails carry 134 to 141 uA (benches/interpolator_op.sp, runs/interpolator-schematic.md).
     - closed on the schematic
   * - R33
     - One settling period is not enough after the largest steps of the CI order, for codes whose crossing falls early in the measured period. After a step of all seven slices or a selector that switches the active clock line, the error decays with a time constant near 100 ps, but a crossing at the start of the measured period comes only one period after the step. At ss_cold the CI form differs from a 20 ns dwell by up to 0.13 LSB (code 16), and at ss_hot code 16 is 0.83 LSB away from an 8-period window, which makes the CI form miss DNL (0.555 LSB) and corner_pair (0.957 LSB) there. Every code has settled one period later. The settling bench of the adder never saw this, because its quadrant-0 crossings fall late in the period.
     - breaks dnl and corner_pair at ss_hot, and the dwell check of R16
     - The phase bench now gives each code three periods (R36), so the rows measure settled phase and pass at ss_hot. The design itself still needs more than one period, and on the mixed view code 28 is 2.5 to 3.0 LSB away one period after the 3 to 4 step. Faster selectors shorten the recovery but make the law step-like, and selector PMOS of 16/0.13 um are the compromise chosen. A lower hold level for the off pair sources helped one direction of the seven-slice step and hurt the other, and R47 carries the remaining work.
     - runs/settling.md, phase.settle_lsb at each corner, and the one-position steps of R47.
     - closed for the bench, open for the design
   * - R34
     - The overlap capacitance of the off clock pairs couples the unused clock into the adder outputs. With seven off pairs on the unused line, the two codes of a corner pair differed by 0.25 LSB on the schematic at tt even when fully settled, and by 0.33 LSB in the CI form.
     - breaks corner_pair
     - A neutraliser on the adder outputs: for each clock net one NMOS of seven pair widths, held off with its source on VDD like an off pair, with its drain on the opposite output. Settled corner pairs fell to 0.02 to 0.04 LSB, and the settled DNL at tt from 0.28 to 0.22 LSB with the first selector size.
     - The corner_pair rows, 0.007 to 0.22 LSB at four corners on the schematic and 0.16 LSB over 30 samples (runs/interpolator-schematic.md).
     - closed on the schematic
   * - R35
     - The CI form of the phase bench on the schematic takes 12.6 s of CPU and 3978 time points at ss_cold, and the extracted adder costs 5.57 times its schematic at the same time points. That projects the extracted whole block to about 70 s against its 70 s budget, with no margin.
     - breaks the CI time limit once extracted
     - The bench starts two periods after the operating point instead of six (no code moved by more than 0.01 LSB), and 1 Tohm shunts on every node let the operating point converge and cut the iterations by 23 %. The layout must add no more parasitics per device than the adder's.
     - CI prints the CPU time and time points of the phase bench at ss_cold from the sign-off log. The mixed view and the projection for the extracted block are in runs/bench-cost.md, and R38, R41 and R46 carry the work.
     - open
   * - R36
     - The CI form of the phase bench did not measure settled phase. With one settling period, index order missed a 20 ns dwell by 0.092 to 0.830 LSB at the five corners (code 16 at ss_hot), and nominal order still by 0.071 to 0.144 LSB. Three periods agreed within 0.0072 LSB.
     - false dnl and corner_pair failures at ss_hot, and misreadings of up to 0.13 LSB elsewhere
     - Each code gets a window of three periods and the last one is measured. The bench also prints the one-period error, phase.settle_lsb, for the datasheet. Shorter windows wait for a design that settles a step within one period.
     - runs/settling.md: within 0.008 LSB of the dwell at the five corners, at VDD 1.14 V and with iref at 45 and 55 uA on the schematic, and within 0.041 LSB at ss_cold and ss_hot on the mixed view, where code 28 leaves little margin. The dnl and corner_pair rows now pass on the schematic at every corner and over 30 samples.
     - closed on the schematic and the mixed view
   * - R37
     - A code whose crossing fell just outside its measured period was scored missing, which read 14 LSB of DNL (index 28 on the mixed view, and on the schematic at VDD 1.14 V and with iref at 45 uA). Figures and the dwell comparison took the window order for the code order.
     - false failures of every phase row
     - The deck prints the first two crossings from a quarter period before the measured period, and the post script keeps the latest one up to the end of the window. A code is missing only without a crossing there. Each window prints the code index of its select lines, and every figure and comparison is taken by that index.
     - tests/test_phase_post.py: crossings 1 ps either side of each period boundary, a code without a crossing, the codes in reverse order with the same figures, and a comparison of runs in two orders.
     - closed
   * - R38
     - The extracted block does not fit the CI budget. With the adder alone extracted, the matrix grew from 602 to 2,075 equations and from 3,432 to 56,045 non-zeros, and Newton failed at the operating point at every corner, so gmin stepping, source stepping or the transient operating point took 469 to 4,341 iterations.
     - breaks the 60-minute CI limit
     - The 28 slice nets of the adder carry labels, and the phase bench sets nodesets on them, so Newton converges in 15 to 34 iterations at every corner in both forms. The transient settings were measured against a tight reference, and the cost record gives the projection for the fully extracted block and the remaining levers.
     - runs/bench-cost.md, and the phase bench cost that .ci/run prints from the sign-off log.
     - open until the block is laid out
   * - R39
     - The select drivers make before they break. A rising sel3 turns the new selector path on 141 to 162 ps before the old one turns off, which shorts I to Ibar. Behind 750 ohm the CI form at tt read DNL 0.698 and corner pair 0.428 LSB.
     - breaks dnl and corner_pair with a real driver
     - Each select driver makes an enable per selector path with a cross-coupled pair of NOR gates, and each NOR waits for the other path's NMOS-gate net, the last of that path to turn off. Each path has its own PMOS-gate and NMOS-gate nets.
     - benches/select_step.sp and the stretch row select_gap: the new path leaves its off rail 57 to 98 ps after the old path is off, for both edges of sel3 and sel4 at the five corners, where the old drivers overlapped by 229 to 349 ps. The peak input current at a quadrant change fell from 1.05 to 1.75 mA to 0.49 to 0.75 mA, and the charge from 139 to 196 fC to 50 to 53 fC (runs/interpolator-schematic.md, quadrant select drivers). Behind 750 ohm the CI form now misses the corner pair row at ss_hot, ff_cold and ff_hot (0.262 to 0.273 LSB), from index 16 alone, which follows the step where both selectors switch and all seven slices move onto the switching clock, because the clock lines float between break and make. The nominal order behind 750 ohm is unchanged.
     - closed on the schematic for the overlap, open for the 15 to 16 step behind 750 ohm
   * - R40
     - The adder cascode has no headroom hot or at low supply: 27 mV above vdss at ss_hot, 6.4 mV with iref at 55 uA and -20.5 mV at VDD 1.14 V. With iref at 55 uA the supply at ff_hot is 2.463 mA.
     - costs tail accuracy at a crossing, and supply margin
     - The slice tail is 60/0.5 um in 12 fingers and the cascode 36/0.13 um in 8, with the tail replica and mirror scaled with the tail and the vcas diode at 0.5/0.13 um, which opens a vcas window at ss_hot where there was none. A lower unit current opened more but cost the extracted adder its one-period settling (0.060 LSB at 100 uA).
     - interpolator_op and the stretch rows headroom, headroom_low_supply and headroom_iref (runs/interpolator-schematic.md, operating point): tail and cascode keep 68.0 mV at worst (ss_hot), the stack 19.7 mV at VDD 1.14 V and 49.5 mV with iref at 55 uA, both at ss_hot. With iref at 55 uA the supply at ff_hot is 2.481 mA, judged by the row supply_current_iref_high.
     - closed on the schematic
   * - R41
     - The CI count left out the adder settling bench, the adder bench and the true cost of a history run, so the interpolator's sign-off came to about 47 minutes on 2 cores against 40.
     - breaks the 60-minute CI limit
     - Every run is counted, which leaves 57 s of CPU for a settled phase run on the fully extracted block at ss_cold. The adder settling bench now uses 4-period long windows, which agree with 8 periods within 0.002 LSB at every corner, for 36 % fewer time points.
     - runs/bench-cost.md, and a .ci/run pinned to 2 cores after the layout and after the faults.
     - open until the block is laid out
   * - R42
     - A divider that just meets its 5.7 degree quadrature row adds about 0.13 LSB to the mid-code step, which takes the integration bench past 0.5 LSB of DNL at ff_cold.
     - breaks dnl in the integration bench
     - The divider is designed to 3 degrees, derived from the interpolator's worst settled DNL, and the integration bench runs at ff_cold first.
     - The divider bench reads 0.38 to 0.43 degrees at the five corners and up to 3.52 degrees over 30 samples at tt. The integration bench reads 0.278 LSB of DNL at ff_cold and 0.273 LSB at ss_cold, and over 30 samples at tt with mismatch in both blocks up to 0.490 LSB, outside CI (runs/divider-schematic.md, runs N, O and Q).
     - closed at the corners on the schematic, open for mismatch, where the margin is 0.01 LSB
   * - R43
     - The equations have no corner, temperature or supply, so they give one headroom margin where the block has 64.9 mV at ss_cold and 27.1 mV at ss_hot, and cannot refuse a sizing that leaves a device out of saturation at a corner.
     - the search cannot refuse points before simulating them
     - Device tables at the five corners come before the search, and each predicted margin is compared with interpolator_op.
     - the equations work item
     - open
   * - R44
     - The search can grow the selectors and pairs, which loads the divider's output, while its trials use ideal sources.
     - breaks the integration rows after a search
     - The trials carry the divider's output network, the input pin capacitance is bounded, and the searched sizing passes the integration bench at five corners.
     - the search work item
     - open
   * - R45
     - Judged on raw phase, a 15 ps cap on the internal step missed a tight reference by 0.054 LSB on the mixed view, half of it a delay common to every code. Every phase row is relative, so the common delay does not count.
     - forces a needless 1.5 times the cost, or hides a real error
     - Bench settings are judged per code after the common offset is removed, within 0.02 LSB of a reference with a 2 ps cap and reltol 1e-4. `phase_post.py --compare` prints both.
     - runs/bench-cost.md, transient settings. The bench now caps the step at 25 ps, within 0.0145 LSB of the reference after the offset, for 20 % fewer time points than 15 ps. Inputs without breakpoints were cheaper still, but their step error differed from window to window and read 0.016 LSB in the history run.
     - closed
   * - R46
     - The extracted cost sits in the operating point, the supply meshes and the devices. The supply meshes hold about half of the non-zeros and coupling capacitors a third, and a MOS costs about 6 us an iteration.
     - breaks the 60-minute CI limit on 2 cores
     - In order: labels and a Newton operating point (done), the settled form at the cheapest accurate settings (done), a design that settles within one period, a layout with fewer supply pieces and shielded signal tracks, the spec faults measured for their corners, and the shorter adder settling bench (done).
     - runs/bench-cost.md after each step.
     - open
   * - R47
     - One-position steps do not settle within one period. In nominal order with two periods a code, the schematic missed the 20 ns dwell by 0.053 to 0.106 LSB at four corners, at the steps where all seven slices swap (codes 20 and 27), and at ss_hot also at single-slice steps (code 28, 0.077 LSB). The error shows where the measured crossing comes about one period after the step. Each swapped slice kicks the clock lines through its pair gates, by about 12 mV for one slice and 45 mV for seven, and the lines recover through the selector's resistance with its 90 ps time constant.
     - keeps the CI form at three periods a code, a third dearer than two
     - None yet. Driver strength, a driver for each slice, the hold width and the hold level moved the seven-slice steps by up to 0.03 LSB in either direction and left the single-slice step at 0.06 to 0.09 LSB at ss_hot. Clock lines of low common-mode impedance removed the single-slice error but left the seven-slice steps and made the law step-like. The lead is thermometer steering, one slice for each position step, with clock lines whose shaping comes from a differential capacitance.
     - runs/settling.md, one-position steps in two-period windows, at the five corners and the screening at ss_hot. After the select drivers and the headroom change the largest difference is 0.040 to 0.119 LSB, still over 0.05 LSB at four corners.
     - open
   * - R48
     - With mismatch at ff_hot the divider lost a held state on a static clock. With latching pairs as narrow as the tracking pairs and 10 um clock pairs, 18 of 30 samples at ff_hot drifted over the wait of 8.4 master periods after init was released and started case 2 in the wrong polarity. The static clock difference of about 240 mV at the clock pairs leaves part of the tail in the tracking pair, which pushes against the held state, and the mismatch rows judge only tt.
     - breaks start at ff_hot with mismatch
     - Latching pairs of 12 um against tracking pairs of 8 um, and clock pairs of 30 um.
     - runs/divider-schematic.md, runs F, L, M and P. With 30 samples at each of the five corners every held state survives. The runs at corners other than tt are outside CI.
     - closed on the schematic
   * - R49
     - Init released on the running clock late in the master's transparent phase leaves the master near balance, and it can take more than three master periods to resolve. The bench releases case 3 at a fixed 0.37 of a master period, and the window that fails moves with the sizes and the mismatch. One of 120 samples at ss_hot, ss_cold, ff_cold and ff_hot misses divider.running there, and the first edges after such a release are up to 15 degrees off quadrature, which divider.quadrature_deg leaves out by starting at the eighth master period.
     - breaks start for a release on a running clock
     - None in the divider. A release sampled by the clock, as "Low-Jitter 57 GHz Clock Path with a 5-Bit Programmable Phase Interpolator" samples its reset signals (Sections III and IV), would remove the window. Wider latching pairs narrowed it, and a sweep of ten release phases at the five corners found no miss.
     - runs/divider-schematic.md, runs M and P, and divider.quadrature_start_deg in every divider run.
     - open
