.subckt vco_amp VDD VSS TP TN IREF_VCO TAIL

* The amplitude target is a tap difference of one rppd ladder, a fixed share of VDD, so it
* does not move with temperature. The replica followers cancel the detector's threshold.

* bias mirrors from IREF_VCO, 50 ua
xmn_ref IREF_VCO IREF_VCO VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u $ 5 ua/um
xmn_det pk IREF_VCO VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ detector sink, 10 ua
xmn_rep rpk IREF_VCO VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ replica sink, 10 ua
xmn_pb pbias IREF_VCO VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 ua into the pmos diode
xmp_pb pbias pbias VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ 2.5 ua/um
xmp_ota ota_tail pbias VDD VDD sg13_lv_pmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u $ error amplifier, 40 ua, 4 mv/ns into c_int
xmp_lim lim_tail pbias VDD VDD sg13_lv_pmos w=144u l=1u ng=36 as=48.96p ad=48.96p ps=312.12u pd=312.12u $ 360 ua, so code 31 holds its amplitude at slow and -40 c
xmp_start TAIL pbias VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ 20 ua, a floor of 0.8 ma of tail

* target ladder, 240 kohm, taps at 0.625, 0.475, 0.45 and 0.2 of vdd
xr_l1 VDD vtop VSS rppd w=0.5u l=172.8u $ 90 kohm
xr_l2 vtop vbias VSS rppd w=0.5u l=69.1u $ 36 kohm, the target, about 0.55 v of tank
xr_l3 vbias vstart VSS rppd w=0.5u l=11.5u $ 6 kohm
xr_l4 vstart vlim VSS rppd w=0.5u l=115.2u $ 60 kohm
xr_l5 vlim VSS VSS rppd w=0.5u l=92.2u $ 48 kohm
xc_top vtop VSS cap_cmim w=36.5u l=36.5u $ 2 pf
xc_bias vbias VSS cap_cmim w=36.5u l=36.5u $ 2 pf
xc_start vstart VSS cap_cmim w=26u l=26u $ 1 pf
xc_lim vlim VSS cap_cmim w=26u l=26u $ 1 pf

* peak detector, ac coupled to the tank
xc_cp TP gp cap_cmim w=10u l=10u $ 150 ff, so the gate sees 0.85 of the tank
xc_cn TN gn cap_cmim w=10u l=10u $ 150 ff
xr_bp gp vbias VSS rhigh w=0.5u l=184u $ 500 kohm, corner 3 mhz
xr_bn gn vbias VSS rhigh w=0.5u l=184u $ 500 kohm
xmd_p VDD gp pk VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ weak inversion at the peak
xmd_n VDD gn pk VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xc_pk pk VSS cap_cmim w=18.3u l=18.3u $ 0.5 pf, 20 mv/ns of droop

* replica detector at the target
* The replica runs at 2.4 times the detector's current density, which cancels the temperature
* drift of the detector's offset from its short conduction at the peak.
xmr_a VDD vtop rpk VSS sg13_lv_nmos w=3.33u l=0.5u as=1.13p ad=1.13p ps=7.34u pd=7.34u $ 1/2.4 of a follower
xmr_b VDD vtop rpk VSS sg13_lv_nmos w=3.33u l=0.5u as=1.13p ad=1.13p ps=7.34u pd=7.34u
xc_rpk rpk VSS cap_cmim w=18.3u l=18.3u $ 0.5 pf

* error integrator, ctrl rises when the peak is above the replica
xmp_in1 in1 pk ota_tail VDD sg13_lv_pmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=86.8u pd=86.8u $ weak inversion, low flicker and dibl
xmp_in2 ctrl rpk ota_tail VDD sg13_lv_pmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=86.8u pd=86.8u
xmn_ld1 in1 in1 VSS VSS sg13_lv_nmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u $ mirror load, long against dibl: ctrl sits 0.2 to 0.6 v from in1
xmn_ld2 ctrl in1 VSS VSS sg13_lv_nmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
xc_int VDD ctrl cap_cmim w=36.5u l=36.5u $ 2 pf, about 2 mhz of loop bandwidth

* tail current limiter, tail = 40 * (floor + steered share of lim_tail)
xmp_l1 TAIL ctrl lim_a VDD sg13_lv_pmos w=40u l=0.5u ng=8 as=13.6p ad=13.6p ps=84.8u pd=84.8u $ moderate inversion at 80 ua
xmp_l2 VSS vlim lim_b VDD sg13_lv_pmos w=40u l=0.5u ng=8 as=13.6p ad=13.6p ps=84.8u pd=84.8u
xr_la lim_tail lim_a VSS rppd w=2.2u l=7.7u $ 0.9 kohm, sets the loop gain
xr_lb lim_tail lim_b VSS rppd w=2.2u l=7.7u $ 0.9 kohm
xmn_tail TAIL TAIL VSS VSS sg13_lv_nmos w=4.2u l=0.5u as=1.43p ad=1.43p ps=9.08u pd=9.08u $ one finger of the core tail

* ctrl is held at vstart while IREF_VCO is off, so the core restarts at about 3 ma
xmn_ok bias_ok IREF_VCO VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 ua when biased
xmp_ok bias_ok VSS VDD VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, under 1 ua
xmp_inv hold_b bias_ok VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmn_inv hold_b bias_ok VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmp_hold ctrl hold_b vstart VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ctrl to vstart
.ends vco_amp
