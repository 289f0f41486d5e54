* one value that is no SPICE number
Cw0 out_p VSS 1.2e-15
Cw1 out_p out_n 1.5q
