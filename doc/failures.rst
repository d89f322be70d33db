Design failures
===============

Each entry is a version that did not work, with its cause and the fix. Runs named here are
schematic transients at the corner given.

CML divider cell and buffer
---------------------------

Wide single-finger tails
   A 100 µm single-finger tail mirrored 1.8 times its share of current from the 10 µm bias
   diode, because the kit model's current per width rises with finger width. Tails are now
   built of 10 µm fingers only, with finger counts rounded per ``scale``.

Small swing stopped cell 2
   With switching pairs at 50 µA/µm the swing fell to about 0.25 V and cell 2, clocked by
   cell 1, sat balanced. The data and hold pairs were widened to 25 µA/µm and the loads sized
   for 0.45 V. A further step to 17 µA/µm made cell 1 too slow and it divided wrongly.

Late modulus at 7.0 GHz
   Division by 3 failed at 7.0 GHz typical because cell 2's modulus output arrived too late for
   cell 1's end-of-cycle gate to reach full swing. Current was moved from the toggle loop into the
   end-of-cycle path (second AND gate 0.5 mA, latch 3 0.6 mA, latch 4 0.4 mA, first AND gate
   0.7 mA).

Slow corner counts
   At the slow corner division by 3 failed at 6.4 GHz, and the whole divider counted 28 at
   6.2 GHz. The cause was not headroom: cells 2 and 3, clocked by the previous cell's slow-edged
   output, ran at their clock rate because both latches are partly transparent near the clock
   crossing. The hold-side clock device is now 1.5 times wider below scale 0.8, so both latches hold
   through the crossing. Twice as wide in every cell made cell 1 too slow; 1.8 times lost a swallow.

Merged NOR-latch
   Folding the AND gates into latches 1 and 3 as single-ended NORs against an rppd reference left
   the cell stuck at slow with the reference 0.29 V below VDD, and with the reference at 0.19 V the
   toggle loop still died at 6.4 GHz slow, from half the drive and no AND gain in the loop. The
   two-level gates were kept.

Narrower pairs
   Switching pairs at 100 µA/µm in every latch let cell 1 toggle at 7.0 GHz slow, but the swing fell
   to about ±0.23 V and cell 2 stopped. Narrowing only the hold pairs made cell 2 run at its clock
   rate. Wider clock pairs in cells 2 and 3 did not help either.

Slow corner at 7.0 GHz (open)
   At slow, cell 1 swallows late and division fails at 7.0 GHz. More current in its toggle loop or
   its end-of-cycle path gave no clear gain, and narrow toggle latches fixed division by 2 but lost
   the swallow at 6.4 GHz.

Slow sine clock race
   Driven by a 1 GHz sine, cell 1 ran at the input rate, because both latches are partly
   transparent through the slow crossings. In the chain every cell after the first sees CML edges,
   and cell 1 sees the buffered tank, so this only concerns benches.

Pumps, bias and filter
----------------------

Wide single-finger devices
   A single-finger PMOS of 40 µm gave a third of its expected current, because the kit model's
   binning goes wrong above roughly 16 µm a finger. Every pump and bias device now uses fingers of
   4 µm or less, with ratios set by finger count.

Calibration legs too high
   The Iu/4 legs came out 25 to 47 % high, because the L = 0.5 µm mirrors' current depends strongly
   on drain voltage and the diode and leg drains sat far apart. The mirrors now use 5:1 and 6:1
   finger ratios, which puts CALP_UP at Iu/4 at typical.

Proportional pump mismatch
   With a diode-biased PMOS DAC the proportional UP current was 7 % below DN, because the PMOS drain
   voltages differed. The proportional pump now has its own replica loop, like the integral pump.

Proportional replica loop oscillated
   With Miller compensation the proportional replica loop oscillated with a period near 100 ns.
   Its reference VP moves with the pump current through RP and CP, a second, positive feedback path.
   Dominant-pole compensation (4 pF on the gate line, 2 µA amplifier tail) made it stable.

Singular operating point at slow
   The Miller resistor's dead-end node made the slow-corner operating point singular. The resistor
   now sits between the amplifier output and the gate line.

Slow recovery after enable
   Pulling the PMOS gates to VDD while disabled gave about 1 µs of recovery after PUMP_EN rose. The
   replica loops now stay biased and the DAC currents go into the dummy nodes while the pumps are
   off, at the cost of 0.95 mA of supply current while disabled.

Enable switches degenerated the DACs
   Enable switches at the rail side cut the DAC current by 9 %. They moved to the DAC drains.

Proportional unit 7 % high
   A 2.75 µm finger binned differently from the 0.5 µm fingers of the reference diode. The fingers
   are now 2.6 µm, which gives Iu = 21.7 µA at typical.

Integral charge error (open)
   The dummy node sits 10 to 20 mV off VI at the window ends, from the buffer's offset when only one
   of its input pairs works and from a replica switch that matches the main switches' current
   density only near code 14. Each UP edge recharges about 70 fF of source node by that offset, a
   net 0.5 to 1.4 fC per cycle against the 0.1 fC budget. A buffer three times larger and no buffer
   at all were both tried and neither helped. A dummy buffer with matched load drain voltages and
   a smaller source node are the next step.

Dummy node collapsed during one-sided pulses
   While one switch conducts into VP, the other DAC draws its whole current through dummy_p,
   which the dummy buffer cannot supply, so the node fell 0.5 V in 300 ps and the NMOS source
   node with it. The charge of a 300 ps pulse came out 26 % low (UP) and 41 % low (DN). A 5 pF
   cap_cmim on dummy_p holds the node within about 40 mV, and the charge slope is within 4 % of
   the static current at VREF.

Charge offset at the steering switches (open)
   Each pulse still carries −10 to +9 fC (proportional) and +0.5 to +1.1 fC (integral). An ideal
   dummy with ideal gate edges leaves about 2 fC and −0.25 fC, and 30 % changes in the UPB or DNB
   final stage move it by 10 to 20 fC, in opposite directions for the two pumps, so it comes
   from the UP/UPB and DN/DNB crossings at the source nodes. Scaling both pumps' source-node
   capacitance to their currents is the next step.

Ladder resistance against power
   One ladder served VREF and the VI taps, so a calibration leg moved VI by 4 mV (L10). Each now has
   its own ladder with 850 Ω Thevenin at typical (952 Ω slow, 759 Ω fast), about 0.83 mW together
   at typical and 1.0 mW at fast, computed from the measured resistances.

Oscillator
----------

Bank had no effect
   Codes 0 to 31 moved the frequency by 50 MHz only. The bit cell's internal node ``b`` was the
   same net as its port ``B``, because ngspice ignores case, so one plate sat on the bit line. The
   plates were renamed ``plate_p`` and ``plate_n``.

First tank too slow
   Code 0 ran at 5.93 GHz, because the core, buffers and off-state bank loaded the tank more than
   estimated, and the off-state bank kept about 26 % of its on-state capacitance. The fixed
   capacitor was cut and the bank scaled by 1.35.

Bank not binary
   The 100 kΩ bias resistor and pull-down of each bit add a fixed parasitic, so the bit weights came
   out as 1 : 2.29 : 4.93 : 10.3 : 21.2 and the code 15 to 16 step was 81 MHz with about 9 %
   overlap. Each bit is now sized 0.26 unit above its binary weight and the MSB trimmed.

Varactor curve off centre
   At L = 0.5 µm the steep part of the varactor curve sat near VI = 0.8 V, so KI ran from 57 to
   210 MHz/V across the window and the slow-corner reach below VI_MID was 0.55 step against 0.7.
   At L = 0.13 µm the higher threshold centres the curve on the window; the width went to 78 µm.

Start-up kick
   A differential ``.ic`` kick stopped the fast corner at VI = 0.3 V with "timestep too small", and
   one converged point was 40 MHz off. The tuning bench now starts the tank with a 200 µA, 60 ps
   current pulse and checks that the amplitude has settled before it measures.

Shared run folder
   Two tuning runs sharing one folder failed once, most likely racing on the ``.spiceinit`` that the
   runner writes. Every tuning point now runs in its own folder.

Integral section widened for reach
   Review case C1 needed about 1.6 bank steps of integral reach a side against 0.9 to 1.3. A
   section 2.5 times wider in 2 µm fingers cut the amplitude at code 13 from 0.75 to 0.43 V at
   typical, and 1 µm fingers gave 0.34 V, since the varactor's loss grows with its finger count.
   The section is twice as wide in 4 µm fingers (0.57 V).

Bias nodes recover slowly after start-up (open)
   Starting the tank moves the core's tail gate and the IREF_CML filter node by 4 and 6 mV, which
   return over 40 to 70 ns. At code 16 a 40 ns run gained 390 ppm between 2 and 39 ns, so tuning
   runs read a few hundred ppm below steady state. Differences within one bench share the offset.

Level steps inside one run
   After a VI step the frequency overshoots by about 230 ppm and settles within 1 ns. A level that
   still moves by more than 150 ppm across its window runs again on its own, and the window ends,
   0.58 V apart, always run separately.

KLU in the calibration deck
   With KLU the deck of pumps, filter and oscillator warned of a singular matrix at slow, and the
   warning came out joined to an OSDI line that the run check read as a failure. The deck runs
   without KLU, and the run check now excuses the warning wherever it stands in a line.

Divider back end
----------------

Level shifter tail too high
   A 15 µm tail mirrored from a local 2 µm diode at the 10 µA/µm rule gave 226 µA instead of
   150 µA. The narrow diode runs at a higher gate voltage than a wide tail, so the mirror ratio is
   about 1.5 times the width ratio. The tail is now 10 µm (141 µA at typical).

Level shifter too slow
   The first level shifter (6 µm PMOS loads, 4 µm NMOS mirror) took 233 ps at typical and 300 ps at
   slow, which put the FDIV delay at 626 and 766 ps. Smaller mirror devices at 25 to 50 µA/µm gave
   177 and 229 ps.

Range extension after a channel change
   In a logic model of the chain, a free-running cell 5 gave one cycle of 16 after some changes
   from 31 to 32, because its phase against the division cycle is arbitrary while dividing by 31.
   Cell 5's clock is now gated (kit ``lgcp_1``, enable NSEL_r or O5), so it always stops with O5 low
   and the first cycle after a change is 32.

Starved tails in the chain bench
   Feeding the bench's IREF_CML diode through an rppd resistor starved the CML tails by about 20 %
   at slow. The chain bench now feeds the diode from a bench current source.


Phase detector
--------------

Reset overlap 399 ps
   The first flop output drove the reset gate and a transmission gate into a large driver, behind a
   10 kΩ and 13.5 fF reset delay, and the overlap was 399 ps at typical. A stronger flop output
   inverter, a larger NAND and reset inverter and a tapered driver with its own first stage brought
   it into the window.

Miller kick from the reset gate
   With one flop output node shared by the reset gate and the driver, the NAND's switching slowed
   whichever flop was later by about 5 ps, a 7 % gain error at ±100 ps. Each flop now has a separate
   driver output.

RC reset delay spread
   An rppd and cmim delay spread 1.68 times from fast to slow, because the NAND's on-resistance and
   the capacitor's ±10 % add to the resistor's spread, leaving about ±12 ps of margin in the 120 to
   250 ps window. The capacitor was dropped and the rppd drives the reset inverter's gate directly.

UP driver too large
   Scaling the UP driver chain by 2.6 to 4.5 for the pumps' larger UP switch load made UP slower and
   raised the UP to DN skew from 16 to 53 ps. The UP flop output and driver are now scaled by exactly
   2, in line with the gate loads, and a dummy inverter gives the DN flop the same internal load.
   Skew is now under 1.6 ps at every corner.

UP and UPB crossing
   With the transmission gate and the complement inverter the same size, UPB lagged UP by 13 ps. The
   transmission gate is now 0.6 and the complement inverter 0.85 of the first size, which puts the
   crossings within ±6.4 ps.

Pulse-width offset
   At zero phase error UP fell 3 to 5 ps before DN. Both flops' b nodes rose within 0.02 ps of
   each other, so the reset gate was not the cause. The DN flop output and driver were exactly
   half of the UP ones, but the pump's DN switches and the top level's wires load the DN side
   with more than half of the UP load, and DN lagged by 7 ps on rising and 4 ps on falling edges.
   The DN flop output and driver are now 0.635 of the UP ones and the DN driver's first PMOS
   0.59, which leaves both skews within 2 ps and the offset at 0.5, 2.2 and −1.4 ps at typical,
   slow and fast.

Overlap over 250 ps with PFD_EN
   The NAND with PFD_EN added 16 ps and took the slow overlap to 261 ps. The reset path was
   made faster, the reset gate became two halves with swapped inputs, and the reset rppd grew
   from 3 to 4.3 µm, so more of the delay has the resistor's small spread. Slow over fast fell
   from 1.79 to 1.68, and the overlap is 182, 232 and 138 ps.

Bench without wire loads
   The pfd bench had none of the top level's wire capacitors on UP, UPB, DN, DNB and FDIV,
   which hid a 7 ps DN lag and a 10 ps late FDIV. The bench now carries them.

Bias
----

Pump bandwidth drift over temperature
   With one beta multiplier on an rppd resistor, IREF_CP rose from 16 to 27 µA between −40 and
   125 °C, and Ip·RP·KP with the trim held moved by −16 % and +25 % (review case C2). IREF_CP now
   comes from a second small core on a kit rsil resistor, whose positive temperature coefficient
   holds the current within about 3 %. The pumps' own Ip to IREF_CP ratio falls as IREF_CP rises,
   so the target turned out to be a flat IREF_CP rather than one that follows 1/RP.

Finger width in the temperature sweep
   The first sweeps of the new core used single-finger NMOS of unequal widths and showed a flat
   current with 25 to 30 % rppd in series with the rsil. Built with matched 4 µm fingers, the core
   gave 13.5 µA and still rose 11 % at 125 °C, because the model's temperature behaviour depends on
   finger width. The sweep was redone with matched fingers, and plain rsil came out flat.

Series rsil and rppd
   An rsil and an rppd in series gave singular-matrix warnings at their shared node at typical. The
   cell uses one rsil to VSS.

CML bias diode
   The IREF_CML diode was built of five 2 µm fingers while every CML tail uses 10 µm fingers. The
   narrow-width effect gave the tails about 40 % more current than their share, which raised the
   output buffer from 4.3 to 6.0 mA and pulled the oscillator 29 MHz low in the loop. The diode is
   now one 10 µm finger.

Closing the loop
----------------

The loop was first closed with the transistor reference buffer, PFD, pumps, filter and bias around
a phase-integrating oscillator and an XSPICE divider (``benches/behavioural``), and then the
oscillator and the divider were swapped for their transistors together.

Correction of the wrong sign
   The first behavioural run pushed VP and VI down for a late divider edge. The PFD cell was being
   edited at the time of that run; a direct test of the PFD afterwards, and the rerun, gave UP for a
   leading reference and a loop that pulled the 150 ps step in.

Oscillator 35 MHz low in the loop
   With transistors, the oscillator ran 5500 ppm below the frequency that its block run predicted.
   The bias cell's CML diode of narrow fingers gave the buffers 40 % more current than their share
   (see Bias). With the diode fixed and the block run biased from ``bias_bm``, the gap fell to
   about 800 ppm, which one VI correction of the pumps-off lead-in removes (25 ppm left).

Divider phase moved with VI
   After the VI correction, the loop run's divider started 1.7 ns away from the pumps-off lead-in's, so the
   reference edges landed far from the divider's. The operating point, and with it the state of the
   divider's latches, depends on the VI initial condition. The lead-in now runs again with the
   corrected VI, and the loop run keeps exactly that VI.

PFD started in a slipped state
   The operating point left DN high, so the PFD paired each divider edge with the next reference
   edge and gave 3.3 ns DN pulses once the pumps were on. One extra, narrow reference pulse during
   the pumps-off lead-in, while the pumps are off, now leaves the PFD idle as in a locked loop.

VI ripple hid the integral correction
   VI carries about ±2 mV of ripple at the divider's 800 MHz, against a correction of 1 mV a cycle
   late in the run, so two cycles read a VI step of the wrong sign and the run scored 8 of 10. The
   VI step is now taken between averages over half a reference period about each end of the
   cycle, which rejects the ripple.


Divider load and bank drive in the frequency prediction
   With the divider buffer loaded by two 20 fF capacitors and the bank lines on ideal
   sources, the tank run and the loop's lead-in disagreed by about 1000 ppm at the same VI
   and time step. The whole divider as the buffer's load raised the tank by 970 ppm and its
   first cell alone by 890 ppm, and a 1 kΩ source on the bank lines lowered it by 1240 ppm,
   because the bank switches' gates then follow the tank. The tank run now loads the buffer
   with the first divider cell, drives the controls as the loop does and steps as the loop
   does, and agrees with the lead-in within 13 to 109 ppm.

VP step read inside the pump pulse
   The VP step was read 0.5 ns after the later edge, but the pulse ends about 0.55 ns after
   it (PFD delay of 0.31 to 0.35 ns and the 0.2 ns reset overlap), so the reading fell into
   the overlap's dip. It is now read 1 ns after the later edge, and the model's step covers
   the same window with the PFD's delay.

Pump charge does not follow the phase error (open)
   With the pumps on from the operating point the charge a pulse still misses Ip times the
   error (diagnostic loop run, typical, N = 32). UP rises 312 ps after REF and DN 348 ps
   after FDIV, because FDIV comes from a kit flip-flop with a slower edge, so at zero error
   the pumps put 21 fC into VP. While only one of UP and DN is on, the proportional dummy
   node falls from 0.69 to 0.30 V, since its buffer cannot take the other branch's 650 µA,
   and the DAC drains share charge with VP at each switch. VP steps come out 15 % below the
   model's and VI steps 35 to 66 % above. The replica loops held their gates within 2 mV.

Loop bench over its CPU budget (open)
   The whole deck costs about 1100 Newton iterations a nanosecond at 9 to 12 ms each,
   because some 800 PSP devices are evaluated 3.3 times a time point at the 51-step ceiling.
   The pumps-off lead-ins were replaced by one lead-in inside the run (ngspice in pipe mode
   stops, REFIN and PFD_EN are altered, and the run resumes), the kit buffers on static
   controls by 1 kΩ, KLU was switched on, trtol and reltol went to twice their defaults
   (18 % fewer iterations) and the aligned cycle was dropped (8 %). A point takes 11.5 to
   14.6 CPU-minutes.

Model bench
-----------

Bank code stepped within a run
   Stepping the bank code inside one oscillator transient left the frequency moving by 400 ppm
   after 0.35 ns, because the bank plates are biased through 100 kΩ. Each code now has a run of
   its own from its operating point.

Frequency after a VI step
   A 0.13 V VI step changes the tank amplitude, and the frequency follows it for about 1 ns, so
   0.35 ns of settling left up to 330 ppm of drift. VI steps now settle 1.2 ns (2 ns beyond
   0.2 V) and VP steps 0.35 ns.

Pump operating points
   Each operating point of the pumps and filter took 1.2 to 2 s of gmin stepping. The states are
   now points of one DC sweep whose inputs ramp between knots, so every point starts from the
   last.

RP from the admittance
   The real part of the VP admittance at 1 GHz gave RP = 7.9 kΩ, from the rppd's own
   capacitance. RP is now the DC drop across it with a calibration leg on (10.0 kΩ at typical).

Two VI_MID points
   VI_MID levels from two runs of one code, 0.01 mV and 61 ppm apart, made the interpolated KI
   9.3 GHz/V. A run that measures a code's VI curve now replaces that code's earlier points.

Control logic
-------------

Testbench plant stepped too often
   The first testbench woke on every control output and every 320 ns, and cocotb wrapped each
   trigger in a task, so a millisecond of calibration took 14 CPU-seconds. The controls now
   reach Python as one vector, and a plant at rest takes no steps until a control changes.

Railed loop error not set by the offset
   An oscillator offset chosen for VI and VP at their top left VP swinging while the loop
   slipped, so the mean error was unknown, and a correction measured at 2800 ppm let VP hold
   a type-I lock at 310 ppm. The railed cases now hold VI and VP at their top compliance.

Tie expectation in the window case
   The logic bench's window case expected exactly the cold start's bank code, but at typical
   codes 17 and 18 lie within two counts of the channel at W = 2^11, so the neighbour check
   may keep either with the FDIV phase of the moment. The case now accepts the codes within
   two counts of the nearest, as the cold starts do, and still checks each legal exponent's
   trims against the shifted rule.

Settling run
------------

Edges from a source expression
   FDIV as a smooth function of the integrated phase in a B source rose within one 100 ps step
   (typical, N = 32), because the truncation-error control does not see a source's edge, and
   the phase error moved in steps of tens of picoseconds. FDIV now comes from the XSPICE square
   model, which integrates the phase and puts breakpoints on its edges.

XSPICE lowers trtol
   With an XSPICE device in the deck ngspice sets trtol to 1, which doubled the time points. The
   run sets xtrtol to the default of 7.

Trapezoidal integration diverged
   With trapezoidal integration and reltol 2e-3, VP ran to −12 V within a picosecond 65 ns into a
   run near lock (typical, N = 32). The run uses Gear integration.

Long step across the reference edge
   When an FDIV edge fell within the 100 ps reference ramp, the simulator stepped from the ramp's
   start straight to the FDIV breakpoint, and the reference buffer's output came 4 to 30 ps early
   in that cycle. Corners every 25 ps along each rising reference edge keep the steps short there.

Numerical noise at reltol 2e-3
   A reltol of 2e-3 saved a quarter of the time points but left about ±1.5 ps of cycle-to-cycle
   noise on the settled phase error, and the hold figure read 2.2 ps against 0.43 ps at 1e-3
   (typical, N = 32). The run keeps reltol 1e-3.

Varactor model with its gates held
   The varactor cell, its gates held at VDD as the load on VI and VP, stopped the fast-corner run
   at N = 32 166 ns in with a timestep too small in its non-quasi-static model. The block now
   loads VI and VP with the cell's small-signal capacitance at the lock point, from a short AC
   run.

CPU time (open)
   The run takes 13 to 16.5 CPU-minutes a point, plus 1.3 to 3 for its block runs, against 4.
   With a behavioural oscillator the reference and divider edges and the PFD pulses set the
   steps, about 110 time points a reference cycle in lock, each over some 330 PSP devices. A
   reference of 25 % duty did not merge the edge bursts. Inside the loop bench it would take a
   point past its 30-minute limit, so the run is not in the loop bench yet.

