Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who worked concrete cases
through it by reading and with small cycle models. Every finding below was fixed in the plan.
A second reading of the plan and the specification added cases C1 to C3, a review of the
first closed loop added L1 to L12, a review of the drawn pumps and the corners added S1 to
S12, and the synthesizer's power with its logic added P1. The table gives each failing case, its severity, the fix and
the test or run that covers it. Figures are from the benches of ``signoff/sugel.toml`` at
typical, slow and fast, schematic unless marked as model. A row that is not met stands in
``signoff/pending`` with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PFD of kit flip-flops overlaps UP and DN by 0.44 to 0.61 ns, so 6 % integral-pump
       mismatch gives 28 to 37 ps of static phase error against 30 ps.
     - blocker
     - Transistor-level flip-flops with direct reset and a reset-delay path of 120 to 250 ps;
       integral pump replica-matched with a dummy branch, the replica pair at 64 DAC units and
       the NMOS DAC at L = 1 µm; matched UP and DN drivers, three times wider for matching.
     - ``pfd_reset_overlap`` at every corner (179, 232 and 136 ps); ``reference_spur`` from the
       spur bench with the real PFD and the extracted pumps (−60.5 dBc worst);
       ``static_phase_error`` from the spe bench with 16 samples on the extracted pumps
       (−26.9 / +23.6 ps about −1.7 ps, S2 and S12).
   * - R2
     - A full-unit calibration leg pushes VP 0.21 to 0.34 V off VREF, the PMOS leg leaves
       saturation and the trim sets the bandwidth 10 to 20 % high.
     - major
     - Iu/4 calibration legs, back-to-back UP and DN counts at W = 2^17, and a model trim rule
       that reproduces the measurement.
     - ``cal_slope`` (−0.91, −0.54 and −1.77 %); ``model.bw_mhz`` at every corner, where the
       model bench counts as the logic does.
   * - R3
     - A target 1.2 to 1.45 steps beyond the top code passes calibration and the loop rails.
     - major
     - Count with VI at VI_LO and VI_HI after the neighbour check, and set CAL_FAIL unless the
       target lies between them with a margin.
     - Logic bench cases ``unreachable_1p2_steps`` and ``unreachable_1p45_steps``: CAL_FAIL, loop
       open (model).
   * - R4
     - The first loop table gave 3.6 to 3.7 MHz, and RP·CP moves outside the trim.
     - major
     - Loop table recomputed (Ip 660 µA, Ii 60 µA, CP 0.7 pF, fp near 8·fc) and the trim
       targets taken from the sampled model.
     - Model tests of fc, fz and bandwidth against their closed forms; ``bandwidth`` at every
       corner (model).
   * - R5
     - A 256-cycle window cannot see a railed loop 310 or 2800 ppm off, so LOCK rises.
     - major
     - REF minus FDIV difference accumulated since qualification started, LOCK after 16
       windows within ±1, sticky LOL on an excursion of 2.
     - Logic bench cases ``railed_2800ppm`` (LOL after LOCK), ``railed_310ppm`` and
       ``railed_150ppm`` (no LOCK).
   * - R6
     - A writable trim window breaks the fixed trim constant (5.9 MHz or 2 MHz).
     - minor
     - Windows as exponents with shifted constants, illegal writes ignored.
     - Logic bench cases ``illegal_writes`` and ``legal_windows``.
   * - R7
     - On a tie at W = 512 the search can keep a code out of reach.
     - minor
     - Neighbour check at W = 2048 with a second measurement on a tie, and reach of at least
       0.7 step each side of VI_MID.
     - Logic bench case ``neighbour_tie``; ``bank_overlap`` (239, 162 and 282 %).
   * - R8
     - Ten cycles after a 100 ps step hide a ±20 % gain error inside the agreement limit.
     - major
     - 150 ps step, agree_pct within 10 % and per-cycle parameters within 5 % as own rows.
     - ``loop_model_agreement``; ``loop_vp_step`` and ``loop_vi_step``, which miss (see L9).
   * - C1
     - A bank code calibrated at −40 °C and 1.14 V, run at 125 °C and 1.26 V, leaves too little VI
       range (drift 0.7 to 0.9 step, reach 0.8 to 1.2 steps a side).
     - major
     - See L3.
     - ``integral_reach`` (1.01, 1.12 and 1.01 at typical, slow and fast step).
   * - C2
     - After one trim, Ip·RP·KP followed the beta multiplier's current and moved by −16 % and
       +25 % between −40 and 125 °C.
     - major
     - IREF_CP from a second core on a kit rsil resistor holds Ip·RP within 3.4 %. KP at VREF
       follows the tank amplitude, which rises about 1.5 times from −40 to 125 °C with the tail
       current of the rppd core. A tail from the rsil core held KP within 6 % but lowered KI by
       half at fast and saturated the integral trim, so it was taken back (see the design
       failures). An amplitude loop on the tail is the next step. Open.
     - ``pump_bias_drift`` (met); ``bandwidth_c2``, the bandwidth with trims kept from the
       other temperature end: 6.20, 5.39 and 5.86 at typical, slow and fast (N = 32) MHz (model), listed.
   * - C3
     - After one loss of lock the accumulated REF minus FDIV difference never returns within
       ±1, so LOCK stays low on a relocked loop.
     - major
     - The lock detector clears the accumulated difference whenever qualification restarts;
       LOL stays sticky.
     - Logic bench case ``reference_dropout``: LOL, and LOCK back 82 µs later (model).
   * - L1
     - Tuning runs at 80 steps a cycle and the loop at 51 disagree by 500 to 1400 ppm, since trap
       makes an LC oscillator slow by (ω·h)²/12.
     - major
     - Frequencies from runs at 200 steps a cycle or more; the loop's VI from a tank run at
       the loop's own step and loads; one lead-in.
     - ``loop_frequency_prediction`` (within 200 ppm).
   * - L2
     - With PUMP_EN low the rest switch parallels RP during calibration, and PFD activity with
       the pumps off charges VI.
     - major
     - PFD_EN holds the PFD reset during bank search and calibration; PUMP_EN rises before gain
       calibration with PFD_EN still low.
     - ``cal_slope`` through the real legs, lpf and select switch; ``pfd_enable_hold``; a
       logic bench monitor over every case; the ``calibration_leg_wide`` fault.
   * - L3
     - Drift between the supply and temperature extremes plus half a step of search error
       exceeds the integral reach at ss.
     - major
     - Integral varactor section twice as wide, with CI raised from 5.45 to 11.9 pF to hold
       Ii·KI/CI, and a VI tap ladder with rsil in its lower half, so the taps keep their
       shares of VDD at −40 °C and rise to about 0.32, 0.62 and 0.81 of VDD at 125 °C. The drift
       at fast comes from the buffers' and the core's devices (about 95 %), not from the
       varactor, so a larger section would only have paid for drift elsewhere. A finer bank
       cannot cover both channels over the capacitor corners with five bits. Lowering Iu,i in
       place of raising CI would raise the static phase error from integral charge errors by the
       same factor.
     - ``integral_reach`` at every corner (1.01, 1.12 and 1.01 at typical, slow and fast step).
   * - L4
     - VP climbs to the pump's compliance on relock and KP moves.
     - major
     - The nonlinear model follows the measured VP curve out to VREF ±0.2 V and clips VP and
       VI at the compliance measured by the pump run, and relock comes from that form. The
       linear model's KP is the secant between the calibration legs' VP.
     - ``relock`` and ``loop_model_agreement``.
   * - L5
     - A stalled divider reads a low count and walks the bank search the wrong way.
     - major
     - The divider divides over the oscillator's whole range with margin: div_buf gives a 0.5 V
       clock, latch 2 of cells 1 and 2 runs at 1.2 mA. A count below half the target in the fast
       half of the bank reads as too fast.
     - ``divider_range``, driven 3 % beyond the oscillator's range from a tank run at the corner
       (no wrong count at typical, slow and fast; at slow it still counts with the swing 20 %
       low and 8 % above the top); logic bench case ``stalled_divider``.
   * - L6
     - Integral pump charge error of 0.5 to 1.4 fC a cycle at the VI window ends.
     - major
     - The dummy buffer's PMOS mirror left saturation at VI_HI and the PMOS DAC had 0.19 V
       left. The DAC is 1.5 times wider, the dummy buffer's loads hold dummy_i within about
       5 mV of VI over the window, the replica amplifier's NMOS loads are at L = 2 µm and the
       integral steering switches are twice as wide.
     - ``pump_offset`` of the drawn pumps' configuration (6.9, 6.3 and 14.2 ps at typical, slow
       and fast on the extracted layout; −27.6 ps at slow before the fix, schematic);
       ``pump_charge`` and the spe bench, which miss on the extracted pumps and are listed.
   * - L7
     - UP fell 3 to 5 ps before DN at zero error, and the slow overlap sat near its bound.
     - minor
     - Reset gate of two halves with swapped inputs, a faster reset path and a longer reset
       rppd; one flop cell for both inputs and drivers three times wider for matching.
     - ``pfd_reset_overlap`` (179, 232 and 136 ps). The pfd bench's width offset at zero error
       is −7.1, −10.9 and −8.6 ps at typical, slow and fast since the drivers were widened (it
       was within ±1.6 ps); no row holds it, and the spe bench carries its effect.
   * - L8
     - The loop bench took 12.5 to 17.5 CPU-minutes a point and timed out on a slower machine.
     - blocker
     - One lead-in inside the run, controls through 1 kΩ, KLU, looser LTE tolerances, no
       aligned cycle; the settling run with a carrier-free oscillator and divider block, after
       the ten-cycle run in the same command (S5). The divider, vco and model benches were cut
       to 1.0, 4 to 5 and 1.1 to 1.5 CPU-minutes a point.
     - ``cpu_minutes`` printed by every command bench: 12.2 to 13.6 a loop point with its
       settling run (4.7 to 5.2) in the sign-off run of 0de8669, which stays listed against
       the settling run's own 4.
   * - L9
     - VP steps 59 to 109 % of Ip·error/CP, VI rising 20.3 mV against 12.7 mV.
     - major
     - Causes found and removed: FDIV's slower edge (now buffered as REF is), the proportional
       dummy lagging VP (tails 4 times larger) and collapsing while one switch conducted (5 pF
       cap_cmim), the enable switches on the source node (removed), the proportional DAC's kick
       into IREF_CP (own gate line), too strong UPB and DNB stages and the DN width. The UP
       source node, which follows VP, remains; the PMOS DAC at L = 0.3 µm lowered its
       capacitance.
     - ``pump_charge`` (18.9, 28.2 and 19.9 at typical, slow and fast %), ``loop_vp_step`` and ``loop_vi_step``, which miss;
       listed.
   * - L10
     - A calibration leg's current into VREF moved the VI tap by 4 mV.
     - major
     - The VI taps have a ladder of their own; a leg now moves VI by about 5 µV.
     - ``cal_slope``.
   * - L11
     - Re-qualification over 16 windows of 256 cycles raises LOCK on a loop 310 ppm off.
     - major
     - 16 windows of 1024 cycles.
     - Logic bench cases ``railed_310ppm`` and ``railed_150ppm``, started just after a slip.
   * - L12
     - A lost reference freezes LOCK high.
     - major
     - A watchdog in the FDIV domain clears LOCK and sets LOL after 8 FDIV cycles without a
       CLK2 edge.
     - Logic bench case ``clk2_stopped``: LOL 55.5 ns after the last CLK2 edge.
   * - S1
     - The spe bench took its bank code and trims from the committed plant case (PTRIM 18 and
       ITRIM 20 at slow, N = 31) while the model and loop benches calibrated 17 and 16.
     - major
     - The spe and spur benches calibrate at their corner through the model bench's block runs,
       on nominal devices because the kit draws mismatch device by device in each deck's order,
       and print their codes. The disagreement came from the cases' three-point VI tables, one
       KP over VREF ± 0.2 V, and the model bench reading the VI leakage 95 mV below VI_MID at
       slow. The cases now hold five VI levels, KP over the legs and the commit of the cells that
       made them.
     - spe and spur logs with the codes; ``tests/test_cases.py`` runs the model bench's trim rule
       and the logic's count on each plant case and expects codes within one (met at every
       corner).
   * - S2
     - Equal UP and DN widths needed +9.4 ps of input error at slow, and the integral pump took
       +1.34 fC a pulse at zero width, which alone needs 27 ps of error.
     - blocker
     - One driver design for UP and DN with dummy loads that match the pumps' UP and UPB load,
       REF loaded as FDIV is, and inverters of their own for the integral pump's switch gates,
       four times wider on the DN side for the drawn wiring.
     - ``pfd_width_offset`` (0.77, 0.88 and 0.66 ps); ``integral_offset_charge`` (+0.48, +0.27
       and +0.58 fC on the extracted pumps), which misses at every corner and is listed.
   * - S3
     - The pump layout routed every net through one spine, with 44 to 46 fF on the integral
       source nodes in 94,121 µm².
     - major
     - Drawn by function, an integral and a proportional column with their DAC rows, steering
       pairs, dummy buffers and replicas, and a channel of cross-group lines between them
       (84,922 µm², 5,337 fF of wiring).
     - ``source_node_wiring`` (19.2 fF) and ``source_node_wiring_proportional`` (33.5 fF) from
       the ``pumpq`` bench, which miss and are listed.
   * - S4
     - The model took CP at rest, so the VP step of a pulse was 23 % below the model's at slow.
     - major
     - CP, the decay of VP and each pump's zero-width charge from a run of pump pulses at the
       corner, and KP between the calibration legs, where the logic measures it; P_TARGET refitted
       over every corner and channel.
     - ``loop_vp_step`` (−3.0 to +3.1 %) and ``loop_model_agreement`` (0.7 to 4.0 %) at every
       corner; ``loop_vi_step`` (+5.2 / +5.9 % at slow), which misses and is listed; the model
       bench's ``spe_predicted_ps``.
   * - S5
     - The settling run stood outside CI, so ``lock_hold`` was never judged there.
     - blocker
     - The loop bench runs it after the ten cycles from its own calibration, with the trapezoidal
       rule and the reference edges placed out of the pump pulse.
     - ``lock_hold`` at every corner and channel (0.26 to 1.46 ps); the CPU budget rows, which
       miss and are listed.
   * - S6
     - The core's tail followed the rppd beta multiplier, so the tank amplitude grew about 1.5
       times from -40 to 125 °C. With trims kept from the other temperature end the bandwidth
       was 5.6 to 6.4 MHz, the divider counted 28 instead of 31 at slow and -40 °C (0.26 V of
       tank at code 31), and the tank nodes peaked near 1.63 V at fast.
     - major
     - An amplitude loop, ``vco_amp``: a peak detector AC-coupled to TP and TN against a
       replica at a tap difference of an rppd ladder (0.15 of VDD), an integrator and a
       limiter that sets the tail between a floor of 0.8 mA and about 15 mA. The replica runs at
       2.4 times the detector's current density, which cancels the drift of the detector's
       offset from its short conduction at the peak.
     - ``bandwidth_c2`` at every corner; ``divider_range_cold``, the divider bench at slow and
       -40 °C; ``device_stress`` from the vco bench.
   * - S7
     - The tuning curves showed three VI points a code, and the plots predated the extracted
       pumps.
     - minor
     - Tuning curves from nine VI points a code at typical, slow and fast, and every plot
       remade from the sign-off run that its caption names.
     - ``make plots`` on the sign-off run.
   * - S8
     - At fast the calibration gave PTRIM 6 and 8 and ITRIM 2 and 3, two codes from the end.
     - minor
     - With the amplitude held, the model bench calibrates PTRIM 8 to 15 and ITRIM 5 to 24 over
       the corners and channels, at least four codes from either end, so the unit currents were
       left as they were. ITRIM's spread over the corners (1.9 times in current) takes most of
       its DAC's range (2.9 times), so a different unit current would only move the margin from
       one end to the other.
     - The trims printed by the model bench (sign-off run of 5d2db61); TRIM_SAT never set in the
       logic bench's corner cases, remade from the same circuits; the crossings do not run the
       model bench.
   * - S9
     - An amplitude loop that starts with its tail fully on swings the tank past the 1.6 V that
       the kit's model cards give for every terminal pair at fast and 1.26 V.
     - major
     - While IREF_VCO is off, and for about 80 ns after it comes up, ctrl is held at a ladder
       tap (0.45 of VDD), so the tail starts at 2.4 to 3.7 mA and the integrator cannot wind
       down while the bias ramps. Code 31 at slow, 1.14 V and 125 °C does not start at that
       current. It starts once the integrator has raised the tail after the release, and
       reaches 90 % of its settled amplitude 262 ns after the enable (vco bench, sign-off run of
       5d2db61). A start current that starts it at once
       would be about 1.5 times larger at fast and -40 °C, where the same tap gives 3.7 mA
       against 2.5 mA at slow (DC sweeps with an ideal 50 µA on IREF_VCO), and would swing
       code 0 past 1.6 V.
     - ``device_stress`` over the start from the bias cell's enable at code 0 and VI_HI, and the
       settled tank; the vco bench's start at code 31 at every corner (``start_weak_ns``).
   * - S10
     - A reference of IREF_VCO through a resistor drifts about 2.2 times over temperature, like
       the tail.
     - major
     - The target is a share of VDD from one rppd ladder, and the replica detector cancels the
       detector's threshold and its drift.
     - ``amplitude_drift``, the settled amplitude at -40 and 125 °C within 10 % at every
       process corner, from the vco bench.
   * - S11
     - 320 ns of amplitude settling in every oscillator run at 200 steps a cycle would cost six
       times the whole ten-cycle run.
     - major
     - Each bench finds the loop's operating point once at its main code and VI from a few
       12 ns runs (``sugel/amp.py``) and presets ctrl and the detector's hold node in every
       later oscillator run.
     - The budget rows in ``signoff/pending``.
   * - S12
     - A mean of 8 ps with a sigma of 7.3 ps spends the whole static phase error limit.
     - major
     - The mean came to −1.7 ps with the changes of S2. The PFD's mismatch-critical devices four
       times wider cut its own share from 5.7 to 4.5 ps rms but not the bench's sigma, and were
       taken back.
     - ``static_phase_error`` (3 sigma of −26.9 / +23.6 ps about −1.7 ps on the extracted pumps,
       sigma 8.4 ps against the plan's 5.5 ps, listed as a budget).
   * - P1
     - The loop's 29.7 mW and the logic's 7.3 mW in lock exceed 36 mW.
     - major
     - The logic's clock tree of ``sg13g2_buf_2`` in place of ``sg13g2_buf_16``.
     - The goal ``synthesizer_power_mw``, with the flow bench's power in lock.
