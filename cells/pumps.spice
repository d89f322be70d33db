.subckt pumps VDD VSS EN UP UPB DN DNB VP VI PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0
+ ITRIM4 ITRIM3 ITRIM2 ITRIM1 ITRIM0 PUMP_EN CALP_UP CALP_DN CALI_UP

* reference core
* iref_cp comes from a beta multiplier of its own with an rsil resistor, whose rise with
* temperature holds Ip*RP against the rppd filter resistor (review case C2). EN low holds
* the core off.
xmn_inv_en enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmp_inv_en enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter
xmp_core_off core_gate_p EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull-up switch
xmn_core_off core_gate_n enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-down switch
xmn_core1 core_gate_n core_gate_n VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ gm/id 20 at l 0.5, 1.25 ua/um
xmn_core2 core_gate_p core_gate_n core_degen VSS sg13_lv_nmos w=64u l=0.5u ng=16 as=21.76p ad=21.76p ps=138.88u pd=138.88u $ eight times mn_core1
xr_core_sil core_degen VSS VSS rsil w=0.5u l=664u $ about 9 kohm, tc +3100 ppm
xmp_core1 core_gate_n core_gate_p VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ gm/id 10 at l 0.5, 2.5 ua/um
xmp_core2 core_gate_p core_gate_p VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ gm/id 10 at l 0.5, 2.5 ua/um

* core start-up
xmp_start1 start_mid enb VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, few ua
xmp_start2 start enb start_mid VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, few ua
xmn_start_sense start core_gate_n VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ same as mn_core1
xmn_start_kick core_gate_p start VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ start-up pull-down
xmn_start_off start enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-down switch

* filtered mirror gate and the reference current
xr_core_filter core_gate_p core_gate_pf VSS rppd w=0.5u l=77u $ 40 kohm
xc_core_filter core_gate_pf VDD cap_cmim w=26u l=26u $ 1 pf, 40 ns with the filter resistor
xmp_iref iref_cp core_gate_pf VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u $ two core units, 20 ua

* control inverters
* PUMP_EN is not needed here. It is low only while PFD_EN holds UP and DN low, and the
* steering switches then send both DAC currents into the dummies, as in lock.
xmn_inv_ptrim4 ptrim_b4 PTRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmp_inv_ptrim4 ptrim_b4 PTRIM4 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter
xmn_inv_ptrim3 ptrim_b3 PTRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmp_inv_ptrim3 ptrim_b3 PTRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter
xmn_inv_ptrim2 ptrim_b2 PTRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmp_inv_ptrim2 ptrim_b2 PTRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter
xmn_inv_ptrim1 ptrim_b1 PTRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmp_inv_ptrim1 ptrim_b1 PTRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter
xmn_inv_ptrim0 ptrim_b0 PTRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmp_inv_ptrim0 ptrim_b0 PTRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter
xmn_inv_itrim4 itrim_b4 ITRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmp_inv_itrim4 itrim_b4 ITRIM4 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter
xmn_inv_itrim3 itrim_b3 ITRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmp_inv_itrim3 itrim_b3 ITRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter
xmn_inv_itrim2 itrim_b2 ITRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmp_inv_itrim2 itrim_b2 ITRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter
xmn_inv_itrim1 itrim_b1 ITRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmp_inv_itrim1 itrim_b1 ITRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter
xmn_inv_itrim0 itrim_b0 ITRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmp_inv_itrim0 itrim_b0 ITRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter
xmn_inv_calp_up calp_up_b CALP_UP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmp_inv_calp_up calp_up_b CALP_UP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter
xmn_inv_cali_up cali_up_b CALI_UP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmp_inv_cali_up cali_up_b CALI_UP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter

* reference diode, from which every pump current is mirrored
xmn_ref iref_cp iref_cp VSS VSS sg13_lv_nmos w=5u l=0.5u ng=10 as=1.7p ad=1.7p ps=16.8u pd=16.8u $ gm/id 13 at l 0.5, 4 ua/um
xc_iref iref_cp VSS cap_cmim w=20u l=20u

* proportional nmos gate line
* The DAC's drain steps couple into its gates, so an RC keeps them off iref_cp, which also
* feeds the integral pump and the buffers.
xr_gate_pn iref_cp gate_pn VSS rppd w=0.5u l=40u $ 21 kohm
xc_gate_pn gate_pn VSS cap_cmim w=30u l=30u $ 1.4 pf, about 50 ns with the dac gates

* pmos bias lines
xmn_pt_feed gate_pt iref_cp VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ 4 ua/um bus, 2 ua a finger
xmp_pt gate_pt gate_pt VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ gm/id 11 at l 0.5, 2 ua/um

* proportional pump
* The DAC drains are the steering switches' source node, with no enable switch between them.
* The node rides on VP through each pulse and its capacitance takes charge from the pulse, and
* a 120 um enable switch there cost about 15 % of the charge of a 150 ps step.
* The PMOS DAC is drawn at l 0.3 rather than 0.5 for the same reason. At the same W/L and 0.6
* of the width its drains take about 3 % less of each pulse.
xmp_pp_fixed src_pp gate_pp pp_fixed_s VDD sg13_lv_pmos w=38.4u l=0.3u ng=16 as=13.06p ad=13.06p ps=87.68u pd=87.68u $ gm/id 7 at l 0.3, 9 ua/um
xmp_pp_fixed_sw pp_fixed_s VSS VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u $ matches trim switch
xmp_pp_b4 src_pp gate_pp pp_b4_s VDD sg13_lv_pmos w=38.4u l=0.3u ng=16 as=13.06p ad=13.06p ps=87.68u pd=87.68u $ gm/id 7 at l 0.3, 9 ua/um
xmp_pp_b4_sw pp_b4_s ptrim_b4 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u $ trim switch
xmp_pp_b3 src_pp gate_pp pp_b3_s VDD sg13_lv_pmos w=19.2u l=0.3u ng=8 as=6.528p ad=6.528p ps=43.84u pd=43.84u $ gm/id 7 at l 0.3, 9 ua/um
xmp_pp_b3_sw pp_b3_s ptrim_b3 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u $ trim switch
xmp_pp_b2 src_pp gate_pp pp_b2_s VDD sg13_lv_pmos w=9.6u l=0.3u ng=4 as=3.264p ad=3.264p ps=21.92u pd=21.92u $ gm/id 7 at l 0.3, 9 ua/um
xmp_pp_b2_sw pp_b2_s ptrim_b2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u $ trim switch
xmp_pp_b1 src_pp gate_pp pp_b1_s VDD sg13_lv_pmos w=4.8u l=0.3u ng=2 as=1.632p ad=1.632p ps=10.96u pd=10.96u $ gm/id 7 at l 0.3, 9 ua/um
xmp_pp_b1_sw pp_b1_s ptrim_b1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ trim switch
xmp_pp_b0 src_pp gate_pp pp_b0_s VDD sg13_lv_pmos w=2.4u l=0.3u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ gm/id 7 at l 0.3, 9 ua/um
xmp_pp_b0_sw pp_b0_s ptrim_b0 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ trim switch
xmp_pp_rep rep_pp gate_pp pp_rep_s VDD sg13_lv_pmos w=2.4u l=0.3u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ gm/id 7 at l 0.3, 9 ua/um
xmp_pp_rep_sw pp_rep_s VSS VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches trim switch
xmn_pn_fixed src_pn gate_pn pn_fixed_s VSS sg13_lv_nmos w=83.2u l=0.5u ng=32 as=28.288p ad=28.288p ps=188.16u pd=188.16u $ gm/id 13 at l 0.5, 4 ua/um
xmn_pn_fixed_sw pn_fixed_s VDD VSS VSS sg13_lv_nmos w=41.6u l=0.13u ng=16 as=14.144p ad=14.144p ps=94.08u pd=94.08u $ matches trim switch
xmn_pn_b4 src_pn gate_pn pn_b4_s VSS sg13_lv_nmos w=83.2u l=0.5u ng=32 as=28.288p ad=28.288p ps=188.16u pd=188.16u $ gm/id 13 at l 0.5, 4 ua/um
xmn_pn_b4_sw pn_b4_s PTRIM4 VSS VSS sg13_lv_nmos w=41.6u l=0.13u ng=16 as=14.144p ad=14.144p ps=94.08u pd=94.08u $ trim switch
xmn_pn_b3 src_pn gate_pn pn_b3_s VSS sg13_lv_nmos w=41.6u l=0.5u ng=16 as=14.144p ad=14.144p ps=94.08u pd=94.08u $ gm/id 13 at l 0.5, 4 ua/um
xmn_pn_b3_sw pn_b3_s PTRIM3 VSS VSS sg13_lv_nmos w=20.8u l=0.13u ng=8 as=7.072p ad=7.072p ps=47.04u pd=47.04u $ trim switch
xmn_pn_b2 src_pn gate_pn pn_b2_s VSS sg13_lv_nmos w=20.8u l=0.5u ng=8 as=7.072p ad=7.072p ps=47.04u pd=47.04u $ gm/id 13 at l 0.5, 4 ua/um
xmn_pn_b2_sw pn_b2_s PTRIM2 VSS VSS sg13_lv_nmos w=10.4u l=0.13u ng=4 as=3.536p ad=3.536p ps=23.52u pd=23.52u $ trim switch
xmn_pn_b1 src_pn gate_pn pn_b1_s VSS sg13_lv_nmos w=10.4u l=0.5u ng=4 as=3.536p ad=3.536p ps=23.52u pd=23.52u $ gm/id 13 at l 0.5, 4 ua/um
xmn_pn_b1_sw pn_b1_s PTRIM1 VSS VSS sg13_lv_nmos w=5.2u l=0.13u ng=2 as=1.768p ad=1.768p ps=11.76u pd=11.76u $ trim switch
xmn_pn_b0 src_pn gate_pn pn_b0_s VSS sg13_lv_nmos w=5.2u l=0.5u ng=2 as=1.768p ad=1.768p ps=11.76u pd=11.76u $ gm/id 13 at l 0.5, 4 ua/um
xmn_pn_b0_sw pn_b0_s PTRIM0 VSS VSS sg13_lv_nmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u $ trim switch
xmn_pn_rep rep_pn gate_pn pn_rep_s VSS sg13_lv_nmos w=5.2u l=0.5u ng=2 as=1.768p ad=1.768p ps=11.76u pd=11.76u $ gm/id 13 at l 0.5, 4 ua/um
xmn_pn_rep_sw pn_rep_s VDD VSS VSS sg13_lv_nmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u $ matches trim switch
xmp_up_p VP UPB src_pp VDD sg13_lv_pmos w=36u l=0.13u ng=12 as=12.24p ad=12.24p ps=80.16u pd=80.16u $ steering switch
xmp_upd_p dummy_p UP src_pp VDD sg13_lv_pmos w=36u l=0.13u ng=12 as=12.24p ad=12.24p ps=80.16u pd=80.16u $ steering switch
xmn_dn_p VP DN src_pn VSS sg13_lv_nmos w=12u l=0.13u ng=8 as=4.08p ad=4.08p ps=29.44u pd=29.44u $ steering switch
xmn_dnd_p dummy_p DNB src_pn VSS sg13_lv_nmos w=12u l=0.13u ng=8 as=4.08p ad=4.08p ps=29.44u pd=29.44u $ steering switch
xmp_rep_p replica_p VSS rep_pp VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ steering switch density at code 14
xmn_rep_p replica_p VDD rep_pn VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ steering switch density at code 14

* steering dummy
* While one pump switch conducts into VP, the other DAC still draws its whole current
* through dummy_p, far more than the dummy buffer carries. The capacitor holds the node
* within about 40 mV through a 300 ps pulse. Without it the source nodes swung by 0.5 V
* and dumped their charge into VP at the next edge.
xc_dummy_p dummy_p VSS cap_cmim w=58u l=58u

* replica loop sets the proportional up current
xmn_otarp_tail otarp_tn iref_cp VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 4 ua/um bus, 2 ua a finger
xmn_otarp_inp otarp_an replica_p otarp_tn VSS sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ gm/id 24 at l 0.5, 0.5 ua/um
xmn_otarp_inn gate_pp VP otarp_tn VSS sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ gm/id 24 at l 0.5, 0.5 ua/um
xmp_otarp_diode otarp_an otarp_an VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ mirror load, l 0.5
xmp_otarp_mirror gate_pp otarp_an VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ mirror load, l 0.5
xmp_otarp_tail otarp_tp gate_pt VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 ua/um bus, 2 ua a finger
xmp_otarp_inp otarp_ap replica_p otarp_tp VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ gm/id 26 at l 0.5, 0.25 ua/um
xmp_otarp_inn gate_pp VP otarp_tp VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ gm/id 26 at l 0.5, 0.25 ua/um
xmn_otarp_diode otarp_ap otarp_ap VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ mirror load, l 0.5
xmn_otarp_mirror gate_pp otarp_ap VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ mirror load, l 0.5
xc_comp_p gate_pp VDD cap_cmim w=52u l=52u

* proportional dummy held at vp
* The dummy must follow VP between pulses, or the source nodes jump by the difference at
* every switch edge. With 40 ua tails it lagged VP by 100 mV through a phase step.
xmn_otap_tail otap_tn iref_cp VSS VSS sg13_lv_nmos w=40u l=0.5u ng=80 as=13.6p ad=13.6p ps=134.4u pd=134.4u $ 4 ua/um bus, 2 ua a finger, 160 ua
xmn_otap_inp otap_an VP otap_tn VSS sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ 40 ua/um, small to keep its gate load off vp
xmn_otap_inn dummy_p dummy_p otap_tn VSS sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ 40 ua/um, small to keep its gate load off vp
xmp_otap_diode otap_an otap_an VDD VDD sg13_lv_pmos w=16u l=0.5u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u $ mirror load, l 0.5
xmp_otap_mirror dummy_p otap_an VDD VDD sg13_lv_pmos w=16u l=0.5u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u $ mirror load, l 0.5
xmp_otap_tail otap_tp gate_pt VDD VDD sg13_lv_pmos w=80u l=0.5u ng=80 as=27.2p ad=27.2p ps=214.4u pd=214.4u $ 2 ua/um bus, 2 ua a finger, 160 ua
xmp_otap_inp otap_ap VP otap_tp VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ 20 ua/um, small to keep its gate load off vp
xmp_otap_inn dummy_p dummy_p otap_tp VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ 20 ua/um, small to keep its gate load off vp
xmn_otap_diode otap_ap otap_ap VSS VSS sg13_lv_nmos w=8u l=0.5u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u $ mirror load, l 0.5
xmn_otap_mirror dummy_p otap_ap VSS VSS sg13_lv_nmos w=8u l=0.5u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u $ mirror load, l 0.5

* integral nmos gate line
* The NMOS DAC and its replica are drawn at l 1 um, since their ratio sets DN against UP, so
* they take a diode of their own at that length.
xmp_iref_in gate_in core_gate_pf VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u $ as mp_iref, 20 ua
xmn_in_ref gate_in gate_in VSS VSS sg13_lv_nmos w=10u l=1u ng=10 as=3.4p ad=3.4p ps=26.8u pd=26.8u $ ten dac units at l 1
xc_gate_in gate_in VSS cap_cmim w=20u l=20u

* integral pump
xmp_ip_fixed src_ip gate_pi ip_fixed_s VDD sg13_lv_pmos w=24u l=0.5u ng=24 as=8.16p ad=8.16p ps=64.32u pd=64.32u $ 1.3 ua/um, headroom at vi_hi
xmp_ip_fixed_sw ip_fixed_s VSS VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u $ matches trim switch
xmp_ip_b4 src_ip gate_pi ip_b4_s VDD sg13_lv_pmos w=24u l=0.5u ng=24 as=8.16p ad=8.16p ps=64.32u pd=64.32u $ 1.3 ua/um, headroom at vi_hi
xmp_ip_b4_sw ip_b4_s itrim_b4 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u $ trim switch
xmp_ip_b3 src_ip gate_pi ip_b3_s VDD sg13_lv_pmos w=12u l=0.5u ng=12 as=4.08p ad=4.08p ps=32.16u pd=32.16u $ 1.3 ua/um, headroom at vi_hi
xmp_ip_b3_sw ip_b3_s itrim_b3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u $ trim switch
xmp_ip_b2 src_ip gate_pi ip_b2_s VDD sg13_lv_pmos w=6u l=0.5u ng=6 as=2.04p ad=2.04p ps=16.08u pd=16.08u $ 1.3 ua/um, headroom at vi_hi
xmp_ip_b2_sw ip_b2_s itrim_b2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ trim switch
xmp_ip_b1 src_ip gate_pi ip_b1_s VDD sg13_lv_pmos w=3u l=0.5u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u $ 1.3 ua/um, headroom at vi_hi
xmp_ip_b1_sw ip_b1_s itrim_b1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ trim switch
xmp_ip_b0 src_ip gate_pi ip_b0_s VDD sg13_lv_pmos w=1.5u l=0.5u ng=2 as=0.51p ad=0.51p ps=4.36u pd=4.36u $ 1.3 ua/um, headroom at vi_hi
xmp_ip_b0_sw ip_b0_s itrim_b0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ trim switch
xmp_ip_rep rep_ip gate_pi ip_rep_s VDD sg13_lv_pmos w=96u l=0.5u ng=96 as=32.64p ad=32.64p ps=257.28u pd=257.28u $ 64 units at 1.3 ua/um, area for up/dn matching
xmp_ip_rep_sw ip_rep_s VSS VDD VDD sg13_lv_pmos w=64u l=0.13u ng=64 as=21.76p ad=21.76p ps=171.52u pd=171.52u $ matches trim switch
xmn_in_fixed src_in gate_in in_fixed_s VSS sg13_lv_nmos w=16u l=1u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u $ l 1 for matching, 2 ua a unit
xmn_in_fixed_sw in_fixed_s VDD VSS VSS sg13_lv_nmos w=8u l=0.13u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u $ matches trim switch
xmn_in_b4 src_in gate_in in_b4_s VSS sg13_lv_nmos w=16u l=1u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u $ l 1 for matching, 2 ua a unit
xmn_in_b4_sw in_b4_s ITRIM4 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u $ trim switch
xmn_in_b3 src_in gate_in in_b3_s VSS sg13_lv_nmos w=8u l=1u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u $ l 1 for matching, 2 ua a unit
xmn_in_b3_sw in_b3_s ITRIM3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u $ trim switch
xmn_in_b2 src_in gate_in in_b2_s VSS sg13_lv_nmos w=4u l=1u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ l 1 for matching, 2 ua a unit
xmn_in_b2_sw in_b2_s ITRIM2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u $ trim switch
xmn_in_b1 src_in gate_in in_b1_s VSS sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ l 1 for matching, 2 ua a unit
xmn_in_b1_sw in_b1_s ITRIM1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ trim switch
xmn_in_b0 src_in gate_in in_b0_s VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ l 1 for matching, 2 ua a unit
xmn_in_b0_sw in_b0_s ITRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ trim switch
xmn_in_rep rep_in gate_in in_rep_s VSS sg13_lv_nmos w=64u l=1u ng=64 as=21.76p ad=21.76p ps=171.52u pd=171.52u $ 64 units at l 1, area for up/dn matching
xmn_in_rep_sw in_rep_s VDD VSS VSS sg13_lv_nmos w=32u l=0.13u ng=64 as=10.88p ad=10.88p ps=107.52u pd=107.52u $ matches trim switch
xmp_up_i VI gate_up_i src_ip VDD sg13_lv_pmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u $ steering switch, drop at vi ends
xmp_upd_i dummy_i gate_upd_i src_ip VDD sg13_lv_pmos w=8u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u $ steering switch, drop at vi ends
xmn_dn_i VI gate_dn_i src_in VSS sg13_lv_nmos w=4u l=0.13u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u $ steering switch, drop at vi ends
xmn_dnd_i dummy_i gate_dnd_i src_in VSS sg13_lv_nmos w=4u l=0.13u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u $ steering switch, drop at vi ends
xmp_rep_i replica_i VSS rep_ip VDD sg13_lv_pmos w=16u l=0.13u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u $ steering switch density at code 14
xmn_rep_i replica_i VDD rep_in VSS sg13_lv_nmos w=8u l=0.13u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u $ steering switch density at code 14

* integral switch drivers
* The integral switches take their gates from inverters of their own, not from the PFD's lines.
* The NMOS switches work as source followers at every VI, so src_in followed the kick on DNB
* ahead of each DN pulse and left about +0.7 fC a pulse in VI (slow, schematic). Each
* inverter sees one clean edge of the PFD line, and both edges of a pulse take the same shape.
xmn_drv_up_i gate_up_i UP VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balanced rise and fall into 8 um pmos
xmp_drv_up_i gate_up_i UP VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u $ balanced rise and fall into 8 um pmos
xmn_drv_upd_i gate_upd_i UPB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as the up driver
xmp_drv_upd_i gate_upd_i UPB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u $ as the up driver
xmn_drv_dn_i gate_dn_i DNB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ drives the gate's 9 ff of wiring as fast as the 4 um nmos alone
xmp_drv_dn_i gate_dn_i DNB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u $ drives the gate's 9 ff of wiring as fast as the 4 um nmos alone
xmn_drv_dnd_i gate_dnd_i DN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ as the dn driver
xmp_drv_dnd_i gate_dnd_i DN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u $ as the dn driver

* replica loop sets the integral up current
xmn_otari_tail otari_tn iref_cp VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ 4 ua/um bus, 2 ua a finger
xmn_otari_inp otari_an replica_i otari_tn VSS sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ gm/id 22 at l 0.5, 1 ua/um
xmn_otari_inn amp_out_i VI otari_tn VSS sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ gm/id 22 at l 0.5, 1 ua/um
xmp_otari_diode otari_an otari_an VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ mirror load, l 0.5
xmp_otari_mirror amp_out_i otari_an VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ mirror load, l 0.5
xmp_otari_tail otari_tp gate_pt VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ 2 ua/um bus, 2 ua a finger
xmp_otari_inp otari_ap replica_i otari_tp VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ gm/id 24 at l 0.5, 0.5 ua/um
xmp_otari_inn amp_out_i VI otari_tp VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ gm/id 24 at l 0.5, 0.5 ua/um
xmn_otari_diode otari_ap otari_ap VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ diode near amp_out_i, low offset
xmn_otari_mirror amp_out_i otari_ap VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ diode near amp_out_i, low offset
xr_comp_i amp_out_i gate_pi VSS rppd w=0.5u l=19u
xc_comp_i gate_pi replica_i cap_cmim w=26u l=26u

* integral dummy held at vi
* The source nodes of the steering switches move by the dummy's offset from VI at every switch
* edge, about 1 ps of static phase error for each millivolt at slow. The wide loads keep the
* mirror outputs in saturation at both ends of the VI window.
xmn_otai_tail otai_tn iref_cp VSS VSS sg13_lv_nmos w=5u l=0.5u ng=10 as=1.7p ad=1.7p ps=16.8u pd=16.8u $ 4 ua/um bus, 2 ua a finger
xmn_otai_inp otai_an VI otai_tn VSS sg13_lv_nmos w=16u l=1u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u $ l 1, area for a low offset
xmn_otai_inn dummy_i dummy_i otai_tn VSS sg13_lv_nmos w=16u l=1u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u $ l 1, area for a low offset
xmp_otai_diode otai_an otai_an VDD VDD sg13_lv_pmos w=80u l=0.5u ng=40 as=27.2p ad=27.2p ps=187.2u pd=187.2u $ weak inversion, saturated at vi_hi
xmp_otai_mirror dummy_i otai_an VDD VDD sg13_lv_pmos w=80u l=0.5u ng=40 as=27.2p ad=27.2p ps=187.2u pd=187.2u $ weak inversion, saturated at vi_hi
xmp_otai_tail otai_tp gate_pt VDD VDD sg13_lv_pmos w=10u l=0.5u ng=10 as=3.4p ad=3.4p ps=26.8u pd=26.8u $ 2 ua/um bus, 2 ua a finger
xmp_otai_inp otai_ap VI otai_tp VDD sg13_lv_pmos w=16u l=1u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u $ l 1, area for a low offset
xmp_otai_inn dummy_i dummy_i otai_tp VDD sg13_lv_pmos w=16u l=1u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u $ l 1, area for a low offset
xmn_otai_diode otai_ap otai_ap VSS VSS sg13_lv_nmos w=6u l=0.5u ng=6 as=2.04p ad=2.04p ps=16.08u pd=16.08u $ diode near mid vi, low offset
xmn_otai_mirror dummy_i otai_ap VSS VSS sg13_lv_nmos w=6u l=0.5u ng=6 as=2.04p ad=2.04p ps=16.08u pd=16.08u $ diode near mid vi, low offset
xc_dummy_i dummy_i VSS cap_cmim w=36u l=36u $ 2 pf, dummy_i within about 15 mv through a 300 ps one-sided pulse

* calibration legs
xmn_pc_feed gate_pc iref_cp VSS VSS sg13_lv_nmos w=5.2u l=0.5u ng=2 as=1.768p ad=1.768p ps=11.76u pd=11.76u $ one proportional unit, 22 ua
xmp_pc gate_pc gate_pc VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u $ five legs, offsets feed drain voltage
xmp_calp_up calp_up_s gate_pc VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one fifth of mp_pc, 5.5 ua
xmp_calp_up_sw VP calp_up_b calp_up_s VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leg switch
xmp_nc_feed gate_nc gate_pc VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u $ same as mp_pc
xmn_nc gate_nc gate_nc VSS VSS sg13_lv_nmos w=16.5u l=0.5u ng=6 as=5.61p ad=5.61p ps=37.08u pd=37.08u $ six legs, offsets leg drain voltage
xmn_calp_dn calp_dn_s gate_nc VSS VSS sg13_lv_nmos w=2.75u l=0.5u as=0.935p ad=0.935p ps=6.18u pd=6.18u $ one sixth of mn_nc, 5.5 ua
xmn_calp_dn_sw VP CALP_DN calp_dn_s VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leg switch
xmn_pci_feed gate_pci iref_cp VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one integral unit, 2 ua
xmp_pci gate_pci gate_pci VDD VDD sg13_lv_pmos w=5u l=0.5u ng=5 as=1.7p ad=1.7p ps=13.4u pd=13.4u $ five legs, gm/id 18 at l 0.5
xmp_cali_up cali_up_s gate_pci VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one fifth of mp_pci, 0.5 ua
xmp_cali_up_sw VI cali_up_b cali_up_s VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ leg switch

.ends pumps
