.subckt pfd_flop VDD VSS CK RST Q QD
* The flops, input buffers and drivers are three times the width their speed needs, because
* their threshold mismatch sets the width offset between UP and DN.

* precharge and reset of a
xmp1 s1 RST VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 165 ua/um on, l 0.13
xmp2 a CK s1 VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 165 ua/um on, l 0.13
xmn1 a RST VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ reset of a, in the overlap

* edge capture
xmp3 b a VDD VDD sg13_lv_pmos w=18u l=0.13u ng=3 as=6.12p ad=6.12p ps=38.04u pd=38.04u $ reset of b, in the overlap
xmn2 b CK s2 VSS sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u $ 428 ua/um on, l 0.13
xmn3 s2 a VSS VSS sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u $ 428 ua/um on, l 0.13

* keeper
* b floats while the other input is awaited, which can take many cycles during
* acquisition, so a long-channel keeper holds it against leakage at 125 c.
xmp4 b Q VDD VDD sg13_lv_pmos w=0.9u l=0.5u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ weak keeper, l 0.50
xmn4 b Q VSS VSS sg13_lv_nmos w=0.9u l=0.5u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ weak keeper, l 0.50

* outputs
* the reset gate and the driver take separate copies of q, so the reset gate's
* miller kick does not reach the driver and the pump edge.
xmn5 Q b VSS VSS sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=3.06p ps=19.36u pd=19.36u $ 428 ua/um on, l 0.13
xmp5 Q b VDD VDD sg13_lv_pmos w=24u l=0.13u ng=3 as=8.16p ad=8.16p ps=50.04u pd=50.04u $ fast rise into the reset gate, in the overlap
xmn6 QD b VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 428 ua/um on, l 0.13
xmp6 QD b VDD VDD sg13_lv_pmos w=15.6u l=0.13u ng=2 as=5.304p ad=5.304p ps=32.56u pd=32.56u $ 165 ua/um on, l 0.13
.ends

.subckt pfd_driver VDD VSS Q OUT OUTB
xmn1 x Q VSS VSS sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=3.06p ps=19.36u pd=19.36u $ 428 ua/um on, l 0.13
xmp1 x Q VDD VDD sg13_lv_pmos w=23.4u l=0.13u ng=3 as=7.956p ad=7.956p ps=48.84u pd=48.84u $ 165 ua/um on, l 0.13

* true output, transmission gate in place of an inverter
xmn2 y VDD x VSS sg13_lv_nmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u $ 428 ua/um on, l 0.13
xmp2 y VSS x VDD sg13_lv_pmos w=9.36u l=0.13u ng=2 as=3.1824p ad=3.1824p ps=20.08u pd=20.08u $ 165 ua/um on, l 0.13
xmn3 OUT y VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u $ 428 ua/um on, l 0.13
xmp3 OUT y VDD VDD sg13_lv_pmos w=31.2u l=0.13u ng=4 as=10.608p ad=10.608p ps=65.12u pd=65.12u $ 165 ua/um on, l 0.13

* complement output
* The last stage is 0.7 of the true output's. As strong as that one, it left about 10 fC
* (proportional) and 0.7 fC (integral) a pulse beyond the static currents times the widths.
xmn4 z x VSS VSS sg13_lv_nmos w=5.1u l=0.13u as=1.734p ad=1.734p ps=10.88u pd=10.88u $ 428 ua/um on, l 0.13
xmp4 z x VDD VDD sg13_lv_pmos w=13.26u l=0.13u ng=2 as=4.5084p ad=4.5084p ps=27.88u pd=27.88u $ 165 ua/um on, l 0.13
xmn5 OUTB z VSS VSS sg13_lv_nmos w=8.4u l=0.13u ng=2 as=2.856p ad=2.856p ps=18.16u pd=18.16u $ 0.7 of xmp3 and xmn3
xmp5 OUTB z VDD VDD sg13_lv_pmos w=21.84u l=0.13u ng=3 as=7.4256p ad=7.4256p ps=45.72u pd=45.72u $ 0.7 of xmp3 and xmn3
.ends

.subckt pfd VDD VSS REF FDIV PFD_EN UP UPB DN DNB

* input buffers
xmnr1 refn REF VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 428 ua/um on, l 0.13
xmpr1 refn REF VDD VDD sg13_lv_pmos w=3.9u l=0.13u as=1.326p ad=1.326p ps=8.48u pd=8.48u $ 165 ua/um on, l 0.13
xmnr2 refi refn VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 428 ua/um on, l 0.13
xmpr2 refi refn VDD VDD sg13_lv_pmos w=7.8u l=0.13u as=2.652p ad=2.652p ps=16.28u pd=16.28u $ 165 ua/um on, l 0.13
xmnf1 fdivn FDIV VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 428 ua/um on, l 0.13
xmpf1 fdivn FDIV VDD VDD sg13_lv_pmos w=3.9u l=0.13u as=1.326p ad=1.326p ps=8.48u pd=8.48u $ 165 ua/um on, l 0.13
xmnf2 fdivi fdivn VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 428 ua/um on, l 0.13
xmpf2 fdivi fdivn VDD VDD sg13_lv_pmos w=7.8u l=0.13u as=2.652p ad=2.652p ps=16.28u pd=16.28u $ 165 ua/um on, l 0.13

* flops
xup VDD VSS refi rst qup qdup pfd_flop
xdn VDD VSS fdivi rst qdn qddn pfd_flop

* reset gate
* two halves with swapped inputs, so qup and qdn see the same load and the delay does
* not depend on which flop fires last.
xmna1 nand qup sa1 VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ half of the stack
xmnb1 sa1 qdn VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ half of the stack
xmna2 nand qdn sa2 VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ half of the stack
xmnb2 sa2 qup VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ half of the stack
xmpa nand qup VDD VDD sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u $ 165 ua/um on, l 0.13
xmpb nand qdn VDD VDD sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u $ 165 ua/um on, l 0.13

* reset delay
* the rppd into the enable gate sets part of the overlap, because its spread over the
* corners is smaller than that of a gate chain.
xrd nand slow VSS rppd w=0.5u l=3.8u
xmnd rst slow sd VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ two in series, ends the reset
xmne sd PFD_EN VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ two in series, ends the reset
xmpd rst slow VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u $ drives both flops' reset, in the overlap

* hold both flops reset while PFD_EN is low
xmpe rst PFD_EN VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ static hold of the three flop-sized reset load

* drivers
* UP and DN have the same driver. The pumps load UP and UPB with PMOS switches and DN and
* DNB with NMOS ones, so DN and DNB carry dummy gates that bring their charge to that of UP
* and UPB on both edges. UP and DN then rise and fall within 0.3 ps of each other at every
* corner, without a delay set at one of them. The dummies were sized against the pumps'
* steering switches (44 um PMOS, 16 um NMOS on each line) and must follow them.
xdup VDD VSS qdup UP UPB pfd_driver
xddn VDD VSS qddn DN DNB pfd_driver

* load dummies
xmln_dn VSS DN VSS VSS sg13_lv_nmos w=6.3u l=0.13u ng=3 as=2.142p ad=2.142p ps=14.64u pd=14.64u $ dn rise against up
xmlp_dn VDD DN VDD VDD sg13_lv_pmos w=7.3u l=0.13u ng=3 as=2.482p ad=2.482p ps=16.64u pd=16.64u $ dn fall against up
xmln_dnb VSS DNB VSS VSS sg13_lv_nmos w=6.3u l=0.13u ng=3 as=2.142p ad=2.142p ps=14.64u pd=14.64u $ as on dn
xmlp_dnb VDD DNB VDD VDD sg13_lv_pmos w=7.3u l=0.13u ng=3 as=2.482p ad=2.482p ps=16.64u pd=16.64u $ as on dn
.ends
