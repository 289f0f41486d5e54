* devices and resistors, no wiring capacitors
.subckt bare out_p VSS
X0 out_p VSS VSS VSS sg13_lv_nmos w=4.1u l=0.26u
Rw0 out_p out_p__label4xt0 12.5
.ends bare
