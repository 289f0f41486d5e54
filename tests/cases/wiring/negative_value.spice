* one negative value
Cw0 out_p VSS 1.2e-15
Cw1 out_n VSS 3f
Cw2 out_p out_n -0.4f
