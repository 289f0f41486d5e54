* cml_adder, extracted by Magic
.subckt cml_adder clk_p clk_n out_p out_n VDD
X0 out_n__a_1t0 clk_p xslice0_0_tail VSS sg13_lv_nmos w=4u l=0.13u pre_layout=0
X1 out_p clk_n xslice0_0_tail VSS sg13_lv_nmos w=4u l=0.13u pre_layout=0
X2 VDD out_p VSS rppd l=4u w=2u b=0 postsim=1
Rw0 out_n out_n__a_1t0 2.5
C0 out_p VSS 1.5f
.ends cml_adder
