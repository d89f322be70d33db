pfd bench: reset overlap, skew and phase transfer of refbuf and pfd

.option method=trap

* supplies
vdd vdd 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vref vdd_ref 0 {vdd}

* phase error 0 ps
vrin_z refsrc_z 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xrin_z refsrc_z refin_z 0 rppd w=4u l=0.6u
xrb_z vdd_ref 0 refin_z ref_z clk2_z refbuf
vfin_z fdivsrc_z 0 pulse(0 {vdd} 1006p 100p 100p 2.4n 5n)
xfin_z fdivsrc_z fdivin_z 0 rppd w=4u l=0.6u
xfb_z fdiv_z fdivin_z vdd 0 sg13g2_buf_2
xpfd_z vdd_pfd 0 ref_z fdiv_z vdd up_z upb_z dn_z dnb_z pfd
xcp_z vdd 0 up_z upb_z dn_z dnb_z vp_z vi_z iref_z 0 vdd vdd vdd 0 0 vdd vdd vdd 0 vdd 0 0 0 pumps
iref_z 0 iref_z 20u
vvp_z vp_z 0 {0.6 * vdd}
vvi_z vi_z 0 {0.5 * vdd}

* phase error 100 ps
vrin_p refsrc_p 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xrin_p refsrc_p refin_p 0 rppd w=4u l=0.6u
xrb_p vdd 0 refin_p ref_p clk2_p refbuf
vfin_p fdivsrc_p 0 pulse(0 {vdd} 1106p 100p 100p 2.4n 5n)
xfin_p fdivsrc_p fdivin_p 0 rppd w=4u l=0.6u
xfb_p fdiv_p fdivin_p vdd 0 sg13g2_buf_2
xpfd_p vdd 0 ref_p fdiv_p vdd up_p upb_p dn_p dnb_p pfd
xcp_p vdd 0 up_p upb_p dn_p dnb_p vp_p vi_p iref_p 0 vdd vdd vdd 0 0 vdd vdd vdd 0 vdd 0 0 0 pumps
iref_p 0 iref_p 20u
vvp_p vp_p 0 {0.6 * vdd}
vvi_p vi_p 0 {0.5 * vdd}

* phase error -100 ps
vrin_m refsrc_m 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xrin_m refsrc_m refin_m 0 rppd w=4u l=0.6u
xrb_m vdd 0 refin_m ref_m clk2_m refbuf
vfin_m fdivsrc_m 0 pulse(0 {vdd} 906p 100p 100p 2.4n 5n)
xfin_m fdivsrc_m fdivin_m 0 rppd w=4u l=0.6u
xfb_m fdiv_m fdivin_m vdd 0 sg13g2_buf_2
xpfd_m vdd 0 ref_m fdiv_m vdd up_m upb_m dn_m dnb_m pfd
xcp_m vdd 0 up_m upb_m dn_m dnb_m vp_m vi_m iref_m 0 vdd vdd vdd 0 0 vdd vdd vdd 0 vdd 0 0 0 pumps
iref_m 0 iref_m 20u
vvp_m vp_m 0 {0.6 * vdd}
vvi_m vi_m 0 {0.5 * vdd}

* phase error 10 ps
vrin_ps refsrc_ps 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xrin_ps refsrc_ps refin_ps 0 rppd w=4u l=0.6u
xrb_ps vdd 0 refin_ps ref_ps clk2_ps refbuf
vfin_ps fdivsrc_ps 0 pulse(0 {vdd} 1016p 100p 100p 2.4n 5n)
xfin_ps fdivsrc_ps fdivin_ps 0 rppd w=4u l=0.6u
xfb_ps fdiv_ps fdivin_ps vdd 0 sg13g2_buf_2
xpfd_ps vdd 0 ref_ps fdiv_ps vdd up_ps upb_ps dn_ps dnb_ps pfd
xcp_ps vdd 0 up_ps upb_ps dn_ps dnb_ps vp_ps vi_ps iref_ps 0 vdd vdd vdd 0 0 vdd vdd vdd 0 vdd 0 0 0 pumps
iref_ps 0 iref_ps 20u
vvp_ps vp_ps 0 {0.6 * vdd}
vvi_ps vi_ps 0 {0.5 * vdd}

* phase error -10 ps
vrin_ms refsrc_ms 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xrin_ms refsrc_ms refin_ms 0 rppd w=4u l=0.6u
xrb_ms vdd 0 refin_ms ref_ms clk2_ms refbuf
vfin_ms fdivsrc_ms 0 pulse(0 {vdd} 996p 100p 100p 2.4n 5n)
xfin_ms fdivsrc_ms fdivin_ms 0 rppd w=4u l=0.6u
xfb_ms fdiv_ms fdivin_ms vdd 0 sg13g2_buf_2
xpfd_ms vdd 0 ref_ms fdiv_ms vdd up_ms upb_ms dn_ms dnb_ms pfd
xcp_ms vdd 0 up_ms upb_ms dn_ms dnb_ms vp_ms vi_ms iref_ms 0 vdd vdd vdd 0 0 vdd vdd vdd 0 vdd 0 0 0 pumps
iref_ms 0 iref_ms 20u
vvp_ms vp_ms 0 {0.6 * vdd}
vvi_ms vi_ms 0 {0.5 * vdd}

.control
tran 5p 26n
let half = v(vdd)[0] / 2

* edges of the third reference cycle
meas tran rref_z when v(ref_z)=$&half rise=1 td=9n
meas tran rfdiv_z when v(fdiv_z)=$&half rise=1 td=9n
meas tran rup_z when v(up_z)=$&half rise=1 td=9n
meas tran rdn_z when v(dn_z)=$&half rise=1 td=9n
meas tran fup_z when v(up_z)=$&half fall=1 td=9n
meas tran fdn_z when v(dn_z)=$&half fall=1 td=9n
let phase_z = rfdiv_z - rref_z
let diff_z = (fup_z - rup_z) - (fdn_z - rdn_z)
meas tran rref_p when v(ref_p)=$&half rise=1 td=9n
meas tran rfdiv_p when v(fdiv_p)=$&half rise=1 td=9n
meas tran rup_p when v(up_p)=$&half rise=1 td=9n
meas tran rdn_p when v(dn_p)=$&half rise=1 td=9n
meas tran fup_p when v(up_p)=$&half fall=1 td=9n
meas tran fdn_p when v(dn_p)=$&half fall=1 td=9n
let phase_p = rfdiv_p - rref_p
let diff_p = (fup_p - rup_p) - (fdn_p - rdn_p)
meas tran rref_m when v(ref_m)=$&half rise=1 td=9n
meas tran rfdiv_m when v(fdiv_m)=$&half rise=1 td=9n
meas tran rup_m when v(up_m)=$&half rise=1 td=9n
meas tran rdn_m when v(dn_m)=$&half rise=1 td=9n
meas tran fup_m when v(up_m)=$&half fall=1 td=9n
meas tran fdn_m when v(dn_m)=$&half fall=1 td=9n
let phase_m = rfdiv_m - rref_m
let diff_m = (fup_m - rup_m) - (fdn_m - rdn_m)
meas tran rref_ps when v(ref_ps)=$&half rise=1 td=9n
meas tran rfdiv_ps when v(fdiv_ps)=$&half rise=1 td=9n
meas tran rup_ps when v(up_ps)=$&half rise=1 td=9n
meas tran rdn_ps when v(dn_ps)=$&half rise=1 td=9n
meas tran fup_ps when v(up_ps)=$&half fall=1 td=9n
meas tran fdn_ps when v(dn_ps)=$&half fall=1 td=9n
let phase_ps = rfdiv_ps - rref_ps
let diff_ps = (fup_ps - rup_ps) - (fdn_ps - rdn_ps)
meas tran rref_ms when v(ref_ms)=$&half rise=1 td=9n
meas tran rfdiv_ms when v(fdiv_ms)=$&half rise=1 td=9n
meas tran rup_ms when v(up_ms)=$&half rise=1 td=9n
meas tran rdn_ms when v(dn_ms)=$&half rise=1 td=9n
meas tran fup_ms when v(up_ms)=$&half fall=1 td=9n
meas tran fdn_ms when v(dn_ms)=$&half fall=1 td=9n
let phase_ms = rfdiv_ms - rref_ms
let diff_ms = (fup_ms - rup_ms) - (fdn_ms - rdn_ms)
meas tran fupb_z when v(upb_z)=$&half fall=1 td=9n
meas tran rupb_z when v(upb_z)=$&half rise=1 td=9n
meas tran fdnb_z when v(dnb_z)=$&half fall=1 td=9n
meas tran rdnb_z when v(dnb_z)=$&half rise=1 td=9n
meas tran clk2_a when v(clk2_z)=$&half rise=1 td=2n
meas tran clk2_b when v(clk2_z)=$&half rise=2 td=2n
meas tran irefin when v(refin_z)=$&half rise=1 td=9n
meas tran ipfd avg i(vpfd) from=6n to=16n
meas tran iref avg i(vref) from=6n to=16n

* figures
let overlap = 1e12 * (min(fup_z, fdn_z) - max(rup_z, rdn_z))
let skew = 1e12 * ((rup_z - rref_z) - (rdn_z - rfdiv_z))
let skew_fall = 1e12 * (fup_z - fdn_z)
let upb_dn_skew = 1e12 * ((fupb_z - rref_z) - (rdn_z - rfdiv_z))
let upb_rise = 1e12 * (fupb_z - rup_z)
let upb_fall = 1e12 * (rupb_z - fup_z)
let dnb_rise = 1e12 * (fdnb_z - rdn_z)
let dnb_fall = 1e12 * (rdnb_z - fdn_z)
let gain_p = diff_p / phase_p
let gain_m = diff_m / phase_m
let gain_ps = diff_ps / phase_ps
let gain_ms = diff_ms / phase_ms
let gain_ok = (abs(gain_p - 1) lt 0.1) and (abs(gain_m - 1) lt 0.1) and (abs(gain_ps - 1) lt 0.2) and (abs(gain_ms - 1) lt 0.2)
let refbuf_delay = 1e12 * (rref_z - irefin)
let clk2_period = 1e9 * (clk2_b - clk2_a)
let pfd_power = -1e6 * v(vdd)[0] * ipfd
let refbuf_power = -1e6 * v(vdd)[0] * iref
let up_minus_dn_p = 1e12 * diff_p
let phase_error_p = 1e12 * phase_p
let up_minus_dn_m = 1e12 * diff_m
let phase_error_m = 1e12 * phase_m
let up_minus_dn_ps = 1e12 * diff_ps
let phase_error_ps = 1e12 * phase_ps
let up_minus_dn_ms = 1e12 * diff_ms
let phase_error_ms = 1e12 * phase_ms

echo "overlap_ps = $&overlap"
echo "skew_ps = $&skew"
echo "skew_fall_ps = $&skew_fall"
echo "upb_dn_skew_ps = $&upb_dn_skew"
echo "upb_rise_ps = $&upb_rise"
echo "upb_fall_ps = $&upb_fall"
echo "dnb_rise_ps = $&dnb_rise"
echo "dnb_fall_ps = $&dnb_fall"
echo "phase_error_p_ps = $&phase_error_p"
echo "up_minus_dn_p_ps = $&up_minus_dn_p"
echo "phase_error_m_ps = $&phase_error_m"
echo "up_minus_dn_m_ps = $&up_minus_dn_m"
echo "phase_error_ps_ps = $&phase_error_ps"
echo "up_minus_dn_ps_ps = $&up_minus_dn_ps"
echo "phase_error_ms_ps = $&phase_error_ms"
echo "up_minus_dn_ms_ps = $&up_minus_dn_ms"
echo "gain_p = $&gain_p"
echo "gain_m = $&gain_m"
echo "gain_ps = $&gain_ps"
echo "gain_ms = $&gain_ms"
echo "gain_ok = $&gain_ok"
echo "refbuf_delay_ps = $&refbuf_delay"
echo "clk2_period_ns = $&clk2_period"
echo "pfd_power_uw = $&pfd_power"
echo "refbuf_power_uw = $&refbuf_power"
.endc
.end

