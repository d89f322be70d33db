.subckt vco_bank_bit TP TN VSS B wc=4.4u ws=13.6u ng=2

* switched capacitors
xcp TP plate_p cap_cmim w={wc} l={wc}
xcn TN plate_n cap_cmim w={wc} l={wc}
xms plate_p B plate_n VSS sg13_lv_nmos w={ws} l=0.13u ng={ng} as={ws*0.34e-6} ad={ws*0.34e-6} ps={2*(ws+ng*0.34e-6)} pd={2*(ws+ng*0.34e-6)} $ ron 1 kohm um, 428 ua/um at l 0.13

* switch bias
* The bank has no supply pin, so the off state takes its bias from the tank
* common mode (VDD through the coil) and the on state pulls both plates to VSS.
xra plate_p TP VSS rppd w=0.5u l=192u $ 100 kohm
xrb plate_n TN VSS rppd w=0.5u l=192u $ 100 kohm
xmda plate_p B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-down, 428 ua/um at l 0.13
xmdb plate_n B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-down, 428 ua/um at l 0.13
.ends vco_bank_bit

.subckt vco_bank TP TN VSS B4 B3 B2 B1 B0

* binary bank, lsb step about 9 ff differential
* Every bit is sized 0.26 unit above its binary weight, because the bias
* network's fixed parasitic takes about that much off each bit's step.
x4 TP TN VSS B4 vco_bank_bit wc=15.71u ws=173.4u ng=32
x3 TP TN VSS B3 vco_bank_bit wc=11.27u ws=89.2u ng=16
x2 TP TN VSS B2 vco_bank_bit wc=8.09u ws=46u ng=8
x1 TP TN VSS B1 vco_bank_bit wc=5.89u ws=24.4u ng=4
x0 TP TN VSS B0 vco_bank_bit wc=4.4u ws=13.6u ng=2

* fixed tank capacitance
xcf TP TN cap_cmim w=9.59u l=9.59u $ 138 ff
.ends vco_bank
