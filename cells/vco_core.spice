.subckt vco_core VDD VSS TP TN TAIL

* tail, 40 times the amplitude loop's diode
xr1 TAIL gate VSS rppd w=0.5u l=9.6u $ 5 kohm, 32 mhz with c1, so a start disturbs the gate for a few ns only
xc1 gate VSS cap_cmim w=26u l=26u $ 1 pf
xmt common gate VSS VSS sg13_lv_nmos w=168u l=0.5u ng=40 as=57.12p ad=57.12p ps=363.2u pd=363.2u $ gm/id 7.5 at l 0.5, 20.6 ua/um

* cross-coupled pair
xma TP TN common VSS sg13_lv_nmos w=64u l=0.13u ng=16 as=21.76p ad=21.76p ps=138.9u pd=138.9u $ gm/id 9.3 at l 0.13, 30.4 ua/um
xmb TN TP common VSS sg13_lv_nmos w=64u l=0.13u ng=16 as=21.76p ad=21.76p ps=138.9u pd=138.9u $ gm/id 9.3 at l 0.13, 30.4 ua/um
.ends vco_core
