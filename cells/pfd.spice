.subckt pfd_flop_up VDD VSS CK RST Q QD

* precharge and reset of a
xmp1 s1 RST VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 165 ua/um on, l 0.13
xmp2 a CK s1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 165 ua/um on, l 0.13
xmn1 a RST VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 428 ua/um on, l 0.13

* edge capture
xmp3 b a VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 165 ua/um on, l 0.13
xmn2 b CK s2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 428 ua/um on, l 0.13
xmn3 s2 a VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 428 ua/um on, l 0.13

* keeper
* b floats while the other input is awaited, which can take many cycles during
* acquisition, so a long-channel keeper holds it against leakage at 125 c.
xmp4 b Q VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, l 0.50
xmn4 b Q VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, l 0.50

* outputs
* the reset gate and the driver take separate copies of q, so the reset gate's
* miller kick does not reach the driver and the pump edge.
xmn5 Q b VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 428 ua/um on, l 0.13
xmp5 Q b VDD VDD sg13_lv_pmos w=3.9u l=0.13u as=1.326p ad=1.326p ps=8.48u pd=8.48u $ 165 ua/um on, l 0.13
xmn6 QD b VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 428 ua/um on, l 0.13
xmp6 QD b VDD VDD sg13_lv_pmos w=5.2u l=0.13u as=1.768p ad=1.768p ps=11.08u pd=11.08u $ 165 ua/um on, l 0.13
.ends

.subckt pfd_flop_dn VDD VSS CK RST Q QD

* precharge and reset of a
xmp1 s1 RST VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 165 ua/um on, l 0.13
xmp2 a CK s1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 165 ua/um on, l 0.13
xmn1 a RST VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 428 ua/um on, l 0.13

* edge capture
xmp3 b a VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 165 ua/um on, l 0.13
xmn2 b CK s2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 428 ua/um on, l 0.13
xmn3 s2 a VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 428 ua/um on, l 0.13

* keeper
* b floats while the other input is awaited, which can take many cycles during
* acquisition, so a long-channel keeper holds it against leakage at 125 c.
xmp4 b Q VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, l 0.50
xmn4 b Q VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, l 0.50

* outputs
* the reset gate and the driver take separate copies of q, so the reset gate's
* miller kick does not reach the driver and the pump edge.
xmn5 Q b VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 428 ua/um on, l 0.13
xmp5 Q b VDD VDD sg13_lv_pmos w=3.9u l=0.13u as=1.326p ad=1.326p ps=8.48u pd=8.48u $ 165 ua/um on, l 0.13
xmn6 QD b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 428 ua/um on, l 0.13
xmp6 QD b VDD VDD sg13_lv_pmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u $ 165 ua/um on, l 0.13

* dummy gate load, so b sees the load of the up flop
xmn7 spare b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 428 ua/um on, l 0.13
xmp7 spare b VDD VDD sg13_lv_pmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u $ 165 ua/um on, l 0.13
.ends

.subckt pfd_driver_up VDD VSS Q OUT OUTB
* twice the down driver, because the pump's up switches present twice the gate load
xmn1 x Q VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 428 ua/um on, l 0.13
xmp1 x Q VDD VDD sg13_lv_pmos w=7.8u l=0.13u as=2.652p ad=2.652p ps=16.28u pd=16.28u $ 165 ua/um on, l 0.13

* true output, transmission gate in place of an inverter
xmn2 y VDD x VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 428 ua/um on, l 0.13
xmp2 y VSS x VDD sg13_lv_pmos w=3.12u l=0.13u as=1.061p ad=1.061p ps=6.92u pd=6.92u $ 165 ua/um on, l 0.13
xmn3 OUT y VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 428 ua/um on, l 0.13
xmp3 OUT y VDD VDD sg13_lv_pmos w=10.4u l=0.13u as=3.536p ad=3.536p ps=21.48u pd=21.48u $ 165 ua/um on, l 0.13

* complement output
xmn4 z x VSS VSS sg13_lv_nmos w=1.7u l=0.13u as=0.578p ad=0.578p ps=4.08u pd=4.08u $ 428 ua/um on, l 0.13
xmp4 z x VDD VDD sg13_lv_pmos w=4.42u l=0.13u as=1.503p ad=1.503p ps=9.52u pd=9.52u $ 165 ua/um on, l 0.13
xmn5 OUTB z VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 428 ua/um on, l 0.13
xmp5 OUTB z VDD VDD sg13_lv_pmos w=10.4u l=0.13u as=3.536p ad=3.536p ps=21.48u pd=21.48u $ 165 ua/um on, l 0.13
.ends

.subckt pfd_driver_dn VDD VSS Q OUT OUTB
xmn1 x Q VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 428 ua/um on, l 0.13
xmp1 x Q VDD VDD sg13_lv_pmos w=3.9u l=0.13u as=1.326p ad=1.326p ps=8.48u pd=8.48u $ 165 ua/um on, l 0.13

* true output, transmission gate in place of an inverter
xmn2 y VDD x VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 428 ua/um on, l 0.13
xmp2 y VSS x VDD sg13_lv_pmos w=1.56u l=0.13u as=0.5304p ad=0.5304p ps=3.8u pd=3.8u $ 165 ua/um on, l 0.13
xmn3 OUT y VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 428 ua/um on, l 0.13
xmp3 OUT y VDD VDD sg13_lv_pmos w=5.2u l=0.13u as=1.768p ad=1.768p ps=11.08u pd=11.08u $ 165 ua/um on, l 0.13

* complement output
xmn4 z x VSS VSS sg13_lv_nmos w=0.85u l=0.13u as=0.289p ad=0.289p ps=2.38u pd=2.38u $ 428 ua/um on, l 0.13
xmp4 z x VDD VDD sg13_lv_pmos w=2.21u l=0.13u as=0.7514p ad=0.7514p ps=5.1u pd=5.1u $ 165 ua/um on, l 0.13
xmn5 OUTB z VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 428 ua/um on, l 0.13
xmp5 OUTB z VDD VDD sg13_lv_pmos w=5.2u l=0.13u as=1.768p ad=1.768p ps=11.08u pd=11.08u $ 165 ua/um on, l 0.13
.ends

.subckt pfd VDD VSS REF FDIV PFD_EN UP UPB DN DNB

* input buffers
xmnr1 refn REF VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 428 ua/um on, l 0.13
xmpr1 refn REF VDD VDD sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u $ 165 ua/um on, l 0.13
xmnr2 refi refn VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 428 ua/um on, l 0.13
xmpr2 refi refn VDD VDD sg13_lv_pmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u $ 165 ua/um on, l 0.13
xmnf1 fdivn FDIV VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 428 ua/um on, l 0.13
xmpf1 fdivn FDIV VDD VDD sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u $ 165 ua/um on, l 0.13
xmnf2 fdivi fdivn VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 428 ua/um on, l 0.13
xmpf2 fdivi fdivn VDD VDD sg13_lv_pmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u $ 165 ua/um on, l 0.13

* flops
xup VDD VSS refi rst qup qdup pfd_flop_up
xdn VDD VSS fdivi rst qdn qddn pfd_flop_dn

* reset delay
* the rppd into the reset inverter's gate sets part of the overlap, because its
* spread over the corners is smaller than that of a gate chain.
xmna nand qup sa VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 428 ua/um on, l 0.13
xmnb sa qdn VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 428 ua/um on, l 0.13
xmpa nand qup VDD VDD sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u $ 165 ua/um on, l 0.13
xmpb nand qdn VDD VDD sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u $ 165 ua/um on, l 0.13
xrd nand slow VSS rppd w=0.5u l=3u
xmnd rst slow sd VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ twice the inverter's, two in series
xmne sd PFD_EN VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ twice the inverter's, two in series
xmpd rst slow VDD VDD sg13_lv_pmos w=3.9u l=0.13u as=1.326p ad=1.326p ps=8.48u pd=8.48u $ 165 ua/um on, l 0.13

* hold both flops reset while PFD_EN is low
xmpe rst PFD_EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static hold, speed not needed

* drivers
xdup VDD VSS qdup UP UPB pfd_driver_up
xddn VDD VSS qddn DN DNB pfd_driver_dn
.ends
