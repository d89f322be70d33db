* div23_cml: CML Vaucher 2/3 cell
* Currents at scale 1 add to 4.2 mA. Widths follow the current, at the densities given for
* half the tail current, and each rppd load is widened by scale at fixed length, so its
* resistance falls as 1/scale. Tail finger counts are rounded, and the rounding keeps the
* totals at 2.5 and 1.6 mA.
*
* Cell 1 (scale 1) runs at the oscillator's rate, up to 7.3 GHz. Its pairs run at 42 ua/um
* and its hold pairs at 63 ua/um to lighten its output nodes, and its clock pairs at
* 30 ua/um are switches with the tails near 0.16 v at slow. The hold loop gain there is
* 1.03 to 1.16 with 0.4 to 0.5 v of clock and below one at 0.3 v, so div_buf gives cell 1
* a 0.5 v clock. Cells 2 and 3 are clocked by the cell before, with slow edges and about
* 0.3 v of swing at slow, so their hold-side clock device is 1.5 times wider and both
* latches of a cell hold near the clock crossing.

.subckt div23_cml_latch VDD VSS DP DN CP CN QP QN IREF_CML cur=1m scale=1
* tail fingers match the 10 um bias diode, because the model's current per width
* rises with finger width (a 100 um single finger mirrors 1.8 times the current)
.param nt={max(1, floor(cur*scale/100e-6 + 0.5))}
.param wp={cur*scale/(scale > 0.8 ? 83 : 50)}
.param np={max(1, floor(wp/10e-6 + 0.999))}
.param wq={cur*scale/(scale > 0.8 ? 125 : 50)}
.param nq={max(1, floor(wq/10e-6 + 0.999))}
.param wc={cur*scale/(scale > 0.8 ? 60 : 100)}
.param nc={max(1, floor(wc/10e-6 + 0.999))}
.param wh={wc*(scale > 0.8 ? 1 : 1.5)}
.param nh={max(1, floor(wh/10e-6 + 0.999))}
xrp VDD QP VSS rppd w={2e-6*scale} l={(0.9/cur - 70)/257*1e-6} $ 0.45 v at nominal cur
xrn VDD QN VSS rppd w={2e-6*scale} l={(0.9/cur - 70)/257*1e-6} $ 0.45 v at nominal cur
xmt tail IREF_CML VSS VSS sg13_lv_nmos w={nt*10e-6} l=0.26e-6 ng={nt} as={nt*3.4e-12} ad={nt*3.4e-12} ps={nt*20.68e-6} pd={nt*20.68e-6} $ 10 ua/um in 10 um fingers

* clock pair
xmcs sample CP tail VSS sg13_lv_nmos w={wc} l=0.13e-6 ng={nc} as={wc*0.34e-6} ad={wc*0.34e-6} ps={2*(wc+nc*0.34e-6)} pd={2*(wc+nc*0.34e-6)} $ 30 ua/um in cell 1, 50 below
xmch hold CN tail VSS sg13_lv_nmos w={wh} l=0.13e-6 ng={nh} as={wh*0.34e-6} ad={wh*0.34e-6} ps={2*(wh+nh*0.34e-6)} pd={2*(wh+nh*0.34e-6)} $ 33 ua/um below scale 0.8

* sampling pair
xmdp QN DP sample VSS sg13_lv_nmos w={wp} l=0.13e-6 ng={np} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+np*0.34e-6)} pd={2*(wp+np*0.34e-6)} $ 42 ua/um in cell 1, 25 below
xmdn QP DN sample VSS sg13_lv_nmos w={wp} l=0.13e-6 ng={np} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+np*0.34e-6)} pd={2*(wp+np*0.34e-6)} $ 42 ua/um in cell 1, 25 below

* hold pair
xmhp QN QP hold VSS sg13_lv_nmos w={wq} l=0.13e-6 ng={nq} as={wq*0.34e-6} ad={wq*0.34e-6} ps={2*(wq+nq*0.34e-6)} pd={2*(wq+nq*0.34e-6)} $ 63 ua/um in cell 1 holds 0.45 v at slow, 25 below
xmhn QP QN hold VSS sg13_lv_nmos w={wq} l=0.13e-6 ng={nq} as={wq*0.34e-6} ad={wq*0.34e-6} ps={2*(wq+nq*0.34e-6)} pd={2*(wq+nq*0.34e-6)} $ 63 ua/um in cell 1 holds 0.45 v at slow, 25 below
.ends div23_cml_latch

* latch whose input is D and P, with P a static CMOS bit
.subckt div23_cml_latchp VDD VSS DP DN P CP CN QP QN IREF_CML cur=1m scale=1
* tail fingers match the 10 um bias diode, because the model's current per width
* rises with finger width (a 100 um single finger mirrors 1.8 times the current)
.param nt={max(1, floor(cur*scale/100e-6 + 0.5))}
.param wp={cur*scale/(scale > 0.8 ? 83 : 50)}
.param np={max(1, floor(wp/10e-6 + 0.999))}
.param wq={cur*scale/(scale > 0.8 ? 125 : 50)}
.param nq={max(1, floor(wq/10e-6 + 0.999))}
.param wc={cur*scale/(scale > 0.8 ? 60 : 100)}
.param nc={max(1, floor(wc/10e-6 + 0.999))}
.param wh={wc*(scale > 0.8 ? 1 : 1.5)}
.param nh={max(1, floor(wh/10e-6 + 0.999))}
xrp VDD QP VSS rppd w={2e-6*scale} l={(0.9/cur - 70)/257*1e-6} $ 0.45 v at nominal cur
xrn VDD QN VSS rppd w={2e-6*scale} l={(0.9/cur - 70)/257*1e-6} $ 0.45 v at nominal cur
xmt tail IREF_CML VSS VSS sg13_lv_nmos w={nt*10e-6} l=0.26e-6 ng={nt} as={nt*3.4e-12} ad={nt*3.4e-12} ps={nt*20.68e-6} pd={nt*20.68e-6} $ 10 ua/um in 10 um fingers

* clock pair
xmcs sample CP tail VSS sg13_lv_nmos w={wc} l=0.13e-6 ng={nc} as={wc*0.34e-6} ad={wc*0.34e-6} ps={2*(wc+nc*0.34e-6)} pd={2*(wc+nc*0.34e-6)} $ 30 ua/um in cell 1, 50 below
xmch hold CN tail VSS sg13_lv_nmos w={wh} l=0.13e-6 ng={nh} as={wh*0.34e-6} ad={wh*0.34e-6} ps={2*(wh+nh*0.34e-6)} pd={2*(wh+nh*0.34e-6)} $ 33 ua/um below scale 0.8

* sampling pair, true side opened by P
xmdp QN DP gated VSS sg13_lv_nmos w={wp} l=0.13e-6 ng={np} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+np*0.34e-6)} pd={2*(wp+np*0.34e-6)} $ 42 ua/um in cell 1, 25 below
xmsw gated P sample VSS sg13_lv_nmos w={2*wp} l=0.13e-6 ng={2*np} as={2*wp*0.34e-6} ad={2*wp*0.34e-6} ps={4*(wp+np*0.34e-6)} pd={4*(wp+np*0.34e-6)} $ switch in triode, 2x pair
xmdn QP DN sample VSS sg13_lv_nmos w={wp} l=0.13e-6 ng={np} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+np*0.34e-6)} pd={2*(wp+np*0.34e-6)} $ 42 ua/um in cell 1, 25 below

* hold pair
xmhp QN QP hold VSS sg13_lv_nmos w={wq} l=0.13e-6 ng={nq} as={wq*0.34e-6} ad={wq*0.34e-6} ps={2*(wq+nq*0.34e-6)} pd={2*(wq+nq*0.34e-6)} $ 63 ua/um in cell 1 holds 0.45 v at slow, 25 below
xmhn QP QN hold VSS sg13_lv_nmos w={wq} l=0.13e-6 ng={nq} as={wq*0.34e-6} ad={wq*0.34e-6} ps={2*(wq+nq*0.34e-6)} pd={2*(wq+nq*0.34e-6)} $ 63 ua/um in cell 1 holds 0.45 v at slow, 25 below
.ends div23_cml_latchp

* two-level and gate, A on top for the faster input
.subckt div23_cml_and VDD VSS AP AN BP BN OP ON IREF_CML cur=1m scale=1
* tail fingers match the 10 um bias diode, because the model's current per width
* rises with finger width (a 100 um single finger mirrors 1.8 times the current)
.param nt={max(1, floor(cur*scale/100e-6 + 0.5))}
.param wp={cur*scale/(scale > 0.8 ? 83 : 50)}
.param np={max(1, floor(wp/10e-6 + 0.999))}
xrp VDD OP VSS rppd w={2e-6*scale} l={(0.9/cur - 70)/257*1e-6} $ 0.45 v at nominal cur
xrn VDD ON VSS rppd w={2e-6*scale} l={(0.9/cur - 70)/257*1e-6} $ 0.45 v at nominal cur
xmt tail IREF_CML VSS VSS sg13_lv_nmos w={nt*10e-6} l=0.26e-6 ng={nt} as={nt*3.4e-12} ad={nt*3.4e-12} ps={nt*20.68e-6} pd={nt*20.68e-6} $ 10 ua/um in 10 um fingers
xmbp top BP tail VSS sg13_lv_nmos w={wp} l=0.13e-6 ng={np} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+np*0.34e-6)} pd={2*(wp+np*0.34e-6)} $ 42 ua/um in cell 1, 25 below
xmbn OP BN tail VSS sg13_lv_nmos w={wp} l=0.13e-6 ng={np} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+np*0.34e-6)} pd={2*(wp+np*0.34e-6)} $ 42 ua/um in cell 1, 25 below
xmap ON AP top VSS sg13_lv_nmos w={wp} l=0.13e-6 ng={np} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+np*0.34e-6)} pd={2*(wp+np*0.34e-6)} $ 42 ua/um in cell 1, 25 below
xman OP AN top VSS sg13_lv_nmos w={wp} l=0.13e-6 ng={np} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+np*0.34e-6)} pd={2*(wp+np*0.34e-6)} $ 42 ua/um in cell 1, 25 below
.ends div23_cml_and

.subckt div23_cml VDD VSS CKP CKN OP ON MIP MIN MOP MON P IREF_CML scale=1

* prescaler loop, latch 1 transparent while the clock is low
xand1 VDD VSS ON OP q4n q4p d1p d1n IREF_CML div23_cml_and cur=0.7m scale={scale} $ below cml_latch 0.8 ma 20 ff, 55 ps
xl1 VDD VSS d1p d1n CKN CKP q1p q1n IREF_CML div23_cml_latch cur=0.8m scale={scale} $ cml_latch 0.8 ma 20 ff, 55 ps
xl2 VDD VSS q1p q1n CKP CKN OP ON IREF_CML div23_cml_latch cur={scale > 0.5 ? 1.2e-3 : 1.0e-3} scale={scale} $ cml_latch 1.0 ma 40 ff, 59 ps, 1.2 ma in cells 1 and 2 for cell 2's modulus at the slow top

* end-of-cycle logic
xand3 VDD VSS OP ON MIP MIN d3p d3n IREF_CML div23_cml_and cur=0.5m scale={scale} $ cml_latch 0.5 ma 20 ff, 65 ps
xl3 VDD VSS d3p d3n CKN CKP MOP MON IREF_CML div23_cml_latch cur=0.6m scale={scale} $ cml_latch 0.5 to 0.8 ma 40 ff
xl4 VDD VSS MOP MON P CKP CKN q4p q4n IREF_CML div23_cml_latchp cur=0.4m scale={scale} $ below cml_latch 0.5 ma 10 ff, 59 ps
.ends div23_cml
