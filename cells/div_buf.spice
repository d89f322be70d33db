* div_buf: tank to first divider cell

.subckt div_buf VDD VSS INP INN OUTP OUTN IREF_CML
xrp VDD OUTP VSS rppd w=4e-6 l=3.6e-6 $ 250 ohm, 0.5 v at 2 ma, cell 1's clock pairs need 0.5 v to switch fully at slow
xrn VDD OUTN VSS rppd w=4e-6 l=3.6e-6 $ 250 ohm, 0.5 v at 2 ma
xmt tail IREF_CML VSS VSS sg13_lv_nmos w=200e-6 l=0.26e-6 ng=20 as=68e-12 ad=68e-12 ps=413.6e-6 pd=413.6e-6 $ 2 ma, 10 ua/um
xmp OUTN INP tail VSS sg13_lv_nmos w=20e-6 l=0.13e-6 ng=2 as=6.8e-12 ad=6.8e-12 ps=41.36e-6 pd=41.36e-6 $ gm/id 7.9 at l 0.13, 50 ua/um
xmn OUTP INN tail VSS sg13_lv_nmos w=20e-6 l=0.13e-6 ng=2 as=6.8e-12 ad=6.8e-12 ps=41.36e-6 pd=41.36e-6 $ gm/id 7.9 at l 0.13, 50 ua/um
.ends div_buf
