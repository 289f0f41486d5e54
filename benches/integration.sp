* cml_interpolator integration testbench, the divider driving all 32 codes in one transient

* Defaults for a run by hand; the corner's parameters follow and win
.param vdd=1.2 fin=2e9 vswing=0.3 tedge=80p cload=30f
.param iref=50u

* Master clock at twice fin, with the 40 ps transition of the divider's corners
.param clock_period={0.5/fin}
.param clock_edge=40p

* Release init two master periods after the operating point, and start the first window eight
* master periods later, when the divider has run for four output periods
.param release={2*clock_period}
.param warmup={release+8*clock_period}

* Timing, operating point and measurements
.include $ROOT/benches/phase_common.spi

* Supplies, the divider on a source of its own, so that the supply figures are the interpolator's
vdd vdd 0 {vdd}
iref vdd iref {iref}
vdd_divider vdd_divider 0 {vdd}
iref_divider vdd_divider iref_divider {iref}

* Master clock and initialisation
vclkp clk_p 0 pulse({vdd-vswing} {vdd} {clock_period-clock_edge/2} {clock_edge} {clock_edge} {clock_period/2-clock_edge} {clock_period})
vclkn clk_n 0 pulse({vdd} {vdd-vswing} {clock_period-clock_edge/2} {clock_edge} {clock_edge} {clock_period/2-clock_edge} {clock_period})
vinit init 0 pwl(0 {vdd} {release-25p} {vdd} {release+25p} 0)

* Divider, its outputs the source nodes of the measurement
* Take the reference crossing at the divider's outputs, where the interpolator's inputs are.
xdivider clk_p clk_n init iref_divider i_p_source i_n_source q_p_source q_n_source vdd_divider 0 cml_divider
* Start the divider in the state that init sets, and the interpolator's clock lines and outputs
* where that state puts them, in place of the levels that the shared nodesets give
.nodeset v(xdivider.master_p)=1.2 v(xdivider.master_n)=0.4 v(xdivider.slave_p)=1.2 v(xdivider.slave_n)=0.7
.nodeset v(xdivider.ck_p)=0.73 v(xdivider.ck_n)=0.97 v(i_p)=1.2 v(i_n)=0.83 v(q_p)=1.2 v(q_n)=0.83
.nodeset v(xdut.clk1_p)=1.2 v(xdut.clk1_n)=0.83 v(xdut.clk2_p)=1.2 v(xdut.clk2_n)=0.83
.nodeset v(xdut.adder_p)=1.2 v(xdut.adder_n)=0.83 v(xdut.stage1_p)=1.2 v(xdut.stage1_n)=0.7 v(out_p)=1.2 v(out_n)=0.67

* Wiring between the blocks
cip i_p_source 0 {cload}
cin i_n_source 0 {cload}
cqp q_p_source 0 {cload}
cqn q_n_source 0 {cload}
vip_wire i_p_source i_p 0
vin_wire i_n_source i_n 0
vqp_wire q_p_source q_p 0
vqn_wire q_n_source q_n 0

* Select lines, one code index per window
.include $ROOT/benches/phase_codes.spi

* Device under test and its loads
xdut i_p i_n q_p q_n sel0 sel1 sel2 sel3 sel4 iref out_p out_n vdd 0 cml_interpolator
cop out_p 0 {cload}
con out_n 0 {cload}

* Report the CPU time
.control
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
