* cml_adder bias replicas
* Needs the sizes of build/netlist/bench_sizes.spice

* Set vcas with the bias generator's diode at the unit current, so that the tail and the
* cascode keep their V_DS margins as in the whole interpolator
.subckt adder_vcas_bias vddb vcas
icas vddb vcas {unit_current}
xmvcas vcas vcas 0 0 sg13_lv_nmos w={vcas_diode_w} l={vcas_diode_l} ng=1
.ends

* Feed the tail diode through a cascode at vcas, so that the replica tail sits at the slice
* tail's V_DS
.subckt adder_tail_bias vddb vtail vcas
itail vddb vtail {unit_current}
xmcas vtail vcas replica 0 sg13_lv_nmos w={cascode_w} l={cascode_l} ng={cascode_ng}
xmtail replica vtail 0 0 sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng}
.ends

* Both replicas
.subckt adder_bias vddb vtail vcas
xvcas vddb vcas adder_vcas_bias
xtail vddb vtail vcas adder_tail_bias
.ends
