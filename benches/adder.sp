* cml_adder testbench, the eight codes of quadrant 0 in one transient

* Defaults for a run by hand; the corner's parameters follow and win
.param vdd=1.2 fin=2e9 vswing=0.3 tedge=80p cload=30f
.include $ROOT/build/netlist/bench_sizes.spice

* Timing: settle, then per code one settling cycle and one measured cycle
* A longer window (window=20n) dwells on each code and measures its last cycle
.param period={1/fin}
.param settle={6/fin}
.param window={2/fin}
.param slew=30p
* Cap the internal step at 15 ps, which moves no code of the extracted adder by more than
* 0.02 LSB against a 2 ps cap
.param maxstep=15p
.csparam period={period}
.csparam settle={settle}
.csparam window={window}
.csparam maxstep={maxstep}

* Selector stand-in, 100 ps before the pair gates add theirs
.param rsel=400 csel=250f

* Supplies
vdd vdd 0 {vdd}
vbias vddb 0 {vdd}

* Quadrature inputs, I rising at every period and Q a quarter period later
vip i_p 0 pulse({vdd-vswing} {vdd} {period-tedge/2} {tedge} {tedge} {period/2-tedge} {period})
vin i_n 0 pulse({vdd} {vdd-vswing} {period-tedge/2} {tedge} {tedge} {period/2-tedge} {period})
vqp q_p 0 pulse({vdd-vswing} {vdd} {1.25*period-tedge/2} {tedge} {tedge} {period/2-tedge} {period})
vqn q_n 0 pulse({vdd} {vdd-vswing} {1.25*period-tedge/2} {tedge} {tedge} {period/2-tedge} {period})

* Quadrant 0: clk1 is I and clk2 is Q, each through the selector stand-in
r1p i_p clk1_p {rsel}
c1p clk1_p 0 {csel}
r1n i_n clk1_n {rsel}
c1n clk1_n 0 {csel}
r2p q_p clk2_p {rsel}
c2p clk2_p 0 {csel}
r2n q_n clk2_n {rsel}
c2n clk2_n 0 {csel}

* Codes 7 down to 0, positions 0 to 7, one per window
vsel0 sel0 0 pwl(0 {vdd}
+ {settle+1*window} {vdd} {settle+1*window+slew} 0
+ {settle+2*window} 0 {settle+2*window+slew} {vdd}
+ {settle+3*window} {vdd} {settle+3*window+slew} 0
+ {settle+4*window} 0 {settle+4*window+slew} {vdd}
+ {settle+5*window} {vdd} {settle+5*window+slew} 0
+ {settle+6*window} 0 {settle+6*window+slew} {vdd}
+ {settle+7*window} {vdd} {settle+7*window+slew} 0)
vsel1 sel1 0 pwl(0 {vdd}
+ {settle+2*window} {vdd} {settle+2*window+slew} 0
+ {settle+4*window} 0 {settle+4*window+slew} {vdd}
+ {settle+6*window} {vdd} {settle+6*window+slew} 0)
vsel2 sel2 0 pwl(0 {vdd}
+ {settle+4*window} {vdd} {settle+4*window+slew} 0)

* Bias replicas
.include $ROOT/benches/adder_bias.spi
xbias vddb vtail vcas adder_bias

* Device under test and its loads
xdut clk1_p clk1_n clk2_p clk2_n sel0 sel1 sel2 vtail vcas out_p out_n vdd 0 cml_adder
cop out_p 0 {cload}
con out_n 0 {cload}

.control
let tstop = settle + 8*window
tran 5p $&tstop 0 $&maxstep
let vref = v(i_p) - v(i_n)
let vout = v(out_p) - v(out_n)
let isupply = -i(vdd)

* Measure the last cycle of each window
let k = 0
while k < 8
  let start = settle + (k+1)*window - period
  let stop = start + period
  let early = start - period/4
  set name = tref_$&k
  meas tran $name when vref=0 rise=1 td=$&early
  set name = tout_$&k
  meas tran $name when vout=0 rise=1 td=$&start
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
echo "windows = 8"
echo "period_s = $&period"

* Report the cost of the run for CI
rusage all
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
