* cml_interpolator phase testbench, all 32 codes in one transient

* Defaults for a run by hand; the corner's parameters follow and win
.param vdd=1.2 fin=2e9 vswing=0.3 tedge=80p cload=30f
.param iref=50u

* Start the first window right after the operating point
.param warmup=0

* Timing, operating point and measurements
.include $ROOT/benches/phase_common.spi

* Supply, metering the bias reference too
vdd vdd 0 {vdd}
iref vdd iref {iref}

* Quadrature inputs, I rising at every period and Q a quarter period later
* Keep PULSE sources, whose corners put time points at the same place in every period. Inputs
* without breakpoints cost fewer time points, but their step error then differs from window to
* window, which read 0.016 LSB in the history run at a 12 ps cap against 0.003 LSB here.
vip i_p_source 0 pulse({vdd-vswing} {vdd} {period-tedge/2} {tedge} {tedge} {period/2-tedge} {period})
vin i_n_source 0 pulse({vdd} {vdd-vswing} {period-tedge/2} {tedge} {tedge} {period/2-tedge} {period})
vqp q_p_source 0 pulse({vdd-vswing} {vdd} {1.25*period-tedge/2} {tedge} {tedge} {period/2-tedge} {period})
vqn q_n_source 0 pulse({vdd} {vdd-vswing} {1.25*period-tedge/2} {tedge} {tedge} {period/2-tedge} {period})

* Source resistance
* Set rsource to drive each input through a resistor, a stand-in for the divider's output. The
* sign-off runs keep the ideal sources of the specification.
.param rsource=0
.if (rsource > 0)
rip i_p_source i_p {rsource}
rin i_n_source i_n {rsource}
rqp q_p_source q_p {rsource}
rqn q_n_source q_n {rsource}
.else
vip_wire i_p_source i_p 0
vin_wire i_n_source i_n 0
vqp_wire q_p_source q_p 0
vqn_wire q_n_source q_n 0
.endif

* Select lines, one code index per window
.include $ROOT/benches/phase_codes.spi

* Device under test and its loads
xdut i_p i_n q_p q_n sel0 sel1 sel2 sel3 sel4 iref out_p out_n vdd 0 cml_interpolator
cop out_p 0 {cload}
con out_n 0 {cload}

* Report the CPU time for CI
.control
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
