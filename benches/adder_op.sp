* cml_adder operating point at full steer, headroom margins of the stack

* Defaults for a run by hand; the corner's parameters follow and win
.param vdd=1.2 vswing=0.3
.include $ROOT/build/netlist/bench_sizes.spice

* Supplies
vdd vdd 0 {vdd}
vbias vddb 0 {vdd}

* Both clock pairs at their crossing, where the pair sources sit lowest
vclk1p clk1_p 0 {vdd-vswing/2}
vclk1n clk1_n 0 {vdd-vswing/2}
vclk2p clk2_p 0 {vdd-vswing/2}
vclk2n clk2_n 0 {vdd-vswing/2}

* Code 7, every bit on clk1
vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}

* Bias replicas, or vcas held at vcas_level when that is above zero
.param vcas_level=0
.include $ROOT/benches/adder_bias.spi
xvcas vddb vcas_replica adder_vcas_bias
bvcas vcas 0 v = vcas_level > 0 ? vcas_level : v(vcas_replica)
xtail vddb vtail vcas adder_tail_bias

* Device under test
xdut clk1_p clk1_n clk2_p clk2_n sel0 sel1 sel2 vtail vcas out_p out_n vdd 0 cml_adder

.control
op

* Margins of V_DS above the saturation voltage, for the bit-0 slice and one bit-2 slice
let tail_margin = 1000 * (@n.xdut.xslice0_0.xmtail.nsg13_lv_nmos[vds] - @n.xdut.xslice0_0.xmtail.nsg13_lv_nmos[vdss])
let cascode_margin = 1000 * (@n.xdut.xslice0_0.xmcas.nsg13_lv_nmos[vds] - @n.xdut.xslice0_0.xmcas.nsg13_lv_nmos[vdss])
let switch_drop = 1000 * @n.xdut.xslice0_0.xmsw1.nsg13_lv_nmos[vds]
let switch_margin = switch_drop - 1000 * @n.xdut.xslice0_0.xmsw1.nsg13_lv_nmos[vdss]
let tail_current = 1e6 * @n.xdut.xslice0_0.xmtail.nsg13_lv_nmos[ids]
echo "tail_margin_mv_slice0_0 = $&tail_margin"
echo "cascode_margin_mv_slice0_0 = $&cascode_margin"
echo "switch_drop_mv_slice0_0 = $&switch_drop"
echo "switch_margin_mv_slice0_0 = $&switch_margin"
echo "tail_current_ua_slice0_0 = $&tail_current"
let tail_margin = 1000 * (@n.xdut.xslice2_0.xmtail.nsg13_lv_nmos[vds] - @n.xdut.xslice2_0.xmtail.nsg13_lv_nmos[vdss])
let cascode_margin = 1000 * (@n.xdut.xslice2_0.xmcas.nsg13_lv_nmos[vds] - @n.xdut.xslice2_0.xmcas.nsg13_lv_nmos[vdss])
let switch_drop = 1000 * @n.xdut.xslice2_0.xmsw1.nsg13_lv_nmos[vds]
let switch_margin = switch_drop - 1000 * @n.xdut.xslice2_0.xmsw1.nsg13_lv_nmos[vdss]
let tail_current = 1e6 * @n.xdut.xslice2_0.xmtail.nsg13_lv_nmos[ids]
echo "tail_margin_mv_slice2_0 = $&tail_margin"
echo "cascode_margin_mv_slice2_0 = $&cascode_margin"
echo "switch_drop_mv_slice2_0 = $&switch_drop"
echo "switch_margin_mv_slice2_0 = $&switch_margin"
echo "tail_current_ua_slice2_0 = $&tail_current"

* Voltages of the bit-2 slice, from the device and from its nodes
let tail_vds = 1000 * @n.xdut.xslice2_0.xmtail.nsg13_lv_nmos[vds]
let tail_vdss = 1000 * @n.xdut.xslice2_0.xmtail.nsg13_lv_nmos[vdss]
let cascode_vgs = 1000 * @n.xdut.xslice2_0.xmcas.nsg13_lv_nmos[vgs]
let cascode_vdss = 1000 * @n.xdut.xslice2_0.xmcas.nsg13_lv_nmos[vdss]
let cascode_vds = 1000 * @n.xdut.xslice2_0.xmcas.nsg13_lv_nmos[vds]
let tail_node = 1000 * v(xdut.xslice2_0.tail)
let cascode_node_vds = 1000 * (v(xdut.xslice2_0.cascode) - v(xdut.xslice2_0.tail))
echo "tail_vds_mv = $&tail_vds"
echo "tail_node_mv = $&tail_node"
echo "cascode_node_vds_mv = $&cascode_node_vds"
echo "tail_vdss_mv = $&tail_vdss"
echo "cascode_vgs_mv = $&cascode_vgs"
echo "cascode_vdss_mv = $&cascode_vdss"
echo "cascode_vds_mv = $&cascode_vds"

* Bias and supply
let source = v(xdut.xslice2_0.source1)
let supply = -1000 * i(vdd)
echo "pair_source_v = $&source"
echo "vtail_v = $&v(vtail)"
echo "vcas_v = $&v(vcas)"
echo "supply_ma = $&supply"
.endc
