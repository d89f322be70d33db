* small hierarchy for the device-area estimate
.subckt leaf VDD VSS A Y scale=1
.param wn={2u*scale}
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.5u as=1p ad=1p
xp Y A VDD VDD sg13_lv_pmos w=4u l=0.25u
xc Y VSS cap_cmim w=10u l=5u
xr VDD Y rppd w=0.5u l={scale > 1 ? 40u : 20u}
cw_y Y VSS 5f
.ends leaf

.subckt block VDD VSS A Y scale=1
xa VDD VSS A m VDD VSS leaf_pair scale={scale}
xb m y_n VDD VSS sg13g2_inv_1
xc y_n Y VDD VSS sg13g2_inv_1
.ends block

.subckt leaf_pair VDD VSS A M P Q scale=1
x1 VDD VSS A M leaf scale={scale}
.ends leaf_pair

.subckt top VDD VSS IN OUT
x1 VDD VSS IN mid block
x2 VDD VSS mid OUT block scale=2
x3 VDD VSS OUT spare leaf
xo spare VDD VSS sg13g2_inv_1
.ends top
