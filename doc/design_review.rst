Design review
=============

This table keeps the findings against the interpolator and divider plan, the change that each one caused, and the test or run that covers it. A finding is closed when its covering part is built and the test or run has passed. It is open while that part is not built yet, and the pending list in signoff/pending then still holds the part. Runs named here are reported under runs/.

Findings R1 to R17 come from the first review of the plan and the check runs after it. R18 and R19 come from a second review that read the plan and the specification without simulating. R20 comes from the first extracted runs of the adder.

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
     - Adder sweep of the selector stand-in at five corners in runs/adder.md. The sweep with the real selector and buffer is not run yet.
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
     - cap_cmim on both bias nets inside cml_adder, 28 by 28 um (1.06 pF at the low corner) on vtail and 63 by 32 um (2.7 pF) on vcas. vcas carries more, because the extracted gate charge of the cascodes was two to three times the planned 7 fC (R20).
     - tests/test_generators.py checks both capacitors. The dwell comparison of R16 on the whole interpolator is not run yet.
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
     - .ci/run prints both. The extracted adder bench alone takes 80 to 89 s of CPU at ss_cold (runs/adder.md), against a budget of 45 s for the whole phase bench, so the budget does not hold yet. A CI run pinned to two cores has not been made.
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
     - The selectors are not built yet.
     - open
   * - R16
     - Decoupled bias nets recover slowly, so the one-period bench may compare two unsettled states.
     - breaks corner_pair
     - The CI bench is checked against a 20 ns dwell per code at ss_cold.
     - On the extracted adder alone at ss_cold the one-period bench and the 20 ns dwell differ by 0.065 LSB at code 5 (runs/adder.md), which misses the 0.05 LSB criterion (R20). The whole interpolator is not built yet.
     - open
   * - R17
     - A 5 ps tran step also caps the internal step at 5 ps, which doubles the bench time.
     - breaks the CI time limit
     - The bench gives an explicit maximum step. On the extracted adder at tt a 20 ps cap moved code 7 by 0.0204 LSB against a 2 ps cap, which misses the 0.02 LSB target, so the bench caps the step at 10 ps (0.0059 LSB). That costs about a third more CPU time than 20 ps.
     - runs/adder.md for the adder. The run on the extracted whole interpolator is not made yet.
     - open
   * - R18
     - The divider is signed off into 30 fF, but the passive selector makes it drive the adder's gates through its own output resistance. A 750 ohm divider output in series with the selector raises the adder input time constant from about 90 to 190 ps and drops the 2 GHz swing at the adder, so each block can pass its rows while the pair fails.
     - breaks swing and dnl of the pair
     - Before the whole interpolator is laid out, the integration bench (divider driving the interpolator) runs at every corner and fails CI on the locked DNL, INL and swing limits. The divider bench loads each output with the interpolator's input network instead of a bare 30 fF.
     - The adder sweep in runs/adder.md shows the effect on the adder alone: raising the stand-in resistance from 400 to 800 ohm at ff_hot drops the worst-code swing from 143 to 80 mV. The integration bench is not built yet.
     - open
   * - R19
     - The AC-coupled clock lets the divider lose its initialised state before the clock starts. With a static clock and the coupling settled, both clock-pair gates sit at the re-bias level, so the tracking and latching pairs of each latch carry half the tail current and the two latches form a free-running ring once init is released. I and Q then lock in either of two phases 180 degrees apart, and divider.running and divider.quadrature_deg accept both.
     - breaks start
     - The clock reaches the clock pairs through a DC level shift (a resistor drop bypassed by cap_cmim), so that a static clock holds the latches. The divider bench also requires the same I polarity against the clock for several waits between init release and clock start.
     - The divider bench, not built yet. The locked start rows stay pending until then.
     - open
   * - R20
     - The switch and bias plan for the cascode gates did not hold after extraction. With the switch PMOS body at VDD and its source at vcas, the PMOS barely turned on, and with 1.1 pF on vcas the net fell by up to 150 mV when the codes stepped every nanosecond. At ss_cold the bit-2 cascodes then left the tails without a path for about 0.5 ns after the code 4 to 3 step, and the window's supply current fell to 0.46 mA.
     - breaks dnl, swing, supply_current
     - The vcas-side switch PMOS sits in its own n-well on vcas and is 8/0.13 um, its pull-down is 1/0.5 um, so the incoming cascode turns on before the outgoing one turns off, and vcas carries 2.7 pF. The tail current still falls by about 11 % over the eight codes of the CI form at tt, because the bench's 140 uA replica restores vcas more slowly than the codes step. The bias generator therefore needs a vcas output that replaces the switching charge within one code window.
     - Extracted adder figures in runs/adder.md. The bias generator and the dwell comparison of the whole interpolator are not built yet.
     - open
