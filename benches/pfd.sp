pfd bench: reset overlap, skew, phase transfer and enable hold of refbuf and pfd

.option method=trap

* supplies
vdd vdd 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vrefbuf vdd_ref 0 {vdd}

* reference, one edge every 5 ns from 1 ns
vrin refsrc 0 pulse(0 {vdd} 0.95n 100p 100p 2.4n 5n)
xrin refsrc refin 0 rppd w=4u l=0.6u
xrb vdd_ref 0 refin ref clk2 refbuf
cw_ref ref 0 6f

* divider edges at +300 ps (held), +100, -100, +10, -10 and 0 ps
* FDIV has the divider's output stage, its wire and the logic's input as at the top level,
* which refbuf matches on REF
vfin fdivsrc 0 pwl(0 0
+ 1.250n 0 1.350n {vdd} 3.750n {vdd} 3.850n 0
+ 6.050n 0 6.150n {vdd} 8.550n {vdd} 8.650n 0
+ 10.850n 0 10.950n {vdd} 13.350n {vdd} 13.450n 0
+ 15.960n 0 16.060n {vdd} 18.460n {vdd} 18.560n 0
+ 20.940n 0 21.040n {vdd} 23.440n {vdd} 23.540n 0
+ 25.950n 0 26.050n {vdd} 28.450n {vdd} 28.550n 0)
xfin fdivsrc fdivin 0 rppd w=4u l=0.6u
xfa fdivn fdivin vdd 0 sg13g2_inv_1
xfb fdiv fdivn vdd 0 sg13g2_inv_2
xfs fdiv_side fdivn vdd 0 sg13g2_inv_1
cw_fdiv_cell fdiv 0 4f
cw_fdiv fdiv 0 6f
xfl fdiv_logic fdiv vdd 0 sg13g2_inv_1

* pfd_en low through the first cycle
ven ensrc 0 pwl(0 0 4.2n 0 4.3n {vdd})
xeb pfd_en ensrc vdd 0 sg13g2_buf_1

* detector with the top level's wire loads
xpfd vdd_pfd 0 ref fdiv pfd_en up upb dn dnb pfd
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f

* pumps at trim 14 as the load
xcp vdd 0 vdd up upb dn dnb vp vi 0 vdd vdd vdd 0 0 vdd vdd vdd 0 vdd 0 0 0 pumps
vvp vp 0 {0.6 * vdd}
vvi vi 0 {0.505 * vdd}

.control
tran 5p 30.5n
let half = v(vdd)[0] / 2

* held cycle
meas tran hold_up max v(up) from=0.5n to=4.5n
meas tran hold_dn max v(dn) from=0.5n to=4.5n

* zero error, last cycle
meas tran rref_z when v(ref)=$&half rise=1 td=25.5n
meas tran rfdiv_z when v(fdiv)=$&half rise=1 td=25.5n
meas tran rup_z when v(up)=$&half rise=1 td=25.5n
meas tran rdn_z when v(dn)=$&half rise=1 td=25.5n
meas tran fup_z when v(up)=$&half fall=1 td=25.5n
meas tran fdn_z when v(dn)=$&half fall=1 td=25.5n
meas tran fupb_z when v(upb)=$&half fall=1 td=25.5n
meas tran rupb_z when v(upb)=$&half rise=1 td=25.5n
meas tran fdnb_z when v(dnb)=$&half fall=1 td=25.5n
meas tran rdnb_z when v(dnb)=$&half rise=1 td=25.5n
meas tran rrefin_z when v(refin)=$&half rise=1 td=25.5n
let phase_z = rfdiv_z - rref_z
let diff_z = (fup_z - rup_z) - (fdn_z - rdn_z)

* 10 ps
meas tran rref_ps when v(ref)=$&half rise=1 td=15.5n
meas tran rfdiv_ps when v(fdiv)=$&half rise=1 td=15.5n
meas tran rup_ps when v(up)=$&half rise=1 td=15.5n
meas tran rdn_ps when v(dn)=$&half rise=1 td=15.5n
meas tran fup_ps when v(up)=$&half fall=1 td=15.5n
meas tran fdn_ps when v(dn)=$&half fall=1 td=15.5n
let phase_ps = rfdiv_ps - rref_ps
let diff_ps = (fup_ps - rup_ps) - (fdn_ps - rdn_ps)

* -10 ps
meas tran rref_ms when v(ref)=$&half rise=1 td=20.5n
meas tran rfdiv_ms when v(fdiv)=$&half rise=1 td=20.5n
meas tran rup_ms when v(up)=$&half rise=1 td=20.5n
meas tran rdn_ms when v(dn)=$&half rise=1 td=20.5n
meas tran fup_ms when v(up)=$&half fall=1 td=20.5n
meas tran fdn_ms when v(dn)=$&half fall=1 td=20.5n
let phase_ms = rfdiv_ms - rref_ms
let diff_ms = (fup_ms - rup_ms) - (fdn_ms - rdn_ms)

* 100 ps
meas tran rref_p when v(ref)=$&half rise=1 td=5.5n
meas tran rfdiv_p when v(fdiv)=$&half rise=1 td=5.5n
meas tran rup_p when v(up)=$&half rise=1 td=5.5n
meas tran rdn_p when v(dn)=$&half rise=1 td=5.5n
meas tran fup_p when v(up)=$&half fall=1 td=5.5n
meas tran fdn_p when v(dn)=$&half fall=1 td=5.5n
let phase_p = rfdiv_p - rref_p
let diff_p = (fup_p - rup_p) - (fdn_p - rdn_p)

* -100 ps
meas tran rref_m when v(ref)=$&half rise=1 td=10.5n
meas tran rfdiv_m when v(fdiv)=$&half rise=1 td=10.5n
meas tran rup_m when v(up)=$&half rise=1 td=10.5n
meas tran rdn_m when v(dn)=$&half rise=1 td=10.5n
meas tran fup_m when v(up)=$&half fall=1 td=10.5n
meas tran fdn_m when v(dn)=$&half fall=1 td=10.5n
let phase_m = rfdiv_m - rref_m
let diff_m = (fup_m - rup_m) - (fdn_m - rdn_m)

* clk2, power
meas tran clk2_a when v(clk2)=$&half rise=1 td=5.5n
meas tran clk2_b when v(clk2)=$&half rise=2 td=5.5n
meas tran ipfd avg i(vpfd) from=25.5n to=30.5n
meas tran irefbuf avg i(vrefbuf) from=10.5n to=30.5n

* figures
let overlap = 1e12 * (min(fup_z, fdn_z) - max(rup_z, rdn_z))
let skew = 1e12 * ((rup_z - rref_z) - (rdn_z - rfdiv_z))
let skew_fall = 1e12 * (fup_z - fdn_z)
let offset = 1e12 * (diff_z - phase_z)

* width offset: the input error at which UP and DN are equally wide, from the two near
* points that bracket it
if diff_z ge 0
  let width_zero = phase_ms - diff_ms * (phase_z - phase_ms) / (diff_z - diff_ms)
else
  let width_zero = phase_z - diff_z * (phase_ps - phase_z) / (diff_ps - diff_z)
end
let width_offset = 1e12 * width_zero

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
let hold = 1e3 * max(hold_up, hold_dn)
let refbuf_delay = 1e12 * (rref_z - rrefin_z)
let clk2_period = 1e9 * (clk2_b - clk2_a)
let pfd_power = -1e6 * v(vdd)[0] * ipfd
let refbuf_power = -1e6 * v(vdd)[0] * irefbuf
let phase_error_z = 1e12 * phase_z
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
echo "offset_ps = $&offset"
echo "width_offset_ps = $&width_offset"
echo "upb_dn_skew_ps = $&upb_dn_skew"
echo "upb_rise_ps = $&upb_rise"
echo "upb_fall_ps = $&upb_fall"
echo "dnb_rise_ps = $&dnb_rise"
echo "dnb_fall_ps = $&dnb_fall"
echo "phase_error_z_ps = $&phase_error_z"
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
echo "hold_mv = $&hold"
echo "refbuf_delay_ps = $&refbuf_delay"
echo "clk2_period_ns = $&clk2_period"
echo "pfd_power_uw = $&pfd_power"
echo "refbuf_power_uw = $&refbuf_power"
.endc
.end
