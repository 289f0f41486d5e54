* Timing, operating point and measurements of the phase and integration testbenches
* The including deck defines the supply, the inputs from the nodes i_p_source and i_n_source,
* the select lines, the interpolator xdut and the time warmup that its inputs need before the
* first window.

* Timing: settle, then per code two settling periods and one measured period
* Give every code three periods, because a step that switches the selector carrying the active
* clock, or swaps every slice, is still settling a period after it. Two periods read up to
* 0.83 LSB off a 20 ns dwell at ss_hot. A longer window (window=20n) dwells on each code.
* history=1 sweeps the 32 codes twice in nominal order, for the history figures, and nominal=1
* once, with no step larger than one position.
.param history=0 nominal=0
.param period={1/fin}
* Start the CI form two periods after the operating point, which moved no code at ss_cold by
* more than 0.01 LSB against six. Give the history form 40 periods, because the bias nets take
* about 4 ns to reach their clocked level and the first sweep would otherwise carry that drift.
.param settle={warmup + (history ? 40/fin : 2/fin)}
.param window={3/fin}
.param slew=30p
* Cap the internal step at 25 ps, which kept every code of the mixed view within 0.015 LSB of a
* 2 ps reference once their common offset is removed, where 30 ps missed by 0.026 LSB
.param maxstep=25p
.csparam period={period}
.csparam settle={settle}
.csparam window={window}
.csparam maxstep={maxstep}
.csparam history={history}
.csparam nominal={nominal}
.csparam windows={history ? 64 : 32}

* Start the operating point near its solution for index 0 or 7 with I and Q low, because from
* zero the bias loop carries no current and the gmin and source stepping of some mismatch
* samples fail. Shunt every node with 1 Gohm, because gate-only nets such as the selector
* outputs float while the Newton steps pass through states with the gates off. With the 60 um
* slice tails 1 Tohm left some runs to the transient operating point and two with none. The
* shunts draw at most 1.2 nA a node.
.options rshunt=1e9
.nodeset v(iref)=0.4 v(xdut.vcas)=0.8 v(xdut.vbuf)=0.42
.nodeset v(xdut.clk1_p)=0.9 v(xdut.clk1_n)=1.2 v(xdut.clk2_p)=0.9 v(xdut.clk2_n)=1.2
.nodeset v(xdut.adder_p)=0.83 v(xdut.adder_n)=1.2 v(xdut.stage1_p)=0.7 v(xdut.stage1_n)=1.2
.nodeset v(out_p)=0.67 v(out_n)=1.2
.nodeset v(xdut.straight3_pgate)=0 v(xdut.straight3_ngate)=1.2 v(xdut.cross3_pgate)=1.2 v(xdut.cross3_ngate)=0 v(xdut.straight4_pgate)=0 v(xdut.straight4_ngate)=1.2 v(xdut.cross4_pgate)=1.2 v(xdut.cross4_ngate)=0

* Start the slices of an extracted adder near their operating point, because from 0 V Newton
* fails there. Start both pair sources at the level of the on pair, which converged at index 0
* and index 7 at every corner, where 1.2 V on the held source did not. The names are the labels
* of the adder layout. The schematic has no nets of these names, so ngspice warns and skips them
* there, and converges without them. Keep the values plain numbers, because ngspice refuses a
* substituted expression on a net that it skips.
.nodeset v(xdut.xadder.xslice0_0_tail)=0.24 v(xdut.xadder.xslice0_0_cascode)=0.52 v(xdut.xadder.xslice0_0_source1)=0.6 v(xdut.xadder.xslice0_0_source2)=0.6
.nodeset v(xdut.xadder.xslice1_0_tail)=0.24 v(xdut.xadder.xslice1_0_cascode)=0.52 v(xdut.xadder.xslice1_0_source1)=0.6 v(xdut.xadder.xslice1_0_source2)=0.6
.nodeset v(xdut.xadder.xslice1_1_tail)=0.24 v(xdut.xadder.xslice1_1_cascode)=0.52 v(xdut.xadder.xslice1_1_source1)=0.6 v(xdut.xadder.xslice1_1_source2)=0.6
.nodeset v(xdut.xadder.xslice2_0_tail)=0.24 v(xdut.xadder.xslice2_0_cascode)=0.52 v(xdut.xadder.xslice2_0_source1)=0.6 v(xdut.xadder.xslice2_0_source2)=0.6
.nodeset v(xdut.xadder.xslice2_1_tail)=0.24 v(xdut.xadder.xslice2_1_cascode)=0.52 v(xdut.xadder.xslice2_1_source1)=0.6 v(xdut.xadder.xslice2_1_source2)=0.6
.nodeset v(xdut.xadder.xslice2_2_tail)=0.24 v(xdut.xadder.xslice2_2_cascode)=0.52 v(xdut.xadder.xslice2_2_source1)=0.6 v(xdut.xadder.xslice2_2_source2)=0.6
.nodeset v(xdut.xadder.xslice2_3_tail)=0.24 v(xdut.xadder.xslice2_3_cascode)=0.52 v(xdut.xadder.xslice2_3_source1)=0.6 v(xdut.xadder.xslice2_3_source2)=0.6

.control
let tstop = settle + windows*window
tran 5p $&tstop 0 $&maxstep
let vref = v(i_p_source) - v(i_n_source)
let vout = v(out_p) - v(out_n)
let isupply = -i(vdd)

* Measure each window
* Search the last crossings from a quarter period before the measured period, and take the
* latest one up to the end of the window in the post script, so that a crossing next to either
* boundary of the period is kept. Search the settling crossings the same way up to the end of
* the second period. meas skips a crossing between td and the next time point, so never start a
* search on a boundary.
let code = (v(sel0) + 2*v(sel1) + 4*v(sel2) + 8*v(sel3) + 16*v(sel4))/v(vdd)
let k = 0
while k < windows
  let begin = settle + k*window
  let middle = begin + window/2
  let start = begin + window - period
  let stop = start + period
  let search = start - period/4
  let early = begin + 3*period/4
  set name = code_$&k
  meas tran $name find code at=$&middle
  set name = tref_$&k
  meas tran $name when vref=0 rise=1 td=$&search
  set name = tout_$&k
  meas tran $name when vout=0 rise=1 td=$&search
  set name = tout2_$&k
  meas tran $name when vout=0 rise=2 td=$&search
  set name = tfall_$&k
  meas tran $name when vout=0 fall=1 td=$&search
  set name = tfall2_$&k
  meas tran $name when vout=0 fall=2 td=$&search
  set name = tearly_$&k
  meas tran $name when vout=0 rise=1 td=$&early
  set name = tearly2_$&k
  meas tran $name when vout=0 rise=2 td=$&early
  set name = maxp_$&k
  meas tran $name max v(out_p) from=$&start to=$&stop
  set name = minp_$&k
  meas tran $name min v(out_p) from=$&start to=$&stop
  set name = maxn_$&k
  meas tran $name max v(out_n) from=$&start to=$&stop
  set name = minn_$&k
  meas tran $name min v(out_n) from=$&start to=$&stop
  set name = supply_$&k
  meas tran $name avg isupply from=$&start to=$&stop
  let k = k + 1
end

* Write the waveforms for the FFT phases
set wr_singlescale
set wr_vecnames
wrdata phase_wave.dat vout vref
echo "windows = $&windows"
echo "period_s = $&period"
echo "window_s = $&window"
echo "settle_s = $&settle"
echo "history = $&history"
echo "nominal = $&nominal"

* Report the cost of the run
rusage all
.endc
