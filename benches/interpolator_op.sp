* cml_interpolator operating point, headroom margins at every stage

* Defaults for a run by hand; the corner's parameters follow and win
.param vdd=1.2 vswing=0.3 iref=50u

* Supply and reference, the reference drawn from the supply
vdd vdd 0 {vdd}
iref vdd iref {iref}

* Every input at the crossing, where the pair sources sit lowest
vip i_p 0 {vdd-vswing/2}
vin i_n 0 {vdd-vswing/2}
vqp q_p 0 {vdd-vswing/2}
vqn q_n 0 {vdd-vswing/2}

* Quadrant 0, code 7, every adder bit on clk1
vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}
vsel3 sel3 0 0
vsel4 sel4 0 0

* Start the operating point near the bias point, because from zero the bias loop carries no
* current. Shunt every node with 1 Gohm, because gate-only nets such as the selector outputs
* float while the Newton steps pass through states with the gates off. The shunts draw at most
* 1.2 nA a node. With 1 Tohm the inner node of each cap_cmim, behind its 55 mohm series
* resistor, was so badly conditioned that the supply current at one point read 2.223 or
* 2.310 mA as reltol went from 1e-4 to 1e-5. Tighten reltol as well, because at the default of
* 1e-3 Newton found no operating point at 1 to 3 of 195 points of supply, reference and corner.
.options rshunt=1e9 reltol=1e-4
.nodeset v(iref)=0.4 v(xdut.vcas)=0.8 v(xdut.vbuf)=0.42

* Device under test
xdut i_p i_n q_p q_n sel0 sel1 sel2 sel3 sel4 iref out_p out_n vdd 0 cml_interpolator

.control
op

* Margins of V_DS above the saturation voltage, and currents
let margin = 1000 * (@n.xdut.xadder.xslice0_0.xmtail.nsg13_lv_nmos[vds] - @n.xdut.xadder.xslice0_0.xmtail.nsg13_lv_nmos[vdss])
let current = 1e6 * @n.xdut.xadder.xslice0_0.xmtail.nsg13_lv_nmos[ids]
echo "adder_slice0_tail_margin_mv = $&margin"
echo "adder_slice0_tail_current_ua = $&current"
let margin = 1000 * (@n.xdut.xadder.xslice0_0.xmcas.nsg13_lv_nmos[vds] - @n.xdut.xadder.xslice0_0.xmcas.nsg13_lv_nmos[vdss])
let current = 1e6 * @n.xdut.xadder.xslice0_0.xmcas.nsg13_lv_nmos[ids]
echo "adder_slice0_cascode_margin_mv = $&margin"
echo "adder_slice0_cascode_current_ua = $&current"
let margin = 1000 * (@n.xdut.xadder.xslice2_0.xmtail.nsg13_lv_nmos[vds] - @n.xdut.xadder.xslice2_0.xmtail.nsg13_lv_nmos[vdss])
let current = 1e6 * @n.xdut.xadder.xslice2_0.xmtail.nsg13_lv_nmos[ids]
echo "adder_slice2_tail_margin_mv = $&margin"
echo "adder_slice2_tail_current_ua = $&current"
let margin = 1000 * (@n.xdut.xadder.xslice2_0.xmcas.nsg13_lv_nmos[vds] - @n.xdut.xadder.xslice2_0.xmcas.nsg13_lv_nmos[vdss])
let current = 1e6 * @n.xdut.xadder.xslice2_0.xmcas.nsg13_lv_nmos[ids]
echo "adder_slice2_cascode_margin_mv = $&margin"
echo "adder_slice2_cascode_current_ua = $&current"

* Margins of the on clock pair, both devices at the crossing, and the drop of the closed switch
let margin = 1000 * (@n.xdut.xadder.xslice0_0.xm1p.nsg13_lv_nmos[vds] - @n.xdut.xadder.xslice0_0.xm1p.nsg13_lv_nmos[vdss])
echo "adder_slice0_pair_p_margin_mv = $&margin"
let margin = 1000 * (@n.xdut.xadder.xslice0_0.xm1n.nsg13_lv_nmos[vds] - @n.xdut.xadder.xslice0_0.xm1n.nsg13_lv_nmos[vdss])
echo "adder_slice0_pair_n_margin_mv = $&margin"
let drop = 1000 * @n.xdut.xadder.xslice0_0.xmsw1.nsg13_lv_nmos[vds]
echo "adder_slice0_switch_drop_mv = $&drop"
let margin = 1000 * (@n.xdut.xadder.xslice2_0.xm1p.nsg13_lv_nmos[vds] - @n.xdut.xadder.xslice2_0.xm1p.nsg13_lv_nmos[vdss])
echo "adder_slice2_pair_p_margin_mv = $&margin"
let margin = 1000 * (@n.xdut.xadder.xslice2_0.xm1n.nsg13_lv_nmos[vds] - @n.xdut.xadder.xslice2_0.xm1n.nsg13_lv_nmos[vdss])
echo "adder_slice2_pair_n_margin_mv = $&margin"
let drop = 1000 * @n.xdut.xadder.xslice2_0.xmsw1.nsg13_lv_nmos[vds]
echo "adder_slice2_switch_drop_mv = $&drop"
let margin = 1000 * (@n.xdut.xbuffer1.xmtail.nsg13_lv_nmos[vds] - @n.xdut.xbuffer1.xmtail.nsg13_lv_nmos[vdss])
let current = 1e6 * @n.xdut.xbuffer1.xmtail.nsg13_lv_nmos[ids]
echo "stage1_tail_margin_mv = $&margin"
echo "stage1_tail_current_ua = $&current"
let margin = 1000 * (@n.xdut.xbuffer1.xmp.nsg13_lv_nmos[vds] - @n.xdut.xbuffer1.xmp.nsg13_lv_nmos[vdss])
let current = 1e6 * @n.xdut.xbuffer1.xmp.nsg13_lv_nmos[ids]
echo "stage1_pair_margin_mv = $&margin"
echo "stage1_pair_current_ua = $&current"
let margin = 1000 * (@n.xdut.xbuffer2.xmtail.nsg13_lv_nmos[vds] - @n.xdut.xbuffer2.xmtail.nsg13_lv_nmos[vdss])
let current = 1e6 * @n.xdut.xbuffer2.xmtail.nsg13_lv_nmos[ids]
echo "stage2_tail_margin_mv = $&margin"
echo "stage2_tail_current_ua = $&current"
let margin = 1000 * (@n.xdut.xbuffer2.xmp.nsg13_lv_nmos[vds] - @n.xdut.xbuffer2.xmp.nsg13_lv_nmos[vdss])
let current = 1e6 * @n.xdut.xbuffer2.xmp.nsg13_lv_nmos[ids]
echo "stage2_pair_margin_mv = $&margin"
echo "stage2_pair_current_ua = $&current"
let margin = 1000 * (@n.xdut.xbias.xmtail.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmtail.nsg13_lv_nmos[vdss])
let current = 1e6 * @n.xdut.xbias.xmtail.nsg13_lv_nmos[ids]
echo "replica_tail_margin_mv = $&margin"
echo "replica_tail_current_ua = $&current"
let margin = 1000 * (@n.xdut.xbias.xmcas.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmcas.nsg13_lv_nmos[vdss])
let current = 1e6 * @n.xdut.xbias.xmcas.nsg13_lv_nmos[ids]
echo "replica_cascode_margin_mv = $&margin"
echo "replica_cascode_current_ua = $&current"
let margin = 1000 * (@n.xdut.xbias.xmmirror.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmmirror.nsg13_lv_nmos[vdss])
let current = 1e6 * @n.xdut.xbias.xmmirror.nsg13_lv_nmos[ids]
echo "mirror_margin_mv = $&margin"
echo "mirror_current_ua = $&current"
let margin = 1000 * (abs(@n.xdut.xbias.xmpvcas.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpvcas.nsg13_lv_pmos[vdss]))
let current = 1e6 * abs(@n.xdut.xbias.xmpvcas.nsg13_lv_pmos[ids])
echo "pmos_vcas_margin_mv = $&margin"
echo "pmos_vcas_current_ua = $&current"
let margin = 1000 * (abs(@n.xdut.xbias.xmpvbuf.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmpvbuf.nsg13_lv_pmos[vdss]))
let current = 1e6 * abs(@n.xdut.xbias.xmpvbuf.nsg13_lv_pmos[ids])
echo "pmos_vbuf_margin_mv = $&margin"
echo "pmos_vbuf_current_ua = $&current"

* Bias nets and supply
let supply = -1000 * i(vdd)
echo "vtail_v = $&v(iref)"
echo "vcas_v = $&v(xdut.vcas)"
echo "vbuf_v = $&v(xdut.vbuf)"
echo "pair_source_v = $&v(xdut.xadder.xslice2_0.source1)"
echo "stage1_source_v = $&v(xdut.xbuffer1.source)"
echo "stage2_source_v = $&v(xdut.xbuffer2.source)"
echo "supply_ma = $&supply"
.endc
