* top, a small schematic in the form of the Hdl21 netlister
* 

.SUBCKT cml_adder_slice
+ clk_p clk_n out_p out_n VSS 
* No parameters

xmp
+ out_n clk_p tail VSS 
+ sg13_lv_nmos
+ w='0.000004' l='1.3E-7' ng='1' m='1' 

xmn
+ out_p clk_n tail VSS 
+ sg13_lv_nmos
+ w='0.000004' l='1.3E-7' ng='1' m='1' 

.ENDS

.SUBCKT cml_adder
+ clk_p clk_n out_p out_n VDD VSS 
* No parameters

xslice0_0
+ clk_p clk_n out_p out_n VSS 
+ cml_adder_slice
* No parameters


xrp
+ VDD out_p VSS 
+ rppd
+ w='0.000002' l='0.000004' m='1' 

.ENDS

.SUBCKT cml_load
+ out_p out_n VDD VSS 
* No parameters

xcp
+ out_p VSS 
+ cap_cmim
+ w='0.000005' l='0.000005' m='1' 

.ENDS

.SUBCKT top
+ in_p in_n out_p out_n VDD VSS 
* No parameters

xadder
+ in_p in_n out_p out_n VDD 
+ cml_adder
* No parameters


xload
+ out_p out_n VDD VSS 
+ cml_load
* No parameters


.ENDS

