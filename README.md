# fujphasesizer

fujphasesizer sizes current-mode-logic (CML) clock blocks on IHP SG13G2 at 1.2 V and carries them through layout and sign-off. Its block is a 5-bit CML phase interpolator. It takes the quadrature phases I, Ibar, Q and Qbar of a 2 GHz clock and returns one differential clock whose phase is set by a 5-bit code in 28 steps of 360/28 degrees. A CML divide-by-two makes I and Q from a 4 GHz master clock and is sized with it.

The interpolator follows the clock path of "Low-Jitter 57 GHz Clock Path with a 5-Bit Programmable Phase Interpolator" (Section III). Two passive quadrant selectors pick clk1 from I or Ibar and clk2 from Q or Qbar. A 3-bit weighted adder of seven unit slices then steers code/7 of its current into the clk1 pairs and the rest into the clk2 pairs, and a limiting output buffer restores the swing. Each slice keeps its cascode on at vcas and steers the current with a pair of NMOS switches whose gates swing rail to rail, and a small PMOS holds the source of the off pair near VDD, so that the adder's steering settles a code step within one period on held bias and draws almost no charge from vcas. The whole interpolator needs more than one period after a code step, because the clock lines recover from the step through the selectors. A neutraliser on the adder outputs cancels the feedthrough of the unused clock through the off pairs. A bias generator fed by the 50 uA reference sets the tail, cascode and buffer biases, with a branch of its own for the buffer.

## Ports

| Port | Direction | Description |
|---|---|---|
| i_p, i_n | input | I and Ibar, CML levels from VDD down to VDD - 0.3 V |
| q_p, q_n | input | Q and Qbar, lagging I by 90 degrees |
| sel0, sel1, sel2 | input | adder code, CMOS levels, sel2 the most significant bit |
| sel3, sel4 | input | quadrant select, CMOS levels, sel3 picking clk1 from I or Ibar and sel4 picking clk2 from Q or Qbar |
| iref | input | bias reference current, 50 uA within 10 %, sourced from VDD into the pin, which sits at 0.22 to 0.43 V |
| out_p, out_n | output | interpolated differential clock |
| VDD, VSS | supply | 1.2 V and ground |

Change sel3 or sel4 only in a step where the clock it selects carries no weight before and after. At each quadrant boundary two code words give the same position, and a step from one to the other does this. A code jump that switches the select of the clock that takes the weight can lose one output edge, because the adder moves the weight at once and the break-before-make driver makes the new selector path later. The phase then settles where the new code puts it.

## What is built

| Part | Source | State |
|---|---|---|
| Ideal phase law and quadrature budget | src/fujphasesizer/phasor.py | built |
| Phase figures (DNL, INL, corner pairs, swing, supply) | src/fujphasesizer/metrics.py | built |
| First sizing from the design equations | src/fujphasesizer/equations.py, designs/cml_interpolator.toml | built |
| Weighted adder netlist | generators/cml_adder.py | built |
| Weighted adder layout, with wires sized for their current | layout/cml_adder.py, layout/draw.py | built |
| Weighted adder testbench | benches/adder.sp, benches/adder_post.py | built |
| Load resistance testbench | benches/adder_load.sp | built |
| Settling testbench, 2-period against 4-period windows on held bias | benches/adder_settle.sp, benches/adder_settle_post.py | built |
| Operating point testbench, headroom margins of the stack | benches/adder_op.sp | built |
| Bench bias replicas | benches/adder_bias.spi | built |
| Wiring capacitance and simulation cost readers | src/fujphasesizer/wiring.py, src/fujphasesizer/rusage.py | built |
| Whole interpolator netlist: quadrant selectors and their break-before-make drivers, adder, feedthrough neutraliser, two-stage output buffer, bias generator, supply decoupling | generators/cml_interpolator.py | built, not laid out |
| Phase testbench, all 32 codes in one transient, with the FFT cross-check and the history form | benches/phase.sp, benches/phase_codes.spi, benches/phase_post.py, generators/phase_codes.py | built |
| Select-step testbench, gap between the select gate edges and the input charge at a quadrant change | benches/select_step.sp, benches/select_step_post.py | built |
| Interpolator operating point testbench, headroom of every stage | benches/interpolator_op.sp, benches/interpolator_op_post.py | built |
| Mixed view, the whole interpolator with the extracted adder | generators/mixed_view.py | built, study only |
| Divider netlist: two CML latches in negative feedback, output buffers, clock level shift, bias and decoupling | generators/cml_divider.py, designs/cml_divider.toml | built, not laid out |
| Divider testbench, start-up after the init-release sequence and quadrature into the interpolator | benches/divider.sp, benches/divider_post.py | built |
| Integration testbench, the divider driving the interpolator through all 32 codes | benches/integration.sp, benches/phase_common.spi | built |

signoff/pending lists every row and part that is not met or not built yet.

## Running it

You need the machine's EDA tools on PATH (ngspice 45, KLayout with its Python module, Magic, Netgen) and the IHP SG13G2 kit under $PDK_ROOT. You also need `signoff`, the sign-off command that judges the layouts, extractions and benches. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

Run the main job, which builds every netlist and layout from designs/ and runs `signoff run` on every configuration:

```
make signoff
```

Run the tests:

```
make test
```

Both commands create the two Python environments when they are missing. The package is installed editable in .venv from pyproject.toml, with NumPy, SciPy, Optuna, Matplotlib, and pytest and the KLayout module for the tests, so its pins live in that file only. Hdl21 and ihp-hdl21 live in .venv-hdl21, because their pinned dependencies conflict with current NumPy and pydantic. The generators run there as separate processes.

The command line is .venv/bin/fujphasesizer:

| Command | What it does |
|---|---|
| fujphasesizer law | prints the ideal law of all 32 codes, its INL and DNL, and the quadrature budget |
| fujphasesizer size | writes a sizing file from the design equations |
| fujphasesizer wiring NETLIST NET ... | prints the wiring capacitance of each net of an extracted netlist, with `--difference A,B` for the difference of two nets |
| fujphasesizer rusage LOG | prints the CPU time, time points, iterations, matrix size, load and factor times of an ngspice run from its log, and how its operating point converged |

Other targets:

| Target | What it does |
|---|---|
| make law | runs fujphasesizer law |
| make size | writes designs/cml_interpolator.toml from the design equations |
| make netlist | writes build/netlist/ from the sizing file |
| make layout | writes build/gds/ from the sizing file with KLayout |
| make mixed | writes the mixed view, build/netlist/cml_interpolator_mixed.spice |

## Working on a bench

`signoff sim signoff/cml_interpolator.toml adder --schematic --corner tt` runs one bench on the schematic netlist and prints its figures. Leave out `--schematic` to run it on the extracted netlist. The run folders are under build/signoff/. Every configuration runs ngspice with the KLU solver, and each adder bench log ends with the run's rusage figures and its CPU time, which `fujphasesizer rusage` reads.

The adder_load bench holds code 7 with static clocks and prints the resistance from VDD to each output at full steer. No row uses it, so `signoff run` leaves it out, and you run it with `signoff sim`.

The adder_settle bench holds vtail and vcas with ideal sources at the operating point of the bench's bias replicas. It runs the eight codes of quadrant 0 in 2-period windows, the shorter form that the phase bench could take once the block settles within one period, and then in 4-period windows, in one transient. Four periods agree with eight within 0.002 LSB at every corner (runs/bench-cost.md). Its post script prints these figures:

| Figure | Meaning |
|---|---|
| adder_settle.settle_lsb | largest phase difference of a code between the two forms, judged by the row adder_settle |
| adder_settle.settle_code | the code of that difference |
| adder_settle.step_charge_bit0_fc | charge drawn from vcas over the window after the 7 to 6 step |
| adder_settle.step_charge_bits01_fc | the same after the 6 to 5 step |
| adder_settle.step_charge_4to3_fc | the same after the 4 to 3 step, where every slice swaps |

The phase bench drives the whole interpolator with the trapezoidal I, Ibar, Q and Qbar of the corner and steps through the 32 code indices in index order (sel4 is the most significant bit), one per window of three periods. It sources the 50 uA reference from the VDD source, so the supply figure includes it. The last period of each window is measured, and the two periods before it let the code settle. A step that switches the selector carrying the active clock, or that swaps every slice, still moves the phase by up to 0.83 LSB one period after the step on the schematic, and two periods after it every code lies within 0.014 LSB of a 20 ns dwell at ss_cold and ss_hot (runs/settling.md).

The deck prints, for each window, the code index that the select lines hold, the reference crossing, and the first two rising and falling output crossings from a quarter period before the measured period. The post script keeps the latest crossing up to the end of the window, so a settled code keeps its crossing wherever it falls against the period boundaries. It sorts every figure by the printed code index, so the order of the windows does not matter. Its figures are:

| Figure | Meaning |
|---|---|
| phase.dnl_lsb, phase.inl_lsb, phase.corner_pair_lsb | linearity over the 28 positions from the rising zero crossings |
| phase.swing_mvpp | smallest single-ended swing of out_p and out_n over all codes |
| phase.supply_ma | largest mean supply current of a code, reference included |
| phase.missing_codes | codes whose output has no rising crossing from a quarter period before the measured period to the end of the window, each scored 14 LSB |
| phase.duty_lsb | largest duty-cycle error of the output, from the falling crossings |
| phase.settle_lsb, phase.settle_code | largest phase change of a code between the second period after its step and the measured period, and its code, printed when the windows are longer than two periods |
| phase.fft_inl_lsb | INL of the phases of the fundamental, by a numpy FFT of each measured period |
| phase.fft_diff_lsb, phase.fft_diff_code | largest difference between the two phases of a code once their common offset is removed, and its code |
| phase.fft_offset_lsb | the common offset between the two methods |
| phase.fft_flag | 1 when fft_diff_lsb is above 0.3 LSB |

The settling figure is the error that a bench with one settling period would make, and no row judges it. The post script stops, and the run fails, when the common offset exceeds 1 LSB, because then the crossings were taken on the wrong edge. Above 0.3 LSB of difference it only sets fft_flag and names the code on stderr, because a code that has not settled in its measured period legitimately separates the two methods.

With `--at history=1` the bench sweeps the 32 codes twice in nominal order, so that no step exceeds one position, and prints phase.history_lsb, phase.history_code and phase.history_supply_pct. The rows history and history_supply judge them. With `--at window=20n` it dwells 20 ns on every code and measures the last period. `.venv/bin/python benches/phase_post.py --compare A B` pairs the codes of two run folders by index and prints their largest difference, their common offset, and the largest difference left once that offset is removed. Give `--samples 0` to `signoff sim` while you work on the phase bench, since its mismatch rows otherwise add 30 sample runs at tt.

With `--at nominal=1` the bench sweeps the 32 codes once in nominal order. At a corner pair it takes the code of the quadrant before first, so a selector switches alone on the clock that carries no weight. Add `--at window=1n` for the two-period form of runs/settling.md. With `--at rsource=750` each input comes through a 750 ohm resistor, a stand-in for the divider's output. The reference crossing is then still taken at the source. The sign-off runs keep the ideal sources of the specification.

The select_step bench holds every input static and code 4 on sel0 to sel2, and steps sel3 and sel4 up and down. Its post script prints, for each of the four edges, the gap between the last gate of the old selector path reaching its off rail and the first gate of the new path leaving it (negative for an overlap), the peak current and the charge that the switching input pair delivers, and the least differential at its pins. The least gap is select_step.gap_ps. It takes `--at rsource=750` as well.

The rows select_gap, headroom, headroom_low_supply and headroom_iref are stretch rows while the interpolator is not laid out. `signoff run` prints their figures at every corner and names the corner of a miss, but they gate nothing yet, because a row on the interpolator fails on its extracted item until the layout exists and the pending list takes no new row. The headroom rows read device parameters, which an extracted netlist does not name.

The interpolator_op bench holds code index 7 with every input at its crossing, where the pair sources sit lowest, and prints the V_DS margin above saturation (PSP vdss) and the current of the adder, buffer and bias devices, the drop of each closed steering switch, the bias voltages and the supply current. It reads device parameters, so run it with `--schematic`. Its post script prints the least margins of the adder stack over the bit-0 and bit-2 slices:

| Figure | Meaning | Row |
|---|---|---|
| interpolator_op.tail_cascode_margin_mv | least margin of the tails and cascodes | headroom, at least 60 mV at every corner |
| interpolator_op.stack_margin_mv | least margin of the tails, cascodes and both devices of each on clock pair | headroom_low_supply at VDD 1.14 V and headroom_iref with iref at 45 and 55 uA, at least 0 mV at every corner |

The closed switch works in triode by design, so its drop is printed but bounds nothing. The post script names on stderr the device that sets each figure, and it fails when any of the margins is missing or no number. The row supply_current_iref_high judges phase.supply_ma at ff_hot with iref at 55 uA, because the operating point holds one code and reads about 0.8 % below the largest code mean of the phase bench.

The adder_op bench holds code 7 with both clock pairs at their crossing and prints V_DS less the saturation voltage (PSP vdss) of the tail, the cascode and the switch of two slices. It reads device parameters, so run it with `--schematic`. Give `--at vcas_level=0.80,0.85` to hold vcas at fixed levels in place of the replica.

To see the wiring of a net, extract the cell and read the netlist:

```
signoff extract signoff/cml_interpolator.toml cml_adder
.venv/bin/fujphasesizer wiring build/extracted/cml_adder.spice out_p out_n --difference out_p,out_n
```

The layout helper refuses a supply, load, tail or output wire or via array that would carry more than 75 % of its rating in the SG13G2 Process Specification, section 2.15, and the layout script then stops with the net, the width and the current.

## Mixed view

The mixed view is the whole interpolator netlist with the sign-off extraction of the adder in place of the schematic adder. It shows the drawn adder among the schematic selectors, buffer and bias generator. It is a study view and not a sign-off item, and no row judges it.

Build it with:

```
make mixed
```

Make first runs `signoff extract signoff/cml_interpolator.toml cml_adder` when the adder layout or schematic has changed. generators/mixed_view.py then writes build/netlist/cml_interpolator_mixed.spice and drops cml_adder_slice and cml_adder_steer, which only the schematic adder instantiates. The script stops, and names the port, when the extracted cml_adder has other ports than the schematic one or the same ports in another order. It also stops when an instance of cml_adder has another number of nets, or when either input file is missing.

Run any bench of the interpolator on the mixed view by setting its netlist:

```
signoff sim signoff/cml_interpolator.toml phase --samples 0 --corner ss_cold -D interpolator_netlist=build/netlist/cml_interpolator_mixed.spice
```

The extracted adder is flat, so a probe into its instances, such as the adder margins of interpolator_op, finds no device and prints no value. The inner nets of each unit slice carry labels in the layout, so the extraction names them after the schematic instance, for example xslice2_1_tail, xslice2_1_cascode, xslice2_1_source1 and xslice2_1_source2. The units of a bit count from the left of the core. The phase bench sets nodesets on these 28 nets, because from 0 V Newton fails at the operating point of the extracted adder. The schematic has no nets of these names, so ngspice warns once for each and converges without them.

## Divider

The CML divide-by-two makes I, Ibar, Q and Qbar at 2 GHz from the 4 GHz master clock. A master and a slave CML latch run in negative feedback. Each latch has a tracking pair, a latching pair, a clock pair, a tail mirrored from iref and rppd loads. The latching pair is wider than the tracking pair, so that a held latch keeps its state on a static clock. The master is transparent while clk_p is high and takes the complement of the slave, and the slave is transparent while clk_p is low, so Q lags I by a quarter period. Each latch drives a CML output buffer, which carries the interpolator's input network and keeps its code-dependent load off the latches.

The master clock reaches the clock pairs through a DC level shift. A resistor divider takes each clock line from its common mode of 1.05 V to 0.85 V, and a cap_cmim across the upper resistor gives the divider a flat response. A static clock therefore holds the latches, with the master latching and the slave transparent while clk_p is low. Init pulls the master's negative output low through a small NMOS, which sets I high. The other three outputs carry the same device held off, so all four latch outputs see equal loads.

| Port | Direction | Description |
|---|---|---|
| clk_p, clk_n | input | 4 GHz master clock, CML levels from VDD down to VDD - 0.3 V |
| init | input | CMOS level, high sets I and Q high and holds them while the clock is static |
| iref | input | bias reference current, 50 uA sourced from VDD into the pin |
| i_p, i_n, q_p, q_n | output | quadrature outputs at 2 GHz, Q lagging I by 90 degrees |
| VDD, VSS | supply | 1.2 V and ground |

`fujphasesizer size --block divider` writes designs/cml_divider.toml from the divider's design equations, and `make size` writes both sizing files. The latches carry 0.5 mA each and the buffers 1.5 mA each. The divider draws 3.4 to 4.2 mA at the five corners (runs/divider-schematic.md), which no row binds.

### Divider testbench

signoff/cml_divider.toml judges the divider at schematic level until it is laid out. Its bench benches/divider.sp loads each output with 30 fF of wiring and the whole interpolator, held at code 4 of quadrant 0, where four slices sit on I and three on Q. One transient runs four cases:

| Case | Sequence |
|---|---|
| 0, 1, 2 | clock static with init high, init released, clock started 0.3, 2.6 and 8.4 master periods later |
| 3 | clock running with init high, init released 0.37 of a master period after a rising edge of clk_p |

Case 1 runs one master period longer than the others, so the clock stops with I low and init must flip the held master before case 2. `--at release_phase=0.6` moves the release of case 3 within the master period. The post script prints these figures:

| Figure | Meaning |
|---|---|
| divider.running | 1 when all four outputs cross VDD - 0.15 V once every master period, within 25 %, from the fourth master period after the later of release and clock start to the end of every case, and I rises on the same clock edge parity after every wait of cases 0 to 2 |
| divider.quadrature_deg | largest deviation of the I-to-Q delay from a quarter period over rising and falling edges, from the eighth master period after the later event to the end of each case |
| divider.quadrature_start_deg | the same from the fourth master period, which includes the resolution of a release on the running clock |
| divider.swing_mvpp | least single-ended swing of the four outputs at the interpolator's pins |
| divider.supply_ma | mean supply current of the divider in case 3, reference included |

The rows start and quadrature hold the first two at every corner, and mc_start and mc_quadrature on 30 mismatch samples at tt. The quadrature figure leaves out the first four master periods of the running check, because a release on the running clock can leave the master near balance for a few periods. divider.running judges that resolution. The interpolator's input capacitance depends on which clock pairs carry current, and with mismatch mc_quadrature is missed on the schematic when the interpolator holds a code at the end of a quadrant, which this bench does not hold.

### Integration testbench

The bench integration of signoff/cml_interpolator.toml drives the interpolator from the divider, which runs from a 4 GHz master clock with a 40 ps transition. It shares benches/phase_common.spi with the phase bench, so it steps through the 32 codes in the same windows and measures them with the same post script. The reference crossing is taken at the divider's outputs, and the divider has a supply of its own, so integration.supply_ma is the interpolator's. The rows integration_dnl, integration_inl and integration_swing hold its figures to the interpolator's DNL, INL and swing limits at every corner.

## Repository layout

| Folder | Contents |
|---|---|
| src/fujphasesizer/ | the Python package |
| generators/ | Hdl21 netlist generators |
| layout/ | klayout.db scripts, one per cell, and the drawing helpers |
| benches/ | ngspice testbenches and their post scripts |
| designs/ | sizing files written by the tool |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | design review |
| runs/ | short reports of characterisation runs |
| tests/ | pytest tests, with inputs in tests/cases/ |
