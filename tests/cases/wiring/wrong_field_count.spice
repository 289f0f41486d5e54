* one capacitor without its second node
Cw0 out_p VSS 1.2e-15
Cw1 out_n 3f
