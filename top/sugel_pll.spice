* sugel_pll: reference path, pfd, pumps, filter, bias, oscillator, divider and output buffer

.subckt sugel_pll VDD VSS REFIN CKP CKN CLK2 FDIV
+ B4 B3 B2 B1 B0 PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 ITRIM4 ITRIM3 ITRIM2 ITRIM1 ITRIM0
+ NSEL PFD_EN PUMP_EN VI_SEL1 VI_SEL0 CALP_UP CALP_DN CALI_UP EN

* reference and detector
xref VDD VSS REFIN REF CLK2 refbuf
xpfd VDD VSS REF FDIV PFD_EN UP UPB DN DNB pfd
cw_ref REF VSS 6f
cw_up UP VSS 4f
cw_upb UPB VSS 4f
cw_dn DN VSS 4f
cw_dnb DNB VSS 4f

* pumps and filter
xbias VDD VSS EN IREF_VCO IREF_CML bias_bm
xcp VDD VSS EN UP UPB DN DNB VP VI PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0
+ ITRIM4 ITRIM3 ITRIM2 ITRIM1 ITRIM0 PUMP_EN CALP_UP CALP_DN CALI_UP pumps
xlpf VDD VSS VP VI VI_SEL1 VI_SEL0 PUMP_EN lpf
cw_vp VP VSS 10f
cw_vi VI VSS 10f
cw_iref_cml IREF_CML VSS 30f

* oscillator and buffers
xvco VDD VSS TP TN VI VP B4 B3 B2 B1 B0 IREF_VCO vco
cw_tp TP VSS 8f
cw_tn TN VSS 8f
xdbuf VDD VSS TP TN DCKP DCKN IREF_CML div_buf
xobuf VDD VSS TP TN CKP CKN IREF_CML cml_buf

* feedback divider
xdiv VDD VSS DCKP DCKN NSEL FDIV IREF_CML divider
cw_fdiv FDIV VSS 6f
.ends sugel_pll
