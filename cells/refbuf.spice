.subckt refbuf VDD VSS REFIN REF CLK2

* reference buffer
xin refn REFIN VDD VSS sg13g2_inv_1
xout REF refn VDD VSS sg13g2_inv_2

* REF loads the pfd as FDIV does, which carries the logic's input and the divider's wire
xload ref_load REF VDD VSS sg13g2_inv_1
cw_out REF VSS 4f

* divide by two, clocked from its own branch to keep REF lightly loaded
xck clk refn VDD VSS sg13g2_inv_1
xdiv CLK2 clk2n clk clk2n VDD VDD VSS sg13g2_dfrbp_1
.ends
