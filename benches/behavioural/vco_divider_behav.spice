* vco_divider_behav: oscillator and divider fitted at the corner, for the settling run only

.subckt vco_divider_behav VDD VSS VI VP FDIV
+ fref=200e6 duty=0.5 delay=600p edge=40p c_vi=0.3p c_vp=40f
+ vi_centre=0.6 vi_step=0.025 vp_centre=0.72 vp_step=0.05
+ i0=0 i1=0 i2=0 i3=0 i4=0 i5=0 i6=0 i7=0 i8=0 i9=0 i10=0 i11=0 i12=0 i13=0 i14=0 i15=0 i16=0
+ p0=0 p1=0 p2=0 p3=0 p4=0 p5=0 p6=0 p7=0 p8=0 p9=0 p10=0 p11=0 p12=0 p13=0 p14=0 p15=0 p16=0

* frequency over the channel's
* F(VI) at VREF less one plus G(VP), each a table of 17 points on a uniform grid, interpolated
* by hat functions inside the grid and straight beyond its ends.
bvi_held vi_held VSS v = min(max(v(VI), vi_centre - 8*vi_step), vi_centre + 8*vi_step)
bfi fi VSS v = 0
+ + i0*max(0, 1 - abs(v(vi_held) - vi_centre + 8*vi_step)/vi_step)
+ + i1*max(0, 1 - abs(v(vi_held) - vi_centre + 7*vi_step)/vi_step)
+ + i2*max(0, 1 - abs(v(vi_held) - vi_centre + 6*vi_step)/vi_step)
+ + i3*max(0, 1 - abs(v(vi_held) - vi_centre + 5*vi_step)/vi_step)
+ + i4*max(0, 1 - abs(v(vi_held) - vi_centre + 4*vi_step)/vi_step)
+ + i5*max(0, 1 - abs(v(vi_held) - vi_centre + 3*vi_step)/vi_step)
+ + i6*max(0, 1 - abs(v(vi_held) - vi_centre + 2*vi_step)/vi_step)
+ + i7*max(0, 1 - abs(v(vi_held) - vi_centre + 1*vi_step)/vi_step)
+ + i8*max(0, 1 - abs(v(vi_held) - vi_centre)/vi_step)
+ + i9*max(0, 1 - abs(v(vi_held) - vi_centre - 1*vi_step)/vi_step)
+ + i10*max(0, 1 - abs(v(vi_held) - vi_centre - 2*vi_step)/vi_step)
+ + i11*max(0, 1 - abs(v(vi_held) - vi_centre - 3*vi_step)/vi_step)
+ + i12*max(0, 1 - abs(v(vi_held) - vi_centre - 4*vi_step)/vi_step)
+ + i13*max(0, 1 - abs(v(vi_held) - vi_centre - 5*vi_step)/vi_step)
+ + i14*max(0, 1 - abs(v(vi_held) - vi_centre - 6*vi_step)/vi_step)
+ + i15*max(0, 1 - abs(v(vi_held) - vi_centre - 7*vi_step)/vi_step)
+ + i16*max(0, 1 - abs(v(vi_held) - vi_centre - 8*vi_step)/vi_step)
+ + (i1 - i0)*min(0, v(VI) - vi_centre + 8*vi_step)/vi_step
+ + (i16 - i15)*max(0, v(VI) - vi_centre - 8*vi_step)/vi_step
bvp_held vp_held VSS v = min(max(v(VP), vp_centre - 8*vp_step), vp_centre + 8*vp_step)
bgp gp VSS v = 0
+ + p0*max(0, 1 - abs(v(vp_held) - vp_centre + 8*vp_step)/vp_step)
+ + p1*max(0, 1 - abs(v(vp_held) - vp_centre + 7*vp_step)/vp_step)
+ + p2*max(0, 1 - abs(v(vp_held) - vp_centre + 6*vp_step)/vp_step)
+ + p3*max(0, 1 - abs(v(vp_held) - vp_centre + 5*vp_step)/vp_step)
+ + p4*max(0, 1 - abs(v(vp_held) - vp_centre + 4*vp_step)/vp_step)
+ + p5*max(0, 1 - abs(v(vp_held) - vp_centre + 3*vp_step)/vp_step)
+ + p6*max(0, 1 - abs(v(vp_held) - vp_centre + 2*vp_step)/vp_step)
+ + p7*max(0, 1 - abs(v(vp_held) - vp_centre + 1*vp_step)/vp_step)
+ + p8*max(0, 1 - abs(v(vp_held) - vp_centre)/vp_step)
+ + p9*max(0, 1 - abs(v(vp_held) - vp_centre - 1*vp_step)/vp_step)
+ + p10*max(0, 1 - abs(v(vp_held) - vp_centre - 2*vp_step)/vp_step)
+ + p11*max(0, 1 - abs(v(vp_held) - vp_centre - 3*vp_step)/vp_step)
+ + p12*max(0, 1 - abs(v(vp_held) - vp_centre - 4*vp_step)/vp_step)
+ + p13*max(0, 1 - abs(v(vp_held) - vp_centre - 5*vp_step)/vp_step)
+ + p14*max(0, 1 - abs(v(vp_held) - vp_centre - 6*vp_step)/vp_step)
+ + p15*max(0, 1 - abs(v(vp_held) - vp_centre - 7*vp_step)/vp_step)
+ + p16*max(0, 1 - abs(v(vp_held) - vp_centre - 8*vp_step)/vp_step)
+ + (p1 - p0)*min(0, v(VP) - vp_centre + 8*vp_step)/vp_step
+ + (p16 - p15)*max(0, v(VP) - vp_centre - 8*vp_step)/vp_step
bdeviation deviation VSS v = v(fi) + v(gp)

* divider delay
* A first-order lag on the frequency delays the divided phase by exactly its time constant
* while the frequency holds, and comes within a few time constants of a pure delay after a
* change.
rlag deviation deviation_late 1k
clag deviation_late VSS {delay/1k}

* divided phase
* The square model integrates the phase and sets breakpoints at its edges, so every FDIV
* edge lands on time points whatever the step around it.
adivided deviation_late fdiv_unit divided
.model divided square(cntl_array=[-1 1] freq_array=[0 {2*fref}] out_low=0 out_high=1
+ duty_cycle={duty} rise_time={edge/0.8} fall_time={edge/0.8})
bout fdiv_src VSS v = v(fdiv_unit)*v(VDD)
rout fdiv_src FDIV 100

* loads of the real blocks on VI and VP
* The varactor stands as its capacitance at the lock point, because its non-quasi-static
* model with the gates held still stopped a fast-corner run with a timestep too small.
cvar_i VI VSS {c_vi}
cvar_p VP VSS {c_vp}
.ends vco_divider_behav
