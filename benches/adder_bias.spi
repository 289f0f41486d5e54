* cml_adder bias replicas, a tail diode and a cascode diode standing 0.2 V above ground
* Needs the supply node vddb and the sizes of build/netlist/bench_sizes.spice
itail vddb vtail {unit_current}
xmtail vtail vtail 0 0 sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng}
icas vddb vcas {unit_current}
xmcas vcas vcas cas_source 0 sg13_lv_nmos w={cascode_w} l={cascode_l} ng={cascode_ng}
rcas cas_source 0 {0.2/unit_current}
