.subckt varactor TP TN VI VP VSS

* integral section
* Minimum length is used on purpose. Its higher threshold centres the C-V
* curve on the VI window, where l = 0.5 um puts the steep part near 0.8 V.
xmip VI TP VI VSS sg13_lv_nmos w=156u l=0.13u ng=39 rfmode=1 as=53.04p ad=53.04p ps=338.52u pd=338.52u $ reach of 1.6 bank steps a side, 4 um fingers for tank q
xmin VI TN VI VSS sg13_lv_nmos w=156u l=0.13u ng=39 rfmode=1 as=53.04p ad=53.04p ps=338.52u pd=338.52u $ reach of 1.6 bank steps a side, 4 um fingers for tank q

* proportional section
xmpp VP TP VP VSS sg13_lv_nmos w=3.1u l=0.5u ng=2 rfmode=1 as=1.054p ad=1.054p ps=7.56u pd=7.56u $ varactor, steepest near vref at l 0.5
xmpn VP TN VP VSS sg13_lv_nmos w=3.1u l=0.5u ng=2 rfmode=1 as=1.054p ad=1.054p ps=7.56u pd=7.56u $ varactor, steepest near vref at l 0.5
.ends varactor
