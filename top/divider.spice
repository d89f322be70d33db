.subckt divider VDD VSS CKP CKN NSEL FDIV IREF_CML

* cml cells 1 to 3
xc1 VDD VSS CKP CKN o1p o1n mi1p mi1n mo1p mo1n prog IREF_CML div23_cml scale=1
xc2 VDD VSS o1p o1n o2p o2n mi2p mi2n mi1p mi1n prog IREF_CML div23_cml scale=0.6
xc3 VDD VSS o2p o2n o3p o3n mi3p mi3n mi2p mi2n prog IREF_CML div23_cml scale=0.4
cw_o1p o1p VSS 3f
cw_o1n o1n VSS 3f
cw_o2p o2p VSS 3f
cw_o2n o2n VSS 3f

* level shifter
* Cell 4 counts on the falling edge of cell 3's output (inputs swapped). Cell 3 reads its
* modulus in the clock-low phase after its rising output edge, so a return path timed from
* the falling edge gets 1.5 cell-3 periods instead of half of one.
xlvl VDD VSS o3n o3p ck4 mo4 mi3p mi3n lvl_cml2cmos
cw_o3p o3p VSS 5f
cw_o3n o3n VSS 5f
cw_mi3p mi3p VSS 5f
cw_mi3n mi3n VSS 5f
cw_ck4 ck4 VSS 4f

* cmos cells 4 and 5
xc4 VDD VSS ck4 o4 mi4 mo4 prog div23_cmos
xc5 VDD VSS ck5 o5 VDD mo5 VSS div23_cmos
cw_mo4 mo4 VSS 3f

* fdiv output stage
* FDIV is driven as REF is, by an inv_1 and an inv_2 with an inv_1 beside it, so both PFD
* inputs see the same edge. Straight from the flop, FDIV's slower edge delayed DN by 22 to
* 36 ps against UP, and the pumps turned that into charge at zero phase error.
xfdiv_a fdiv_n mo4 VDD VSS sg13g2_inv_1
xfdiv_b FDIV fdiv_n VDD VSS sg13g2_inv_2
xfdiv_side fdiv_side fdiv_n VDD VSS sg13g2_inv_1
cw_fdiv FDIV VSS 4f

* range extension
* Cell 5 is clock-gated while dividing by 31 and always stops with o5 low, so the
* first cycle after NSEL rises is exactly 32.
xen en nsel_r o5 VDD VSS sg13g2_or2_1
xgate ck5 o4 en VDD VSS sg13g2_lgcp_1
xext mi4 mo5 nsel_r VDD VSS sg13g2_nand2b_1

* nsel retimed at the start of a division cycle
xnsel nsel_r prog mo4 NSEL VDD VDD VSS sg13g2_dfrbp_1
cw_prog prog VSS 10f
.ends
