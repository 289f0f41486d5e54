* cml_divider start-up and quadrature testbench, into the interpolator's inputs

* Defaults for a run by hand; the corner's parameters follow and win
.param vdd=1.2 fclk=4e9 vswing=0.3 tedge=40p cload=30f
.param iref=50u

* Timing of the four cases
* Cases 0 to 2 hold the clock static with init high, release init, and start the clock after a
* wait of 0.3, 2.6 and 8.4 master periods. Case 3 runs the clock with init high and releases
* init at release_phase of a master period after a rising edge of clk_p. Every case starts the
* clock on a rising edge of clk_p and stops it halfway through a low phase, where the gating
* leaves no glitch. Case 1 runs one master period longer than the others, so that the clock
* stops with I low and init must flip the held master for case 2.
.param period={1/fclk}
.param hold={4*period}
.param run={12*period}
.param edge_init=50p
.param wait0={0.3*period} wait1={2.6*period} wait2={8.4*period}
.param start0={hold+1*period}
.param release0={start0-wait0}
.param end0={start0+run-period/4}
.param start1={end0+period/4+hold+3*period}
.param release1={start1-wait1}
.param end1={start1+run+period-period/4}
.param start2={end1+period/4+hold+9*period}
.param release2={start2-wait2}
.param end2={start2+run-period/4}
.param start3={end2+period/4+period}
.param release_phase=0.37
.param release3={start3+(8+release_phase)*period}
.param end3={release3+14*period}
* Cap the internal step at 10 ps, which moved the quadrature error at tt and ff_cold by at most
* 0.01 degrees against 2 ps
.param maxstep=10p
.csparam period={period}
.csparam level={vdd-vswing/2}
.csparam start0={start0}
.csparam start1={start1}
.csparam start2={start2}
.csparam start3={start3}
.csparam release0={release0}
.csparam release1={release1}
.csparam release2={release2}
.csparam release3={release3}
.csparam end0={end0}
.csparam end1={end1}
.csparam end2={end2}
.csparam end3={end3}
.csparam maxstep={maxstep}

* Supplies, the divider metered on its own
vdd vdd 0 {vdd}
vdd_divider vdd_divider 0 {vdd}
iref_divider vdd_divider iref_divider {iref}
iref vdd iref {iref}

* Master clock, gated
* Multiply a free-running clock by an enable that changes only in the middle of a low phase, so
* that every case starts on a full rising edge at a known time.
vpulse pulse 0 pulse(0 1 {period-tedge/2} {tedge} {tedge} {period/2-tedge} {period})
venable enable 0 pwl(0 0 {start0-period/4} 0 {start0-period/4+1p} 1 {end0} 1 {end0+1p} 0
+ {start1-period/4} 0 {start1-period/4+1p} 1 {end1} 1 {end1+1p} 0
+ {start2-period/4} 0 {start2-period/4+1p} 1 {end2} 1 {end2+1p} 0
+ {start3-period/4} 0 {start3-period/4+1p} 1)
bclkp clk_p 0 v = {vdd-vswing} + {vswing}*v(enable)*v(pulse)
bclkn clk_n 0 v = {vdd} - {vswing}*v(enable)*v(pulse)

* Initialisation, high from the operating point and again at the start of each case
vinit init 0 pwl(0 {vdd} {release0-edge_init/2} {vdd} {release0+edge_init/2} 0
+ {end0+period/4-edge_init/2} 0 {end0+period/4+edge_init/2} {vdd} {release1-edge_init/2} {vdd} {release1+edge_init/2} 0
+ {end1+period/4-edge_init/2} 0 {end1+period/4+edge_init/2} {vdd} {release2-edge_init/2} {vdd} {release2+edge_init/2} 0
+ {end2+period/4-edge_init/2} 0 {end2+period/4+edge_init/2} {vdd} {release3-edge_init/2} {vdd} {release3+edge_init/2} 0)

* Divider
xdut clk_p clk_n init iref_divider i_p i_n q_p q_n vdd_divider 0 cml_divider

* Load of each output, the wiring and the interpolator's input network
* Hold code 4 in quadrant 0, which puts four slices on I and three on Q, the nearest to equal
* loads on the two pairs.
cip i_p 0 {cload}
cin i_n 0 {cload}
cqp q_p 0 {cload}
cqn q_n 0 {cload}
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 {vdd}
vsel3 sel3 0 0
vsel4 sel4 0 0
xload i_p i_n q_p q_n sel0 sel1 sel2 sel3 sel4 iref out_p out_n vdd 0 cml_interpolator
cop out_p 0 {cload}
con out_n 0 {cload}

* Operating point
* Start the interpolator near its solution, as the phase testbench does, and the divider in the
* state that init sets. Shunt every node with 1 Gohm for the gate-only nets. Start the slices of
* the adder at the level of the on pair too, because without them one mismatch sample at ss_hot
* found no operating point.
.options rshunt=1e9
.nodeset v(xload.xadder.xslice0_0.tail)=0.24 v(xload.xadder.xslice0_0.cascode)=0.52 v(xload.xadder.xslice0_0.source1)=0.6 v(xload.xadder.xslice0_0.source2)=0.6
.nodeset v(xload.xadder.xslice1_0.tail)=0.24 v(xload.xadder.xslice1_0.cascode)=0.52 v(xload.xadder.xslice1_0.source1)=0.6 v(xload.xadder.xslice1_0.source2)=0.6
.nodeset v(xload.xadder.xslice1_1.tail)=0.24 v(xload.xadder.xslice1_1.cascode)=0.52 v(xload.xadder.xslice1_1.source1)=0.6 v(xload.xadder.xslice1_1.source2)=0.6
.nodeset v(xload.xadder.xslice2_0.tail)=0.24 v(xload.xadder.xslice2_0.cascode)=0.52 v(xload.xadder.xslice2_0.source1)=0.6 v(xload.xadder.xslice2_0.source2)=0.6
.nodeset v(xload.xadder.xslice2_1.tail)=0.24 v(xload.xadder.xslice2_1.cascode)=0.52 v(xload.xadder.xslice2_1.source1)=0.6 v(xload.xadder.xslice2_1.source2)=0.6
.nodeset v(xload.xadder.xslice2_2.tail)=0.24 v(xload.xadder.xslice2_2.cascode)=0.52 v(xload.xadder.xslice2_2.source1)=0.6 v(xload.xadder.xslice2_2.source2)=0.6
.nodeset v(xload.xadder.xslice2_3.tail)=0.24 v(xload.xadder.xslice2_3.cascode)=0.52 v(xload.xadder.xslice2_3.source1)=0.6 v(xload.xadder.xslice2_3.source2)=0.6
.nodeset v(xdut.master_p)=1.2 v(xdut.master_n)=0.4 v(xdut.slave_p)=1.2 v(xdut.slave_n)=0.7
.nodeset v(xdut.ck_p)=0.73 v(xdut.ck_n)=0.97 v(i_p)=1.2 v(i_n)=0.83 v(q_p)=1.2 v(q_n)=0.83
.nodeset v(iref)=0.4 v(xload.vcas)=0.8 v(xload.vbuf)=0.42
.nodeset v(xload.clk1_p)=1.2 v(xload.clk1_n)=0.83 v(xload.clk2_p)=1.2 v(xload.clk2_n)=0.83
.nodeset v(xload.adder_p)=1.2 v(xload.adder_n)=0.83 v(xload.stage1_p)=1.2 v(xload.stage1_n)=0.7
.nodeset v(out_p)=1.2 v(out_n)=0.67
.nodeset v(xload.straight3_pgate)=0 v(xload.straight3_ngate)=1.2 v(xload.cross3_pgate)=1.2 v(xload.cross3_ngate)=0 v(xload.straight4_pgate)=0 v(xload.straight4_ngate)=1.2 v(xload.cross4_pgate)=1.2 v(xload.cross4_ngate)=0

.control
tran 5p $&end3 0 $&maxstep
let clk = v(clk_p) - v(clk_n)
let isupply = -i(vdd_divider)

* Print the cases
* Judge the quadrature from the eighth master period after the later event, once a release on the
* running clock has resolved. The post script also prints it from the fourth, the start of the
* running check.
echo "period_s = $&period"
echo "level_v = $&level"
echo "steady_periods = 7"
echo "segments = 4"
let k = 0
while k < 4
  if k < 3
    echo "kind_$&k = 1"
  else
    echo "kind_$&k = 2"
  end
  let k = k + 1
end
echo "release_0 = $&release0"
echo "release_1 = $&release1"
echo "release_2 = $&release2"
echo "release_3 = $&release3"
echo "start_0 = $&start0"
echo "start_1 = $&start1"
echo "start_2 = $&start2"
echo "start_3 = $&start3"
echo "end_0 = $&end0"
echo "end_1 = $&end1"
echo "end_2 = $&end2"
echo "end_3 = $&end3"

* Measure the supply of the divider over the last case, reference included
let from = release3 + 4*period
meas tran supply_a avg isupply from=$&from to=$&end3
let supply = 1000*supply_a
echo "supply_ma = $&supply"

* Write the waveforms for the post script
set wr_singlescale
set wr_vecnames
wrdata divider_wave.dat clk init i_p i_n q_p q_n

* Report the cost of the run
rusage all
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
