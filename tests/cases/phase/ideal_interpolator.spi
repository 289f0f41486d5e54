* Behavioural stand-in of cml_interpolator for the phase testbench tests
* The output is a clk1 + (1 - a) clk2 of ideal sines at fin, with a = code/7 read from sel0 to
* sel2, clk1 = I or Ibar by sel3 and clk2 = Q or Qbar by sel4. Selects are read as fractions of
* the supply, so a select in its slew gives a weight in between. delay shifts the sines.
.subckt cml_interpolator i_p i_n q_p q_n sel0 sel1 sel2 sel3 sel4 iref out_p out_n VDD VSS
+ delay=0 amplitude=0.2 common=0.9 current=2m

* Weights from the select lines
bweight a VSS v = (v(sel0, VSS) + 2*v(sel1, VSS) + 4*v(sel2, VSS)) / (7*v(VDD, VSS))
bsign1 sign1 VSS v = 1 - 2*v(sel3, VSS)/v(VDD, VSS)
bsign2 sign2 VSS v = 1 - 2*v(sel4, VSS)/v(VDD, VSS)

* Sum of I and Q, Q lagging I by a quarter period
bsum sum VSS v = v(a)*v(sign1)*sin(2*pi*{fin}*(time - {delay}))
+ + (1 - v(a))*v(sign2)*sin(2*pi*{fin}*(time - {delay}) - pi/2)

* Differential outputs
bp out_p VSS v = {common} + {amplitude}*v(sum)
bn out_n VSS v = {common} - {amplitude}*v(sum)

* Supply and reference loads
idraw VDD VSS {current}
riref iref VSS 10k
.ends
