* cml_adder settling bench, quadrant 0 in 2-period and in 4-period windows on held bias

* Defaults for a run by hand; the corner's parameters follow and win
.param vdd=1.2 fin=2e9 vswing=0.3 tedge=80p cload=30f
.include $ROOT/build/netlist/bench_sizes.spice

* Timing: settle, then the eight codes in short windows, then the same codes in long windows
* Measure the last cycle of every window. The short form is the one that the phase bench could
* take once a step settles within one period. Four periods in the long form agree with eight
* within 0.002 LSB at every corner on the extracted adder, for 36 % fewer time points.
.param period={1/fin}
.param settle={6/fin}
.param short={2/fin}
.param long={4/fin}
.param late={settle+8*short}
.param slew=30p
.param maxstep=15p
.csparam period={period}
.csparam settle={settle}
.csparam short={short}
.csparam long={long}
.csparam maxstep={maxstep}

* Selector stand-in, as in the adder bench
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

* Codes 7 down to 0 in the short windows, then again in the long windows
vsel0 sel0 0 pwl(0 {vdd}
+ {settle+1*short} {vdd} {settle+1*short+slew} 0
+ {settle+2*short} 0 {settle+2*short+slew} {vdd}
+ {settle+3*short} {vdd} {settle+3*short+slew} 0
+ {settle+4*short} 0 {settle+4*short+slew} {vdd}
+ {settle+5*short} {vdd} {settle+5*short+slew} 0
+ {settle+6*short} 0 {settle+6*short+slew} {vdd}
+ {settle+7*short} {vdd} {settle+7*short+slew} 0
+ {late} 0 {late+slew} {vdd}
+ {late+1*long} {vdd} {late+1*long+slew} 0
+ {late+2*long} 0 {late+2*long+slew} {vdd}
+ {late+3*long} {vdd} {late+3*long+slew} 0
+ {late+4*long} 0 {late+4*long+slew} {vdd}
+ {late+5*long} {vdd} {late+5*long+slew} 0
+ {late+6*long} 0 {late+6*long+slew} {vdd}
+ {late+7*long} {vdd} {late+7*long+slew} 0)
vsel1 sel1 0 pwl(0 {vdd}
+ {settle+2*short} {vdd} {settle+2*short+slew} 0
+ {settle+4*short} 0 {settle+4*short+slew} {vdd}
+ {settle+6*short} {vdd} {settle+6*short+slew} 0
+ {late} 0 {late+slew} {vdd}
+ {late+2*long} {vdd} {late+2*long+slew} 0
+ {late+4*long} 0 {late+4*long+slew} {vdd}
+ {late+6*long} {vdd} {late+6*long+slew} 0)
vsel2 sel2 0 pwl(0 {vdd}
+ {settle+4*short} {vdd} {settle+4*short+slew} 0
+ {late} 0 {late+slew} {vdd}
+ {late+4*long} {vdd} {late+4*long+slew} 0)

* Bias replicas, copied onto the adder by ideal sources
* Meter the vcas source, whose charge at each code step is a figure of the bench.
.include $ROOT/benches/adder_bias.spi
xbias vddb vtail_replica vcas_replica adder_bias
evtail vtail 0 vtail_replica 0 1
evcas vcas_held 0 vcas_replica 0 1
vcasmeter vcas_held vcas 0

* Device under test and its loads
xdut clk1_p clk1_n clk2_p clk2_n sel0 sel1 sel2 vtail vcas out_p out_n vdd 0 cml_adder
cop out_p 0 {cload}
con out_n 0 {cload}

.control
let tstop = settle + 8*short + 8*long
tran 5p $&tstop 0 $&maxstep
let vref = v(i_p) - v(i_n)
let vout = v(out_p) - v(out_n)
let vcas_current = i(vcasmeter)

* Measure the last cycle of each short window
let k = 0
while k < 8
  let start = settle + (k+1)*short - period
  let early = start - period/4
  set name = tref_short_$&k
  meas tran $name when vref=0 rise=1 td=$&early
  set name = tout_short_$&k
  meas tran $name when vout=0 rise=1 td=$&start
  let k = k + 1
end

* Measure the last cycle of each long window
let k = 0
while k < 8
  let start = settle + 8*short + (k+1)*long - period
  let early = start - period/4
  set name = tref_long_$&k
  meas tran $name when vref=0 rise=1 td=$&early
  set name = tout_long_$&k
  meas tran $name when vout=0 rise=1 td=$&start
  let k = k + 1
end

* Write the vcas current for the step charges
wrdata vcas_current.dat vcas_current
echo "windows = 8"
echo "period_s = $&period"
echo "settle_s = $&settle"
echo "short_window_s = $&short"
echo "long_window_s = $&long"

* Report the cost of the run
rusage all
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
