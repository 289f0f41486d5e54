* cml_adder bias replicas
* Needs the sizes of build/netlist/bench_sizes.spice

* Set vcas with a narrow diode, so that the tail keeps its V_DS margin at every corner and the
* cascode its margin at ss_cold
.subckt adder_vcas_bias vddb vcas
icas vddb vcas {unit_current}
xmvcas vcas vcas 0 0 sg13_lv_nmos w=1.65u l=0.13u ng=1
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
