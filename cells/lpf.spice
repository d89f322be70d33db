.subckt lpf VDD VSS VP VI VI_SEL1 VI_SEL0 PUMP_EN

* loop filter
xr_p VP vref VSS rppd w=1u l=38.7u
xc_p VP VSS cap_cmim w=21u l=21u
xc_i1 VI VSS cap_cmim w=61.1u l=61.1u $ ci 11.9 pf with the pump and varactor, holds ii*ki/ci at ki 410 mhz/v
xc_i2 VI VSS cap_cmim w=61.1u l=61.1u $ second half of ci

* reference ladder
xr_ref_top VDD vref VSS rppd w=4u l=21.6u $ thevenin 850 ohm
xr_ref_bottom vref VSS VSS rppd w=4u l=32.52u $ thevenin 850 ohm
xc_vref vref VSS cap_cmim w=52u l=52u

* vi tap ladder
* The taps have a ladder of their own, so that a calibration leg's current
* through RP into vref leaves VI where it is.
* The lower half is rsil, so the taps rise with temperature and follow the tank,
* which runs slower when hot.
* At -40 C the taps sit at 0.263, 0.505 and 0.746 of VDD, and at 125 C near
* 0.32, 0.62 and 0.80, so they are shares of VDD at one temperature only.
xr_tap3 VDD vi_hi VSS rppd w=4u l=12.79u $ thevenin 920 ohm at vi_mid, 27 c
xr_tap2 vi_hi vi_mid VSS rppd w=4u l=12.13u $ thevenin 920 ohm at vi_mid, 27 c
xr_tap1 vi_mid vi_lo VSS rsil w=2u l=289.8u $ rsil, tc about +3100 ppm/K against +160 for rppd
xr_tap0 vi_lo VSS VSS rsil w=2u l=314.9u $ rsil, tc about +3100 ppm/K against +160 for rppd
xc_vi_hi vi_hi VSS cap_cmim w=26u l=26u
xc_vi_mid vi_mid VSS cap_cmim w=26u l=26u
xc_vi_lo vi_lo VSS cap_cmim w=26u l=26u

* select decode
xmn_inv_sel1 sel1_b VI_SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmp_inv_sel1 sel1_b VI_SEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter
xmn_inv_sel0 sel0_b VI_SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmp_inv_sel0 sel0_b VI_SEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter
xmn_inv_en en_b PUMP_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmp_inv_en en_b PUMP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter

* vi select, 01 low, 10 mid, 11 high
xmn_lo1 VI sel1_b lo_n VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ select switch
xmn_lo2 lo_n VI_SEL0 vi_lo VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ select switch
xmp_lo1 VI VI_SEL1 lo_p VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ select switch
xmp_lo2 lo_p sel0_b vi_lo VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ select switch
xmn_mid1 VI VI_SEL1 mid_n VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ select switch
xmn_mid2 mid_n sel0_b vi_mid VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ select switch
xmp_mid1 VI sel1_b mid_p VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ select switch
xmp_mid2 mid_p VI_SEL0 vi_mid VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ select switch
xmn_hi1 VI VI_SEL1 hi_n VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ select switch
xmn_hi2 hi_n VI_SEL0 vi_hi VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ select switch
xmp_hi1 VI sel1_b hi_p VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ select switch
xmp_hi2 hi_p sel0_b vi_hi VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ select switch

* vp rests at vref while the pumps are off
xmn_rest VP en_b vref VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ rest switch
xmp_rest VP PUMP_EN vref VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ rest switch
.ends lpf
