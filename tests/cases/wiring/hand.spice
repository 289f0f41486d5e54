* hand netlist of two output nets, extracted style
* Totals in fF, each C counted once per net it touches:
*   out_p     = Cw0 10 + Cw1 2 + Cw3 1.5 + Cw6 0.3            = 13.8 (Cw2 is inside out_p)
*   out_n     = Cw3 1.5 + Cw4 4.25 + Cw5 0.75 + Cw9 0.5       = 7.0
*   VSS       = Cw0 10 + Cw1 2 + Cw4 4.25 + Cw7 2.2           = 18.45
*   tail      = Cw7 2.2 + Cw9 0.5                             = 2.7
*   clk1_p    = Cw6 0.3 + Cw8 1.1                             = 1.4
*   bias_only appears in X2 alone                             = 0
.subckt hand out_p out_n clk1_p clk1_n tail VDD VSS
X0 out_p__label4xt0 clk1_p__label0xt0 tail__a_100_200t0 VSS__label12xt0 sg13_lv_nmos w=4.1u l=0.26u
X1 out_n__label5xt0 clk1_n tail__a_100_200t1 VSS__label12xt1 sg13_lv_nmos w=4.1u l=0.26u
X2 VDD bias_only VSS rppd l=4.79u w=2u b=0
Rw0 out_p out_p__label4xt0 12.5
Cw0 out_p__label4xt0 VSS 10e-15
Cw1 out_p__label4xn1 VSS__label12xt0 2f
Cw2 out_p__label4xt0 out_p__label4xn1 5f
Cw3 out_p out_n__label5xt0 1.5e-15
Cw4 out_n__label5xt0 VSS
+ 4.25e-15
Cw5 out_n clk1_n__label1xt0 0.75F
Cw6 out_p__label4xn2 clk1_p__label0xt0 0.0003p
Cw7 tail__a_100_200t0 VSS 2.2e-3p
Cw8 clk1_p VDD 1.1E-15
Cw9 out_n__label5xn3 tail 0.5f
.ends hand
