.subckt varactor TP TN VI VP VSS

* integral section
* Minimum length is used on purpose. Its higher threshold centres the C-V
* curve on the VI window, where l = 0.5 um puts the steep part near 0.8 V.
xmip VI TP VI VSS sg13_lv_nmos w=156u l=0.13u ng=39 rfmode=1 as=53.04p ad=53.04p ps=338.52u pd=338.52u $ reach of 1.6 bank steps a side, 4 um fingers for tank q
xmin VI TN VI VSS sg13_lv_nmos w=156u l=0.13u ng=39 rfmode=1 as=53.04p ad=53.04p ps=338.52u pd=338.52u $ reach of 1.6 bank steps a side, 4 um fingers for tank q

* proportional section
* At L = 0.2 um the slope peaks at VREF, so KP is flat to first order in VP and
* a small shift of the curve moves it little. At 0.5 um the peak sat 0.07 V
* above VREF at typical.
xmpp VP TP VP VSS sg13_lv_nmos w=13.6u l=0.2u ng=4 rfmode=1 as=4.624p ad=4.624p ps=29.92u pd=29.92u $ kp about 100 mhz/v at vref, slope peak on vref
xmpn VP TN VP VSS sg13_lv_nmos w=13.6u l=0.2u ng=4 rfmode=1 as=4.624p ad=4.624p ps=29.92u pd=29.92u $ kp about 100 mhz/v at vref, slope peak on vref
.ends varactor
