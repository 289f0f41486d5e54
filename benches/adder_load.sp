* cml_adder load resistance at full steer, from VDD to each output

* Defaults for a run by hand; the corner's parameters follow and win
.param vdd=1.2 vswing=0.3
.include $ROOT/build/netlist/bench_sizes.spice

* Supplies
vdd vdd 0 {vdd}
vbias vddb 0 {vdd}

* Static clocks, clk1 steered to out_n first and clk2 at its crossing level
vclk1p clk1_p 0 {vdd}
vclk1n clk1_n 0 {vdd-vswing}
vclk2p clk2_p 0 {vdd-vswing/2}
vclk2n clk2_n 0 {vdd-vswing/2}

* Code 7, every bit on clk1
vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}

* Bias replicas
.include $ROOT/benches/adder_bias.spi
xbias vddb vtail vcas adder_bias

* Device under test
xdut clk1_p clk1_n clk2_p clk2_n sel0 sel1 sel2 vtail vcas out_p out_n vdd 0 cml_adder

.control
* Take the whole adder current through the out_n loads
op
let high = v(clk1_p)
let low = v(clk1_n)
let current_n = -1000 * i(vdd)
let load_n = 1000 * (v(vdd) - v(out_n)) / current_n
echo "load_n_ohm = $&load_n"
echo "current_n_ma = $&current_n"

* Swap the clock levels and take it through the out_p loads
alter vclk1p dc = $&low
alter vclk1n dc = $&high
op
let current_p = -1000 * i(vdd)
let load_p = 1000 * (v(vdd) - v(out_p)) / current_p
echo "load_p_ohm = $&load_p"
echo "current_p_ma = $&current_p"
.endc
