.subckt pfd_flop_up VDD VSS CK RST Q QD

* precharge and reset of a
xmp1 s1 RST VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 165 ua/um on, l 0.13
xmp2 a CK s1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 165 ua/um on, l 0.13
xmn1 a RST VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reset of a, in the overlap

* edge capture
xmp3 b a VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ reset of b, in the overlap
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
xmp5 Q b VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ fast rise into the reset gate, in the overlap
xmn6 QD b VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 428 ua/um on, l 0.13
xmp6 QD b VDD VDD sg13_lv_pmos w=5.2u l=0.13u as=1.768p ad=1.768p ps=11.08u pd=11.08u $ 165 ua/um on, l 0.13
.ends

.subckt pfd_flop_dn VDD VSS CK RST Q QD

* precharge and reset of a
xmp1 s1 RST VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 165 ua/um on, l 0.13
xmp2 a CK s1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 165 ua/um on, l 0.13
xmn1 a RST VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reset of a, in the overlap

* edge capture
xmp3 b a VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ reset of b, in the overlap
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
xmp5 Q b VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ fast rise into the reset gate, in the overlap
xmn6 QD b VSS VSS sg13_lv_nmos w=1.27u l=0.13u as=0.4318p ad=0.4318p ps=3.22u pd=3.22u $ 0.635 of up, as the driver
xmp6 QD b VDD VDD sg13_lv_pmos w=3.3u l=0.13u as=1.122p ad=1.122p ps=7.28u pd=7.28u $ 0.635 of up, as the driver

* dummy gate load, so b sees the load of the up flop
xmn7 spare b VSS VSS sg13_lv_nmos w=0.73u l=0.13u as=0.2482p ad=0.2482p ps=2.14u pd=2.14u $ with xmn6, the up flop's xmn6
xmp7 spare b VDD VDD sg13_lv_pmos w=1.9u l=0.13u as=0.646p ad=0.646p ps=4.48u pd=4.48u $ with xmp6, the up flop's xmp6
.ends

.subckt pfd_driver_up VDD VSS Q OUT OUTB
xmn1 x Q VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 428 ua/um on, l 0.13
xmp1 x Q VDD VDD sg13_lv_pmos w=7.8u l=0.13u as=2.652p ad=2.652p ps=16.28u pd=16.28u $ 165 ua/um on, l 0.13

* true output, transmission gate in place of an inverter
xmn2 y VDD x VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 428 ua/um on, l 0.13
xmp2 y VSS x VDD sg13_lv_pmos w=3.12u l=0.13u as=1.0608p ad=1.0608p ps=6.92u pd=6.92u $ 165 ua/um on, l 0.13
xmn3 OUT y VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 428 ua/um on, l 0.13
xmp3 OUT y VDD VDD sg13_lv_pmos w=10.4u l=0.13u as=3.536p ad=3.536p ps=21.48u pd=21.48u $ 165 ua/um on, l 0.13

* complement output
* The last stage is 0.7 of the true output's. As strong as that one, it left about 10 fC
* (proportional) and 0.7 fC (integral) a pulse beyond the static currents times the widths.
xmn4 z x VSS VSS sg13_lv_nmos w=1.7u l=0.13u as=0.578p ad=0.578p ps=4.08u pd=4.08u $ 428 ua/um on, l 0.13
xmp4 z x VDD VDD sg13_lv_pmos w=4.42u l=0.13u as=1.5028p ad=1.5028p ps=9.52u pd=9.52u $ 165 ua/um on, l 0.13
xmn5 OUTB z VSS VSS sg13_lv_nmos w=2.8u l=0.13u as=0.952p ad=0.952p ps=6.28u pd=6.28u $ 0.7 of xmp3 and xmn3
xmp5 OUTB z VDD VDD sg13_lv_pmos w=7.28u l=0.13u as=2.475p ad=2.475p ps=15.24u pd=15.24u $ 0.7 of xmp3 and xmn3
.ends

.subckt pfd_driver_dn VDD VSS Q OUT OUTB
* 0.635 of the up driver, which matches the up and dn rise delays into the pump's switches
* and the wires. x rises slower still, so that UP less DN equals the phase error with REF and
* FDIV from their own drivers.
xmn1 x Q VSS VSS sg13_lv_nmos w=1.9u l=0.13u as=0.646p ad=0.646p ps=4.48u pd=4.48u $ 0.635 of up
xmp1 x Q VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.51 of up, dn width against up width

* true output, transmission gate in place of an inverter
xmn2 y VDD x VSS sg13_lv_nmos w=0.76u l=0.13u as=0.2584p ad=0.2584p ps=2.2u pd=2.2u $ 0.635 of up
xmp2 y VSS x VDD sg13_lv_pmos w=1.98u l=0.13u as=0.6732p ad=0.6732p ps=4.64u pd=4.64u $ 0.635 of up
xmn3 OUT y VSS VSS sg13_lv_nmos w=2.54u l=0.13u as=0.8636p ad=0.8636p ps=5.76u pd=5.76u $ 0.635 of up
xmp3 OUT y VDD VDD sg13_lv_pmos w=6.6u l=0.13u as=2.244p ad=2.244p ps=13.88u pd=13.88u $ 0.635 of up

* complement output, last stage weakened as in the up driver
xmn4 z x VSS VSS sg13_lv_nmos w=1.08u l=0.13u as=0.3672p ad=0.3672p ps=2.84u pd=2.84u $ 0.635 of up
xmp4 z x VDD VDD sg13_lv_pmos w=2.8u l=0.13u as=0.952p ad=0.952p ps=6.28u pd=6.28u $ 0.635 of up
xmn5 OUTB z VSS VSS sg13_lv_nmos w=1.778u l=0.13u as=0.6045p ad=0.6045p ps=4.236u pd=4.236u $ 0.7 of xmp3 and xmn3
xmp5 OUTB z VDD VDD sg13_lv_pmos w=4.62u l=0.13u as=1.571p ad=1.571p ps=9.92u pd=9.92u $ 0.7 of xmp3 and xmn3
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
xrd nand slow VSS rppd w=0.5u l=4.3u
xmnd rst slow sd VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ two in series, ends the reset
xmne sd PFD_EN VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ two in series, ends the reset
xmpd rst slow VDD VDD sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ drives both flops' reset, in the overlap

* hold both flops reset while PFD_EN is low
xmpe rst PFD_EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static hold, speed not needed

* drivers
xdup VDD VSS qdup UP UPB pfd_driver_up
xddn VDD VSS qddn DN DNB pfd_driver_dn
.ends
