.subckt bias_bm VDD VSS EN IREF_VCO IREF_CML

* IREF_VCO comes from a beta multiplier on rppd. The pumps hold their own reference core
* on rsil, so that Ip*RP holds over temperature (review case C2).
*
* IREF_CML adds 2.5 units of the rppd core to 10.5 units of a second core on rsil, whose
* current holds over temperature. The CML loads are rppd, so on the rppd core alone, which
* rises 1.84 times from -40 to 125 C, the divider's first cell stopped at slow and -40 C. The
* rppd share keeps the 125 C current at slow, below which that cell loses its swallow.

* enable
xmn_inv_en enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmp_inv_en enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter
xmp_off gate_p EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull-up switch
xmn_off gate_n enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-down switch

* beta multiplier
xmn_core1 gate_n gate_n VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ gm/id 17 at l 0.5, 2.5 ua/um
xmn_core2 gate_p gate_n degen VSS sg13_lv_nmos w=32u l=0.5u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u $ eight times mn_core1
xr_core degen VSS VSS rppd w=1u l=38.5u
xmp_core1 gate_n gate_p VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ gm/id 10 at l 0.5, 2.5 ua/um
xmp_core2 gate_p gate_p VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ gm/id 10 at l 0.5, 2.5 ua/um

* start-up
xmp_start1 start_mid enb VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, few ua
xmp_start2 start enb start_mid VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, few ua
xmn_start_sense start gate_n VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ same as mn_core1
xmn_start_kick gate_p start VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ start-up pull-down
xmn_start_off start enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-down switch

* filtered mirror gates
xr_filter gate_p gate_pf VSS rppd w=0.5u l=77u
xc_filter gate_pf VDD cap_cmim w=26u l=26u

* outputs
xmp_vco IREF_VCO gate_pf VDD VDD sg13_lv_pmos w=20u l=0.5u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u $ five core units, 50 ua
xmp_cml cml_diode gate_pf VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u $ 2.5 core units, about 23 ua at typical, rising with temperature
xmp_cml_sil cml_diode sil_gate_pf VDD VDD sg13_lv_pmos w=42u l=0.5u ng=21 as=14.28p ad=14.28p ps=98.28u pd=98.28u $ 10.5 rsil core units, about 95 ua at typical
xmn_cml cml_diode cml_diode VSS VSS sg13_lv_nmos w=10u l=0.26u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one 10 um tail finger at 10 ua/um, as the cml tails
xr_cml cml_diode IREF_CML VSS rppd w=0.5u l=38u
xc_cml IREF_CML VSS cap_cmim w=26u l=26u

* rsil core for IREF_CML, as the pumps' core
xmp_sil_off sil_gate_p EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull-up switch
xmn_sil_off sil_gate_n enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-down switch
xmn_sil1 sil_gate_n sil_gate_n VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ gm/id 20 at l 0.5, 1.25 ua/um
xmn_sil2 sil_gate_p sil_gate_n sil_degen VSS sg13_lv_nmos w=64u l=0.5u ng=16 as=21.76p ad=21.76p ps=138.88u pd=138.88u $ eight times mn_sil1
xr_sil sil_degen VSS VSS rsil w=0.5u l=664u $ about 9 kohm, tc +3100 ppm against the core's kt/q
xmp_sil1 sil_gate_n sil_gate_p VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ gm/id 10 at l 0.5, 2.5 ua/um
xmp_sil2 sil_gate_p sil_gate_p VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ gm/id 10 at l 0.5, 2.5 ua/um

* rsil core start-up
xmp_sil_start1 sil_start_mid enb VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, few ua
xmp_sil_start2 sil_start enb sil_start_mid VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, few ua
xmn_sil_sense sil_start sil_gate_n VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ same as mn_sil1
xmn_sil_kick sil_gate_p sil_start VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ start-up pull-down
xmn_sil_start_off sil_start enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-down switch

* filtered rsil core gate
xr_sil_filter sil_gate_p sil_gate_pf VSS rppd w=0.5u l=77u $ 40 kohm
xc_sil_filter sil_gate_pf VDD cap_cmim w=26u l=26u $ 1 pf, 40 ns with the filter resistor
.ends bias_bm
