* cml_interpolator select-step bench, sel3 and sel4 stepped on static inputs

* Defaults for a run by hand; the corner's parameters follow and win
.param vdd=1.2 vswing=0.3 cload=30f
.param iref=50u

* Timing: settle, then four select edges, one window each
* Step sel3 up and down, then sel4 up and down. Each window lasts about seven time constants of the
* pins behind 750 ohm, so every edge starts from rest.
.param settle=2n
.param window=2n
.param slew=30p
* Cap the internal step at 2 ps, because the gaps are read from gate edges a few tens of ps apart
.param maxstep=2p
.csparam settle={settle}
.csparam window={window}
.csparam maxstep={maxstep}
.csparam supply={vdd}

* Supply and reference
vdd vdd 0 {vdd}
iref vdd iref {iref}

* Static inputs, each pair at its full swing
* The positive input of each pair sits at vdd, so during an overlap its source delivers the current
* that flows through the selector into the negative input.
vip i_p_source 0 {vdd}
vin i_n_source 0 {vdd-vswing}
vqp q_p_source 0 {vdd}
vqn q_n_source 0 {vdd-vswing}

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

* Code 4, four slices on clk1 and three on clk2
* Hold a code that gives both selectors a share of the slices, so that each input pair carries the
* on-pair gate load that a quadrant change meets in use, and neither selector switches an idle clock.
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 {vdd}

* Quadrant changes: sel3 up, sel3 down, sel4 up, sel4 down
vsel3 sel3 0 pwl(0 0 {settle} 0 {settle+slew} {vdd} {settle+window} {vdd} {settle+window+slew} 0)
vsel4 sel4 0 pwl(0 0 {settle+2*window} 0 {settle+2*window+slew} {vdd} {settle+3*window} {vdd} {settle+3*window+slew} 0)

* Start the operating point near its solution, as in the phase bench, here with clk1 and clk2 high
.options rshunt=1e9
.nodeset v(iref)=0.4 v(xdut.vcas)=0.8 v(xdut.vbuf)=0.42
.nodeset v(xdut.clk1_p)=1.2 v(xdut.clk1_n)=0.9 v(xdut.clk2_p)=1.2 v(xdut.clk2_n)=0.9
.nodeset v(xdut.adder_p)=1.2 v(xdut.adder_n)=0.83 v(xdut.stage1_p)=1.2 v(xdut.stage1_n)=0.7
.nodeset v(out_p)=1.2 v(out_n)=0.67
.nodeset v(xdut.straight3_pgate)=0 v(xdut.straight3_ngate)=1.2 v(xdut.cross3_pgate)=1.2 v(xdut.cross3_ngate)=0
.nodeset v(xdut.straight4_pgate)=0 v(xdut.straight4_ngate)=1.2 v(xdut.cross4_pgate)=1.2 v(xdut.cross4_ngate)=0

* Device under test and its loads
xdut i_p i_n q_p q_n sel0 sel1 sel2 sel3 sel4 iref out_p out_n vdd 0 cml_interpolator
cop out_p 0 {cload}
con out_n 0 {cload}

.control
let tstop = settle + 4*window
tran 1p $&tstop 0 $&maxstep

* Name the waveforms of the post script
* The post script reads the gap of each edge from the gate nets of the two paths. It takes the peak
* input current as the largest |current| of either source of the switching pair within the window,
* and the charge as the trapezoidal integral of the current that the pair's source at vdd delivers,
* from the select edge to the end of the window, less the mean current of the quarter window before
* the edge.
let straight3_pgate = v(xdut.straight3_pgate)
let straight3_ngate = v(xdut.straight3_ngate)
let cross3_pgate = v(xdut.cross3_pgate)
let cross3_ngate = v(xdut.cross3_ngate)
let straight4_pgate = v(xdut.straight4_pgate)
let straight4_ngate = v(xdut.straight4_ngate)
let cross4_pgate = v(xdut.cross4_pgate)
let cross4_ngate = v(xdut.cross4_ngate)
let i_p_current = -i(vip)
let i_n_current = -i(vin)
let q_p_current = -i(vqp)
let q_n_current = -i(vqn)
let i_pins = v(i_p) - v(i_n)
let q_pins = v(q_p) - v(q_n)

* Write the waveforms
set wr_singlescale
set wr_vecnames
wrdata select_wave.dat straight3_pgate straight3_ngate cross3_pgate cross3_ngate straight4_pgate straight4_ngate cross4_pgate cross4_ngate i_p_current i_n_current q_p_current q_n_current i_pins q_pins
echo "edges = 4"
echo "vdd_v = $&supply"
echo "settle_s = $&settle"
echo "window_s = $&window"

* Report the cost of the run
rusage all
shell sh $ROOT/benches/ngspice_cpu.sh
.endc
