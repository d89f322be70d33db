.subckt vco VDD VSS TP TN VI VP B4 B3 B2 B1 B0 IREF_VCO
xcoil TP TN VDD coil_pi
xcore VDD VSS TP TN TAIL vco_core
xamp VDD VSS TP TN IREF_VCO TAIL vco_amp
xbank TP TN VSS B4 B3 B2 B1 B0 vco_bank
xvar TP TN VI VP VSS varactor
.ends vco
