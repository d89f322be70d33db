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

Swallow lost at the slow low end
   At slow, with the lowest setting's 0.43 V tank swing, cell 1 never divided by 3 and the
   period at 31 counted 30. Cell 1's clock pairs are switches with the tails near 0.16 V, and
   its hold loop gain at slow is 1.03 with 0.4 V of clock and 0.92 with 0.3 V (open-loop DC
   run, 0.4 mA latch). The buffer gave only ±0.37 V of clock at the low end, so the
   end-of-cycle latches barely regenerated and latch 4 reached +0.1 V. The div_buf loads are
   now 250 Ω for a 0.5 V clock at the same 2 mA, and the divider counts right at slow with the
   drive swing 20 % below the tank's.

Wider hold pairs in cell 1
   Hold pairs at 31 µA/µm raised cell 1's hold loop gain at slow to 1.56 and fixed the low
   end, but the heavier output nodes lost the swallow 3 % above the slow top. Hold pairs at
   42 µA/µm failed the same way, and wider hold pairs in latches 3 and 4 alone broke the low
   end. The hold pairs stay at 63 µA/µm.

Slow top
   At slow, cell 1 swallowed late above the oscillator's top and counted 30 for 31 at 4 %
   beyond it. Cell 2's modulus arrives too late, and 1.2 mA in cell 1's latch 2 alone still
   failed at 6 %. Latch 2 now runs at 1.2 mA in cells 1 and 2, and the divider counts right up
   to 8 % above the slow top (it fails at 10 %).

Slow sine clock race
   Driven by a 1 GHz sine, cell 1 ran at the input rate, because both latches are partly
   transparent through the slow crossings. In the chain every cell after the first sees CML edges,
   and cell 1 sees the buffered tank, so this only concerns benches.

Divider buffer gain at slow and −40 °C
   At slow and −40 °C the rppd core gave IREF_CML 55 % of its 125 °C current, and cell 1
   stopped dividing properly. Its output swing was ±0.13 V at the slowest setting, where it
   never divided by 3 (30 cycles for 31), and ±0.01 V at the fastest. div_buf loads 1.6 times
   longer raised the clock from ±0.28 to ±0.34 V and from ±0.24 to ±0.27 V, and cell 1 failed
   as before (the bench's drive decks at both ends, schematic). With the whole IREF_CML
   1.3 times higher cell 1 divided right at both ends, but at 125 °C 0.85 times the current
   already lost the swallow at both ends, so the current must hold over temperature rather
   than rise everywhere. IREF_CML now takes most of its current from an rsil core.

Slow process with fast passives (open)
   At slow process with fast passives, 1.14 V and 125 °C (the crossing slow_passives_fast) the
   divider counts 30 for 31 at the slowest setting with IREF_CML from both cores, and 30 for
   31 and 29 for 32 with the rppd core alone (drive deck of the divider bench, schematic). Cell 1's output
   swings ±0.2 to ±0.29 V, latch 3 catches a weak end of cycle and latch 4 never flips, with the
   tails at 0.13 to 0.14 V. Clock pairs at 20 µA/µm in cell 1 made it race (counts 21 to 23),
   and 1.5 mA in cell 1's latch 2 stopped the toggle loop (counts 23).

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

Integral charge error at the VI window ends
   The dummy node sat 10 to 20 mV off VI at the window ends, and each UP edge recharged about
   70 fF of source node by that offset. At slow and VI_HI the integral pump lost about 1.5 fC a
   cycle, −27.6 ps on the ``pumpq`` bench (schematic). The PMOS DAC had 0.19 V left there, and
   the dummy buffer's 4 µm PMOS mirror left saturation, so dummy_i sat 22 mV below VI (about
   1.4 ps a millivolt at slow). A buffer three times larger and no buffer at all had not helped.
   The DAC is now 1.5 times wider, the dummy buffer's PMOS loads are 80 µm in weak inversion and
   its NMOS loads 6 µm, the replica amplifier's NMOS loads are at L = 2 µm and the integral
   steering switches are twice as wide. ``pump_offset`` is −4.1, −10.7 and −7.6 ps at typical,
   slow and fast. A loss of 3 to 5 ps remains at every tap: both PMOS switches are off at the UP
   and UPB crossing, src_ip rises about 35 mV and kicks gate_pi by 6 mV through the DAC's
   gate-drain capacitance.

Decoupled integral DAC gate
   1 pF from gate_pi to VDD took about 1.6 ps off that loss, and 2 pF no more, but the replica
   loop then rang with a period near 130 ns at slow. Not kept.

UP current set 1 % high
   A replica unit 1 % narrower put ``pump_offset`` within ±5 ps, but with the real PFD the
   charge bench's integral offset at VI_HI rose to +0.56 fC at typical. Not kept.

Weak pump drive in the offset bench
   sg13g2_buf_2 on the UP lines left UP 22 ps narrower than DN, a bench error of −2 fC a
   cycle. Every line of the ``pumpq`` bench now has sg13g2_buf_16, and the offset moves by up
   to 5 ps with the drive's edges.

Dummy node collapsed during one-sided pulses
   While one switch conducts into VP, the other DAC draws its whole current through dummy_p,
   which the dummy buffer cannot supply, so the node fell 0.5 V in 300 ps and the NMOS source
   node with it. The charge of a 300 ps pulse came out 26 % low (UP) and 41 % low (DN). A 5 pF
   cap_cmim on dummy_p holds the node within about 40 mV, and the charge slope is within 4 % of
   the static current at VREF.

Enable switches on the source node
   The 120 µm enable switch and its disable twin hung on the proportional source node, which
   rides on VP through each pulse. In a short deck of the PFD, pumps, filter and varactor with
   the loop's edges (typical), UP gave 330 to 430 µA into VP against 543 µA static. The DACs
   now drive the steering switches directly. PUMP_EN is low only while PFD_EN holds UP and DN
   low, so the steering switches already send both currents into the dummies.

Proportional dummy lagged VP
   With 40 µA tails and 5 pF the dummy fell 100 mV behind VP through a phase step, and each
   switch edge moved the source nodes by that much. An ideal dummy halved the short deck's
   charge loss. The tails are now 160 µA.

Proportional DAC kicked IREF_CP
   Its drain steps coupled through its gates into IREF_CP, which feeds the integral DAC. Its
   gates now sit behind 21 kΩ and 1.4 pF, which took 0.2 to 0.35 fC a pulse off the integral
   excess.

Cascode under the proportional PMOS DAC
   A 30 µm PMOS cascode between the DAC drains and the steering pair, its gate at 0.35 V, cut
   the capacitance VP sees while UP conducts from 259 to 178 fF at VREF and the VP charge error
   from −17.1 to −9.3 %. The DAC then ran in triode, so UP fell 13 % at VREF + 0.2 V and the
   code-9 current came out 7 % above the replica's share. With the gate at 0.5 V the replica
   loop railed, wider cascodes sat in triode, and one cascode per branch gave 218 fF. The supply
   leaves no room for a cascode at the top of the VP range.

Narrower proportional UP switches
   UP switches of 24 µm in place of 36 µm lowered the capacitance to 217 fF, but the lighter UPB
   load moved the UP edges by about 5 ps against DN and the charge error grew to −18.5 % (VP) and
   +9.4 % (VI). At 18 µm the UP current at slow fell 13 % at VREF + 0.15 V.

Trim switches at the DAC drains
   Trim switches between the DAC drains and the source node raised the capacitance at VREF to
   300 fF, and on the NMOS side they raised the currents by 7 %.

Weaker complement stages
   UPB and DNB final stages at 0.62 of the true outputs brought the typical charge error to
   13.3 % and the loop's VI step to +3.9 %, but at slow and VREF + 0.15 V the proportional offset
   reached −8.0 fC a pulse (32.1 %). At 0.55 the integral pump fell 0.5 fC short (21 %). Both
   pumps share the PFD outputs, so their offsets cannot be set apart this way. The stages stay
   at 0.7.

Charge lost to the proportional source node (open)
   The UP source node follows VP with a gain of 0.2 to 0.8 and takes charge from each pulse, so
   VP steps came out 18.4 % short at typical (ten-cycle run, N = 32). The PMOS DAC at
   L = 0.3 µm and 0.6 of the width lowered the capacitance VP sees while UP conducts from 259 to
   235 fF and the shortfall to 14.2 %. The dummy buffer also holds dummy_p 11 to 64 mV below VP,
   and with an ideal dummy the offsets at slow were +3.0 to +5.2 fC a pulse.

Integral switches on the PFD lines
   The integral NMOS steering switches work as source followers at every VI, so src_in
   followed the kick that DNB gives above VDD ahead of each DN pulse. At zero phase error the
   integral pump left +0.62 fC a pulse in VI (the charge bench's deck with six pulses at zero
   error, slow, VI_MID, schematic), and an ideal complement of DN on the dummy switch brought
   it to −0.15 fC. Four inverters of their own now drive the four integral switch gates from
   UP, UPB, DN and DNB, which gave −0.07 fC there.

Make-before-break integral drivers
   Inverters skewed so that both PMOS gates were low at the hand-over (1 µm pull-down, 0.5 µm
   pull-up) and both NMOS gates high (2 µm pull-up, 0.2 µm pull-down) kept the source nodes
   still, but the zero-width charge went to −0.78, −1.31 and −0.15 fC at VI_MID, VI_HI and
   VI_LO (slow, the same zero-error deck), against −0.07, −0.37 and +0.09 fC with balanced
   inverters. Skewing the NMOS pair alone (0.3 µm pull-down, 2 µm pull-up) gave −0.33 fC at
   VI_MID. The drivers stay balanced.

Narrower integral steering switches
   Switches of 4 µm (PMOS) and 2 µm (NMOS), with the replica's switches halved as well, halved
   the change of the zero-width charge across the VI window with an ideal dummy, but with the
   real buffer the charge bench's integral offset at VI_LO rose to +0.21 fC at slow and
   +0.22 fC at fast, from +0.07 and −0.08 fC. The switches stay at 8 and 4 µm.

Weaker pull-down in the DN switch driver
   0.25 µm in place of 0.5 µm for the pull-down that turns off the main NMOS switch lengthens
   the DN pump's effective pulse. It moved the integral offset at VI_MID from +0.21 to
   −0.25 fC at fast but from +0.03 to −0.62 fC at slow, so a delay of that kind cannot centre
   both corners. Not kept.

Stronger integral switch drivers
   The extracted gate nets carry about 10 fF each to the rails and 3.0 and 2.57 fF between
   the two gates of each pair. Added to the schematic at slow and VI_MID, the mutual
   capacitance alone moved the integral offset from −0.02 to +1.22 fC. Drivers twice as wide
   brought the share of all that wiring down to +0.51 fC and four times as wide to +0.23 fC,
   but without the wiring the wider drivers moved VI_HI to −0.44 and −0.49 fC. The drivers
   keep their size, and the two gate nets of each pair must be drawn apart.

Cross-coupled inverters on the DN switch gates
   A weak inverter pair (0.5 µm pull-down, 0.3 µm pull-up) from each DN switch gate to the
   other moved the integral offset at slow to +0.40, +0.09 and +0.33 fC (VI_MID, VI_HI, VI_LO),
   and with the extracted mutual capacitance between the gates still +1.04 fC at VI_MID. Not
   kept.

NMOS cascode under the integral switches
   An NMOS cascode between the NMOS DAC and its steering pair (8 µm, L = 0.3 µm, its gate at
   an ideal 0.9 V, the replica likewise) brought the integral offset at fast and VI_HI from
   +0.23 to +0.06 fC, but left slow and VI_HI at −0.39 fC and did not lessen the effect of the
   gate wiring (+0.99 fC at slow and VI_MID with it). It needs a bias of its own and was not
   built.

Integral dummy offset across the VI window (open)
   dummy_i sits 9.6 mV above VI at 0.35 V and 8.5 mV below it at 0.95 V (slow, DC, the
   dummy switches moved to an ideal copy of VI), and at VI_HI the PMOS source node recharges
   by that offset at each UP edge. With an ideal dummy the zero-error deck gives +0.16 fC at
   slow and VI_HI, with the buffer −0.37 fC. The charge bench's integral offset there is
   −0.34 fC. Twice the tail current and input width, the loads at L = 1 and 2 µm, the tails
   at L = 2 µm and the inputs at L = 2 µm each left the offset at 0.95 V within about 2 mV of
   where it was, and inputs at L = 4 µm took 4 mV off the low end only. Each half of the
   buffer alone moves by 40 to 55 mV for each volt of VI, the NMOS half still by 40 mV with
   every device at L = 2 µm and by 44 mV with an ideal mirror in place of its PMOS loads,
   which points at the input pair, whose drains sit at the diode's level on one side and at
   dummy_i on the other. A buffer with equal drain voltages on both inputs (cascoded
   inputs, or a second stage) is needed. Four times the dummy capacitance moved the offset at
   fast and VI_HI from +0.47 to +0.23 fC but the one at slow and VI_HI from −0.21 to −0.34 fC,
   closer to the zero-error deck's −0.37 fC.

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
   0.58 V apart, always run separately. Every level now starts the tank afresh with a sized kick.

Kick sized for each start
   With the 6 mA kick the first cycle at code 16 came out 6 % below the tank's amplitude, and
   the frequency still read 100 ppm low 1.4 ns later, because the amplitude settles with a time
   constant near 0.4 ns and moves the frequency by about 60 ppm per 0.1 %. Each level now
   starts afresh with the kick that landed the nearest start on its amplitude, and counts only
   when its first cycle lies within 0.8 % of the window's amplitude. It then reads within 30 to
   60 ppm of the value 2 ns later from 0.35 ns on. The KP pair, the calibration legs and the
   pair at VREF share one kick, so their remaining error cancels.

Single cycle after a start
   The first cycle after 0.35 ns scattered by 43 ppm rms about the window's mean, up to 380 ppm
   in a start that missed, and the second by 11 ppm. The window holds two cycles or more.

Bank bits driven directly
   The vco bench drove the bank bits from ideal sources while the loop and model benches drive
   them through 1 kΩ. The switch gates then follow the tank, and the same code read 750 to
   1180 ppm apart (fast, code 25). Every oscillator run now drives the bits through 1 kΩ.

Vco bench over its CPU budget (open)
   The bench took 15.9 CPU-minutes at typical, 55 % of it in the bank table. Its three levels
   ran in one transient with 1.5 ns of start-up and 0.6 ns after each VI step, a third of the
   codes ran a level again, and levels read after a step were up to 230 ppm off. With fresh
   starts, and the extremes' search running only codes within 1.5 steps of the target, it takes
   8.9 to 9.2 CPU-minutes a corner. A start still costs 2.5 to 3 CPU-seconds at 200 steps a
   cycle, 2.9 Newton iterations a step and 0.7 to 1 ms an iteration, and a start on the real
   pumps and filter about 12.

Tank drift outside the varactor
   Review case C1 failed at fast, where code 15 ran 62.5 MHz (about 1.6 steps) slower at 125 °C
   and 1.26 V than at −40 °C and 1.14 V. Holding the varactor at −40 °C in the hot run moved it
   by 0.2 MHz, the bank switches by 1 MHz, the core by 23 MHz and the buffers' devices by 38 MHz,
   so a larger varactor section would only have paid for drift elsewhere. The VI taps now rise
   with temperature (rsil in the lower half of their ladder).

Tap ladder centred at 27 °C
   A rising ladder with the old shares at 27 °C gave 1.07 steps of reach at fast but put VI_MID
   at 0.55 V at the fast corner (−40 °C), where the cold curve flattens. The reach below VI_MID
   fell to 0.76 step and calibration failed (VI_LO count 7 below target against a margin of 12).
   The ladder now has the old shares at −40 °C.

KLU in the calibration deck
   With KLU the deck of pumps, filter and oscillator warned of a singular matrix at slow, and the
   warning came out joined to an OSDI line that the run check read as a failure. The deck runs
   without KLU, and the run check now excuses the warning wherever it stands in a line.

Amplitude loop
--------------

Tail on the pair's source node
   The first amplitude loop moved nothing: ctrl from 0.1 to 0.7 V left the core's current at
   3.88 mA (typical, DC sweep). The core's port ``TAIL`` and its internal node ``tail`` are one
   net in ngspice, which ignores case, so the loop's diode sat on the pair's common source. The
   internal node is now ``common``.

Integrator held above the limiter
   The first cut reset ctrl to VDD and referred the limiter to 0.42 of VDD. The error amplifier
   cannot drive ctrl above its own tail node (about 1.0 V), where the limiter still conducted,
   so the tank ran at 0.89 V with the drains at 1.589 V (typical, code 16, 1.2 V). The limiter
   is referred to 0.2 of VDD and ctrl is reset to a ladder tap.

Floor current too high
   With a floor of 2.4 mA the loop could not bring the tank down to its target at typical and
   at slow and 125 °C (code 16 settled 38 mV above the replica, code 31 at VI_MID 45 mV above
   it). The floor is 0.8 mA, and the reset tap at 0.45 of VDD gives about 2.4 to 3.2 mA at the
   start.

Replica current density
   With the replica at the detector's current density the target amplitude rose with
   temperature (0.96 V at typical and 125 °C). At eight times the density it fell 35 % from
   -40 to 125 °C (0.517 to 0.338 V, typical, code 16), at three times 8 % (0.422 to 0.387 V) and
   at twice it rose 5 %. At 2.4 times it moves by 0.2 % at typical, 0.5 % at slow and 1.2 % at
   fast (amp.settle at code 16, VI_MID).

Slow loop
   With 10 pF on ctrl the loop closed at about 1 MHz at typical and 0.1 MHz at slow and -40 °C,
   where the error amplifier's tail had 0.1 V left: after a bank step from code 16 to 24 the
   amplitude was still 2 mV (typical) and 6 mV (slow) of detector error off after 360 ns. The
   ladder moved down by 0.125 of VDD to give the amplifier's tail headroom, and ctrl carries
   3 pF.

Amplitude loop preset once a tank
   The model bench (slow, N = 32, amplitude loop of 28a633d) settled the loop once, at VI_MID
   of the channel's code, and preset every tank run with it. The tank at VI_LO kept the tail
   that suits VI_MID, fell from 0.44 V after the kick to 0.20 V at 2.5 ns (0.16 V after 12 ns,
   near its start-up limit), and its first window still moved by 192 ppm, so the bench
   stopped. Settled at each VI level, the loop holds 0.306 to 0.309 V with ctrl from 0.510 V at
   VI_LO to 0.588 V at VI_HI, and linear interpolation between VI_LO, VI_MID and VI_HI missed
   ctrl at the level halfway to VI_MID by 8 mV (about 5 % of amplitude). The tank now settles
   the loop once at every VI level of its main code.

ctrl stepped inside one run
   Driving ctrl from a source that stepped with VI inside one run left the tank at VI_MID at
   0.42 V against 0.31 V settled (slow), because the core's tail gate follows ctrl through
   20 kΩ and 1 pF. Each VI now runs as a start of its own from its preset, with the VP levels
   at that VI in the same run.

Error amplifier offset from DIBL
   With L = 1 µm in the error amplifier, the loop stood still with pk 4, 17 and 25 mV above rpk
   at typical -40 °C, typical 125 °C and fast 125 °C and 9 mV below it at slow -40 °C (DC runs
   with pk forced), because ctrl sits 0.2 to 0.6 V from the diode side of the NMOS mirror and
   DIBL in weak inversion moves the mirror's current by tens of percent. With the mirror at
   L = 4 µm and the input pair at L = 2 µm the offsets are +0.5, +4.4, +7.9 and -5.1 mV, and the
   amplitude moves by 3 to 5 % over -40 to 125 °C (amp.settle at code 16).

Presets from the mean error alone
   Short runs that drove the mean of pk - rpk to zero left ctrl moving at up to 0.65 mV/ns once
   preset, because of the amplifier's offset and because a start disturbs the bias lines for 40
   to 70 ns. Stepping the preset on ctrl's slope instead did not converge: the slope depends on
   how pk and the bias lines come up in each run. The settle now takes the offset from an
   operating point with pk forced, and ends with a 150 ns run of the loop itself at 50 steps a
   cycle, whose end is the preset (ctrl then moves by 0.01 to 0.03 mV/ns).

Integral reach at fast with the amplitude held
   With the target at 0.125 VDD (about 0.46 V) the model bench failed calibration at fast,
   N = 32: the count at VI_LO lay 11 below the target against a margin of 12, and KI read
   300 MHz/V against 430 before the loop, because the held amplitude no longer rises with VI
   and the swing that smears the varactor's curve was smaller. At 0.15 VDD (about 0.55 V) the
   same case calibrates with 19 and 35 counts either side.

Limiter at its top at slow and -40 °C
   With 240 µA in the limiter, code 31 at VI_LO held ctrl at 0.14 V at slow and -40 °C, close
   to where the limiter saturates, and the amplitude came to 0.47 V against 0.51 V at 125 °C.
   The limiter carries 360 µA.

KLU in the whole-loop deck
   On the cells of eabf95d the loop bench's whole-loop deck stopped with a time step too small
   in the lead-in, at 3.2 to 3.5 ns at slow and 2.7 ns at typical (N = 32), each time on another
   node (the bias cell's filtered gate, IREF_VCO, NSEL, REFIN). Gear and the default tolerances
   stopped the same way at slow, and of four variants with and without the amplitude preset and
   with a 6 and a 6.6 mA kick, only one ran through. Without KLU the lead-in ran at both
   corners, and the deck now runs without it.

Integrator wound down while the bias ramped
   The first reset held ctrl with a PMOS switch whose source sat at the 0.45 VDD tap, so it
   had about 0.5 V of gate drive. Once IREF_VCO came up, the error amplifier pulled ctrl down
   through it while the tank was still at rest, and the tank then started on a large current:
   0.91 V and drains at 1.706 V at fast, code 0, VI_HI (start from the bias cell's enable, no
   noise source). The hold is now an NMOS switch driven by bias_ok, which a 0.5 pF capacitor
   lets fall about 80 ns after the bias is up.

Loop bandwidth above the PLL's
   With 2 pF on ctrl the noise bench read the amplitude loop's bandwidth as 5.6 MHz against the
   PLL's 4.2 MHz, and the loop's own noise was 66 % of the jitter variance (0.43 ps at slow,
   N = 32). At 5 pF a bank step from code 23 to 31 at slow and -40 °C recovers within 0.5 %
   in about 140 ns.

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

Divider bench
-------------

Lead periods and the whole oscillator in the divider bench
   The bench ran the whole oscillator and divider at 50 steps a cycle in four cases, each with
   two lead periods and four judged ones, and took 26 to 32 CPU-minutes a corner. From its
   operating point the divider gave its first FDIV edge only after 27 cycles (typical). A 2.5 ns
   tank run started by a 4.4 mA kick now finds each end, and a sine pair through rppd resistors
   drives the divider buffer 3 % beyond it at the tank's swing and common mode. Initial
   conditions set every latch to a logic level with no swallow pending, so the first edge comes
   after 1.0 to 1.5 ns and opens a full period at 31, halfway through which NSEL rises. The bench
   takes 1.2 to 1.8 CPU-minutes a corner.

The old bench's zero at slow
   The new bench counted 30 for 31 at slow at the lowest setting, where the old one had counted
   right. The old deck at 20 steps a cycle gave 25, 27, 31, 31, 28 and 27 there, so the divider
   had been working at its threshold (see Swallow lost at the slow low end).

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

Complement stages too strong
   With UPB and DNB as strong as UP and DN, each pulse carried about 10 fC (proportional) and
   0.7 fC (integral) beyond the static currents times the widths (charge bench, typical). At
   0.7 of the true outputs 4.9 and 0.06 fC are left. The proportional offset still moves with
   VP, from −8.6 to +7.9 fC over the corners (open).

DN width with REF and FDIV alike
   With FDIV driven as REF, UP less DN exceeded the phase error by 7 to 9 ps. The DN driver's
   first PMOS at 4.0 µm leaves ±1.6 ps.

Static phase error under mismatch
   Over 8 mismatch samples at slow the spe bench reached 3 sigma of −46.5 and +29.6 ps
   (schematic). Short decks of 16 samples gave an integral UP/DN current mismatch of 4.5 % rms,
   mostly from the 1 µm² replica NMOS, and a PFD width offset of 7.5 ps rms from its
   minimum-size devices. The replica pair is now 64 DAC units, the NMOS DAC and its replica are
   at L = 1 µm on a diode of their own, the dummy buffer inputs are at L = 1 µm, and the PFD's
   flops, input buffers and drivers are three times wider with one flop cell for both inputs,
   which leaves 1.2 % and 4 to 6 ps rms. The spe bench then gave 3 sigma of −37.0 and +14.6 ps
   about −11.2 ps (schematic, 16 samples), because the integral pump takes 0.4 to 0.8 fC more
   from each UP pulse than its width gives.

DN driver slowed to centre the error
   A DN driver first PMOS of 9.2 µm for 11.5 µm centred the schematic's error at slow (3 sigma
   of −27.1 and +26.8 ps about −0.1 ps), but it built a width offset of −15 to −26 ps into the
   PFD, raised the charge bench's error to 28.5, 36.8 and 22.0 % and held at the slow corner
   alone. It was taken back. On the extracted pumps the spe bench gave 3 sigma of −47.6 and
   +2.8 ps about −22.4 ps, which the matched PFD, the REF load and the integral pump's own
   switch drivers later removed.

Calibration on the sample's own decks
   The spe bench first calibrated each mismatch sample on its own decks. The kit draws mismatch
   device by device in the order of the deck, so every oscillator and pump run of the
   calibration held other devices than the in-lock run and than each other, and the bank
   search compared codes measured on different oscillators. Two of 16 samples at slow failed
   the reach check at N = 32 (schematic). The calibration now runs on nominal devices at the
   corner and the in-lock run keeps the sample's mismatch.

Pump switches as dummy loads
   The DN driver at 0.635 of the UP one left a width offset of 9.4 ps at slow (pfd bench with
   the divider's buffer on FDIV). With one driver for both sides and each output given the
   other side's pump switches as dummies at the rails (16 µm NMOS on UP and UPB, 44 µm PMOS on
   DN and DNB), the falls matched but UP rose 6.2 ps before DN at slow and 4.6 ps at typical.
   The pump's own switches have their sources 0.35 to 0.45 V from the rails, and dummies with
   their sources held at 0.25, 0.4 and 0.55 V by ideal sources still left 5.0, 3.5 and 2.2 ps.
   With no dummies at all the widths matched but UP lagged DN by 4.6 ps on both edges. The
   dummies are now on DN and DNB alone (6.3 µm NMOS and 7.3 µm PMOS), sized from the slopes of
   three trial sizes, which leaves both edges within 0.3 ps at every corner.

FDIV's slower edge at the top level
   At the top level FDIV carries the divider's 4 fF wire and the logic's inverter beyond REF's
   load, and its edge is 33 ps slower at slow (113 against 80 ps, 10 to 90 %). The detector's
   input buffer turns that into 11.7 ps of later FDIV, which the width offset follows. A first
   input stage twice or half as wide gave 9.3 and 13.2 ps, so the input buffer cannot absorb
   it. In the spe bench at slow on nominal devices, with this PFD, a kit inverter on REF moved
   the static phase error from −35.9 to −28.7 ps (N = 31), and the inverter with 4 fF to
   −23.4 ps. With the previous PFD the figure was −21.0 ps, because its built-in width offset
   cancelled part of the integral pump's charge at zero width. refbuf now carries the same
   inverter and 4 fF on REF, and the pfd and charge benches load FDIV as the top level does.

Shorter reset overlap at slow (open)
   The overlap is 135, 176 and 227 ps at fast, typical and slow, and about 30 ps of it is the
   reset rppd, which spreads far less than the gates. An rppd into a MOS gate alone reaches
   half swing within 6 to 9 % over the corners (against 49 % with a cmim), but every follower
   tried turned the RC's slow edge back into a gate-like delay. With a reset inverter of
   24 µm, whose gate is then most of the capacitance, the RC took 54 and 56 ps at fast and
   slow but the inverter after it 28 and 59 ps, because it turns on at VDD less its threshold,
   and the overlap was 154 and 248 ps. Three inverters after the RC for a sharp threshold took
   130 ps at fast, against 38 ps for the one. Pulling b high from the RC node, past the reset
   inverter and node a, gave 132 and 217 ps, slow over fast 1.65 against 1.68 before. A delay
   of the same kind in the set path (QD as the NOR of b and b delayed by two inverters) cancels
   part of the reset path's gate delay and gave 130, 155 and 177 ps, but the PFD's gain
   between the ±10 ps points rose to 1.28 at slow. The later side's pulse ended 3 ps before
   the earlier side's at ±10 ps and 13 ps at ±100 ps, because its QD and the driver's first
   node had too short a pulse to settle before the reset. With a sharp NOR and a strong last
   delay stage the overlap was 132 and 181 ps at fast and slow, and the difference at ±100 ps
   grew from 3.6 ps at QD to 11 ps at the driver's first node. Over every variant the gain at slow
   follows the slow overlap (1.07 at 227 ps, 1.13 at 211 ps, 1.22 at 189 ps, 1.32 at 181 ps
   and 1.37 at 161 ps), so the overlap was left as it was. A shorter overlap needs a driver
   whose first stage settles well within it at slow.

Width offset under mismatch (open)
   With the flops, input buffers and drivers at three times their speed's width, the pfd bench
   at slow gave a width offset of 5.7 ps rms over 16 mismatch samples. Decks of the same bench
   with one group of devices on a copy of the kit's models whose mismatch is scaled by 10⁻⁶
   draw the same values for every other device, which splits the offset by group. Over six
   samples the flops gave 3.6 ps rms, the input buffers 2.3, the drivers' first stages 1.3,
   their last stages 0.7, refbuf, the kit cells and the pumps 0.55, and the reset gate nothing.
   Gate lengths of 0.2 µm at 1.54 times the width slowed every stage and raised the overlap to
   416 ps, and left 4.0 against 3.9 ps rms over eight samples. Four times the width with the
   reset rppd widened by the same factor gave 195 ps and a gain of 1.20 at −10 ps (gain_ok
   false), because the overlap fell. Three and four times the width with the first input stage
   at twice gave 3.1 ps rms over eight samples, as the input buffers' share grew from 2.3 to
   2.7 ps when their first stage drove four times the load. Every stage but the keepers, the
   drivers' last stages and the dummies four times wider and the rppd 1.2 µm wide gave 4.3 ps
   rms about 0.9 ps over 16 samples. Seeds 1 to 8 fell from 3.9 to 2.7 ps rms, but seeds 9 to
   16 moved little (−8.8 to −5.7 ps, −4.1 to −6.2 ps) and were not split by group. The spe
   bench at slow (16 samples) then moved from 0.0 to +14.5 ps with the same sigma of 7.6 ps,
   so the drivers went back to their former sizes. With four times the width in the flops,
   input buffers and reset path alone the pfd bench gives 4.5 ps rms about 0.8 ps over 16
   samples at slow, and the PFD takes 0.85, 0.97 and 1.11 mW at slow, typical and fast.
   The spe bench at slow (16 samples) then gave 3 sigma of −27.1 and +22.6 ps about −2.2 ps,
   a sigma of 8.3 against 7.6 ps, so the PFD was left at three times.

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

Gain drift follows the amplitude (open)
   KP at VREF fell from 146 to 86 MHz/V between −40 and 125 °C (typical, code 13), so the
   bandwidth with trims kept from the other temperature end missed (review case C2). The slope
   peak moved only from 0.77 to 0.82 V, while peak slope times amplitude stayed within 7 % and
   the amplitude rose from 0.46 to 0.71 V with IREF_VCO from the rppd core. No fixed VREF sees
   equal slopes at both ends. IREF_VCO from the rsil core at five units, with the proportional
   section at L = 0.2 µm peaking on VREF, brought KP(−40 °C)/KP(125 °C) to 1.07 (typical), but
   the tail fell from 55 to 40 µA at slow and the tank at code 31 and VI_LO from 0.438 to
   0.232 V, below the 0.338 V at which the divider still counts. At seven units the slow tank
   kept 0.452 V and the C2 bandwidth came to 4.07, 3.94 and 3.71 MHz (typical, slow, fast), but
   the fast and typical tanks swung harder, KI fell by half (183 against 391 MHz/V at fast),
   the integral trim reached code 31 at typical, the reach at fast fell to 0.13 step and
   the model agreement at slow reached 10.3 % (loop bench, N = 31). The tail stays on the
   rppd core. An amplitude loop on the tail, which holds KP and KI together, is the next step.

Series rsil and rppd
   An rsil and an rppd in series gave singular-matrix warnings at their shared node at typical. The
   cell uses one rsil to VSS.

CML bias diode
   The IREF_CML diode was built of five 2 µm fingers while every CML tail uses 10 µm fingers. The
   narrow-width effect gave the tails about 40 % more current than their share, which raised the
   output buffer from 4.3 to 6.0 mA and pulled the oscillator 29 MHz low in the loop. The diode is
   now one 10 µm finger.

Pumps layout
------------

DN switch-gate drivers too weak for the drawn wiring
   The local inverters that drive the integral pump's steering switches were sized for the
   switch gates alone (0.5 and 1.5 µm on the DN side). The layout put about 9 fF of wiring on
   each DN gate net, and because the NMOS switches work as source followers their slower gate
   edges came back as charge on src_in: the zero-width charge at slow and VI_MID was +0.92 fC
   on the extracted pumps against +0.04 fC on the schematic, and the spe bench's mean at slow
   on nominal devices was −13.7 ps. DN drivers twice as wide gave +0.41 fC, four times as wide
   +0.24 fC (widths edited in a copy of the extraction), and the drawn four-times drivers +0.27 fC at
   slow and −1.3 / 0.0 ps of static phase error (N = 31 / 32). Typical and fast still read
   +0.48 and +0.58 fC at the worst tap, which stays listed.

Dummy fingers kept by LVS
   Real dummy transistors at the ends of each diffusion, gate on the rail and both sides on the
   neighbouring column, stayed in the extracted netlist whenever that column was not the rail,
   and LVS counted one NMOS too many. The ends are now dummy poly stripes beside the diffusion.

Narrow fingers on another pitch
   The kit's PCell puts the gate 0.03 µm further from the contacts for fingers under 0.3 µm, so
   gate contacts drawn at the usual pitch missed the start-up devices' poly (Gat.b, M1.a). The
   script now takes that spacing from the finger width.

Guard rings without ties
   Rings around the steering switches and the amplifiers, with contacts on their sides only,
   broke LU.d and LU.d1 and, 0.2 µm above the gates, pSD.j. Their top and bottom now take
   contacts in the gaps between diffusions, long rows are split, and the top lies 0.9 µm above
   the gates.

Detector lines and the integral pump
   The first extracted layout carried about 60 fF of wiring on each of UP, UPB, DN and DNB, and
   the charge bench read 170 % integral error at VI_LO (schematic 3.6 %). Runs with the
   extracted capacitors removed by groups showed the detector lines as the main cause and the
   source nodes as the rest. The integral bands now sit beside the proportional ones and those
   lines take the nearest, spaced tracks (12 to 16 fF each), which brought the row to 20.2 %
   against 18.8 % on the schematic.

VP and the dummy node beside VI
   VI ran beside dummy_i (37 fF) and VP (22 fF) on tracks and spine lines. They are now separated
   by the supplies.

TopVia1 on the capacitor tabs
   Two TopVia1 cuts on a 1.8 µm TopMetal1 tab failed TV1.b to TV1.d, and a tab ending 1 µm from
   the plate's edge failed TM1.a. One cut is used and the tracks are chosen inside the plate.

Integral source nodes across four DAC rows
   After the matching changes the integral DACs fill four rows, and src_ip and src_in carry 44
   to 46 fF of wiring (15 to 20 fF with one row). The charge bench's integral error at typical
   went from 18.8 % on the schematic to 36.9 % on the extracted pumps (+1.2 fC a pulse at
   VI_MID), and the static phase error's mean moved from −11 to −22 ps. The layout was redrawn
   by function, as the notes below describe.

Every finger a device in the loop benches
   Magic extracts each gate finger of the kit's PCells as a transistor of its own, 1,360 in
   place of 163, and the charge bench took 13.3 CPU-minutes in place of 1.4. The loop benches
   now simulate Magic's netlist with the fingers of each device merged by ``layout/fingers.py``
   (summed width, junction areas and perimeters, ng the finger count, every wiring capacitor
   kept). On the ``pumpq`` bench at fast the two netlists read 14.44 and 13.99 ps, and a slow
   loop point took 12.7 CPU-minutes.

Source track shared by facing DAC rows
   The first layout by function gave each DAC two rows facing each other across one source
   track, the last in both rows' channels. Every source riser then crossed the whole channel,
   and the extraction put 52, 62, 96 and 74 fF on src_in, src_ip, src_pn and src_pp, most of
   it to the substrate. The source node now runs on a track of its own straight over its row's
   diffusion, and a jumper joins the two rows.

Source track on Metal2 over the gates
   On Metal2 over the diffusion the source tracks carried 16.7, 18.0, 36.8 and 30.5 fF, 7 to
   12 fF of it to the DAC gates. They now run on Metal3 over a via stack at each drain
   (15.6, 17.9, 35.4 and 29.4 fF with the same rows).

Steering pairs in the middle of the rows
   With the steering pairs between the DAC halves, UP, UPB, DN and DNB ran from the middle of
   each row to the channel and carried 30 to 37 fF each, against 12 to 16 fF in the layout
   before. The steering pairs now stand at the channel end of the first row of each DAC.

Switch gate drivers on channel lines
   The integral switches' inverters were first joined to their switches by lines in the
   channel, side by side, and gate_up_i, gate_upd_i, gate_dn_i and gate_dnd_i carried 45 to
   77 fF, 14 to 39 fF of it between the two nets of a pair. The drivers were too slow with that
   load (gate_dn_i high for 163 ps against 142 ps on the schematic) and ``pump_offset`` read
   +74 ps at fast (``pumpq`` bench, extracted). Each gate now has a Metal3 jumper at its drivers' drains beyond the steering
   pair (10 to 12 fF, +32 ps). With each pump's drivers nearest its own steering pair at one
   pitch in both rows, the slow corner read +20.1 ps at N = 32, VI_MID. On the deck of that
   point at slow, the four nets without their wiring gave −1.0 ps against +39.2 ps with all of
   it and +12.2 ps with half of it (extracted).

VI beside dummy_i
   VI and dummy_i, and VP and dummy_p, ran side by side in the amplifier bands and the channel
   (40 to 54 fF between each pair). VI and VP now stand between the supply lines and apart from
   their dummies in every band. ``pump_offset`` did not move with it (+74.2 ps at fast,
   extracted), so the coupling was not the cause of that offset.

Interleaved steering pairs
   The steering pairs stood in ABBA order, so the gates of each main switch and its dummy-side
   twin met at every other finger, and the extraction put 2.6 fF between gate_dn_i and
   gate_dnd_i and 3.0 fF between gate_up_i and gate_upd_i, which the note on stronger integral
   switch drivers finds worth about +1.2 fC of integral offset on its own. Each pair now
   has its main switch in two halves around its dummy-side twin, each in a diffusion of its
   own, and the switch gate tracks lie 1.8 µm apart: 0.8 and 1.1 fF, and ``pump_offset`` at
   slow went from +20.2 to +10.5 ps (``pumpq``, extracted). A supply track between the two gate
   tracks took the mutual capacitance to 0.5 and 0.6 fF but left the dummy-side nets 1.4 fF
   above the main ones, and read +10.7 ps.

Switch gates facing the pmos steering row
   Turning the nmos steering row over, so that its gate tracks faced the pmos steering row and
   its drivers' pmos halves, raised gate_dn_i from 9.1 to 9.7 fF, gate_up_i from 11.0 to 12.5 fF
   and src_in from 16.5 to 17.7 fF (extracted), because the jumpers and the source-node jumper
   then crossed the drain channels. It was taken back.

Switch gate jumpers on Metal5
   Jumpers on Metal5 over via stacks, in place of Metal3, gave the four switch gates 0.2 to
   0.4 fF more (gate_dn_i 9.3 against 9.1 fF, extracted), because the stacks' pads outweighed the
   lower line. The jumpers stay on Metal3.

Detector lines across the channel (open)
   UP, UPB, DN and DNB carry 25.5 to 28.5 fF each (extracted), against 11.7 to 16.1 fF in the
   layout by device type, because each now reaches a steering row of the proportional pump in
   one column and the inverters of the integral switches in two rows of the other. The line
   after a spaced one kept only 0.4 µm to it, which put 4.9 fF between UP and ITRIM0; spaced
   lines now keep 1 µm on both sides (1.9 fF). Lines 2 µm apart among the four detector lines
   moved none of them by more than 1 fF and were not kept.

Area of the layout by function (open)
   The layout covers 84,922 µm² (80,809 µm² before the steering pairs were split into three
   diffusions and the channel lines took more room) against the 47,000 µm² or so that half of
   the layout by device type would be. Its bands take 33,100 µm², and the channel between the
   columns is 59 µm wide because up to 52 lines overlap at one height, 20 of them the trim bits
   and their complements between the control inverters and the four switch rows. The left column
   is as wide as its widest DAC row (137 µm). The capacitors lie over the columns, which took
   the area from 111,427 to 82,930 µm², and splitting the two widest amplifier bands took 84,220
   to 81,540 µm². Other orders of the bands gave 79,390 to 90,067 µm² by bounding box and were
   not taken. The reference core's nmos band beside the control inverters gave 76,228 µm², but
   its nodes then crossed the channel and core_gate_n, core_gate_p, start and enb carried 68,
   88, 59 and 80 fF against 41, 52, 20 and 20 fF (extracted), so the core stays in one column.

Source node wiring under 10 and 20 fF (open)
   The integral source nodes reached 14.4 and 16.6 fF with the replica units at the outer ends
   of the rows and 16.5 and 18.7 fF with them at both ends of each row as before (16.9 and 19.2
   fF with the steering pairs split into three diffusions). Lengthening a track showed about
   0.07 fF a micrometre of Metal3, so some 6 fF of src_in is the drains and their vias, and the
   two rows of 24 units and the steering pair take the rest. The proportional NMOS DAC's 48
   drain columns on 2.6 µm fingers give src_pn about 28 fF before any track, above its 20 fF.
   Attempts: the shared track, the Metal2 and the Metal3 track over the rows, the steering pairs
   moved from the middle to the end of the rows.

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

FDIV from the divider's flop
   FDIV came from cell 4's kit flop with the divider's loads, and DN rose 22 to 36 ps later
   after FDIV than UP after REF, 21 fC into VP at zero error. FDIV now comes from an inv_1 and
   an inv_2 as REF does, and REF carries a 6 fF wire like FDIV's, so 2 to 3 ps are left.

Loop run at 40 steps a cycle
   The loop run took 16,150 time points against 18,748, since more steps fall below the cap,
   freq_agree_ppm rose from 108.9 to 141.6, and the divider started with two 2.5 ns FDIV
   periods, so the first counted cycle held two divider edges (typical, N = 32). The run keeps
   51 steps.

Loop bench over its CPU budget (open)
   The whole deck costs about 1100 Newton iterations a nanosecond at 9 to 12 ms each,
   because some 800 PSP devices are evaluated 3.3 times a time point at the 51-step ceiling.
   The pumps-off lead-ins were replaced by one lead-in inside the run (ngspice in pipe mode
   stops, REFIN and PFD_EN are altered, and the run resumes), the kit buffers on static
   controls by 1 kΩ, KLU was switched on, trtol and reltol went to twice their defaults
   (18 % fewer iterations) and the aligned cycle was dropped (8 %). A point took 11.7 to
   13.6 CPU-minutes in the last two sign-off runs, against 12.

Frequency prediction over a long extrapolation
   After the pump, divider and tap changes the loop's lead-in ran 212 ppm above the
   prediction at typical, N = 32, past the 200 ppm row. The preset VI lay 21 mV from the tank
   run that gave the offset, so the prediction leaned on the model's curve slope over that
   distance. A second tank run at the first preset VI now gives the offset, and the lead-in
   agrees within 73 to 132 ppm.

Lead-in shorter than a divider period
   With the extracted pumps and the wider PFD, the loop bench at typical and N = 32 stopped with
   no rising FDIV edge in its 4.5 ns lead-in: FDIV started high, fell at 2.4 ns and its next
   rise came after the stop (sign-off run of commit 30f4951). 5.8 ns did not reach it either.
   The lead-in is now 8 ns, a whole divider period after the tank's start and the divider's
   first count, which costs about 1 CPU-minute a point.

Model agreement at fast with the extracted pumps (open)
   The model's agreement at fast rose from 5.1 / 4.8 % to 10.2 / 8.9 % at N = 31 / 32 once the
   extracted pumps entered the loop, over the project's own 10 % at N = 31. The extracted
   integral pump delivers about 1.2 fC a pulse more than its width gives, which the model's
   static pump currents do not hold, and the VI step reads +13 to +21 % against the model.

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

Operating point at slow and −40 °C
   The filter run's DC sweep failed at its first point at slow and −40 °C after gmin
   stepping, source stepping and the transient operating point, in 85 to 134 CPU-seconds. A
   plain operating point converged by source stepping, and bias_bm started in a 100 ns supply
   ramp and settled within 0.7 µs. The kit's compiled device models add no gmin, so nodes
   between off devices are nearly floating. Node sets from the operating point and a supply
   ramp at the head of the sweep failed at later points. The sweeps and the PFD and divider
   runs now set rshunt to 1 TΩ, which converges the sweep in 12 s and moves the VI leakage at
   typical by 4 %.

Divider run stopped at the FDIV edge
   Stopping the divider run at its first FDIV edge made ngspice print "simulation
   interrupted", which the run wrapper reads as a failure. The first run is 4.5 ns instead,
   and the first edge came at 3.5 to 4.0 ns at every corner and channel.

Pulse run from ideal edges
   The first pulse run drove the PFD inputs with 100 ps ramps through 100 Ω, one pulse every
   10 ns at ±150, ±60 and ±20 ps. It read the integral pump's charge at zero width as 0.36 fC,
   where the spe bench's offset points to about 1.1 fC, and the proportional one as −6.4 fC
   (slow, N = 32, extracted pumps, 20 ps steps). REF now comes through refbuf and FDIV through
   the divider's output stage, one pair of edges a period, which read 1.1 fC at 40 ps steps.

Alternating errors
   With errors of −20, +20, −60, +60, −150 and +150 ps in successive periods, CP came out at
   1.08 pF, and the loop's VP steps stayed 19 % below the model's (the loop run at slow, N = 32,
   compared again with these figures). The source nodes take more charge from VP at each pair
   of edges while successive pulses keep VP above the steering dummy, as in the loop's first
   cycles, and a train of four late edges from rest read 1.35 pF. The run now starts with that
   train.

Decay fitted to the steps
   CP and the decay fitted together to the loop's own ten VP steps gave 1.20 pF and 8 ns. The
   steps then agreed within 2 %, but agree_pct rose from 2.4 to 12.4 % and the bandwidth fell
   from 4.13 to 2.58 MHz (slow, N = 32). The charge that VP loses at a pair of edges falls
   inside the window of a step, whereas VP between the pairs decays with about RP·CP. The decay
   is now fitted between the pairs of edges, and the loss stays in CP.

Train falling from 150 to 60 ps
   After a train of 150, 120, 90 and 60 ps the loop's VP steps came out 8.4 % above the
   model's and agree_pct read 9.7 % at fast, N = 31 (the loop run compared again with the pulse
   figures, CP 1.19 pF and a decay of 8.8 ns). The loop's errors fall by only 4 to 15 ps a
   cycle over its first four cycles. A train of 150, 145, 135 and 125 ps gave +4.4 % and 8.7 %
   there, and −1.6 % and 3.4 % at slow, N = 32.

Charge in proportion to VP at each pair of edges
   A fit of the pulse run's steps with a charge at each pair of edges in proportion to VP's
   distance from rest (−149 fF at slow, N = 32) put the loop's VP steps within 1.2 % of the
   model's, but the per-period decay of 9.7 ns that follows took the bandwidth to 2.87 MHz
   and agree_pct to 6.6 %. At fast, N = 31, the factor was +61 fF, the steps 5.9 % off and
   the bandwidth 4.0 MHz. The charge depends on how far the dummy and the replica loop lag
   behind VP, which one factor does not hold.

Pulse run at 40 ps steps
   At a 40 ps step limit the proportional and integral charges at zero width read 3.25 and
   1.08 fC against 4.94 and 1.37 fC at 10 ps (slow, N = 32), and the errors read at the PFD
   inputs moved by up to 3.5 ps. The run uses trtol 2 with a 100 ps limit, which came within
   0.2 fC, and within 0.2 % on CP and the decay, of the 10 ps run in 40 % of its CPU time.

KP over VREF ± 0.2 V
   The secant over VREF ± 0.2 V gave KP 87.4 MHz/V where the calibration legs' secant gives
   96.2 (slow, N = 32, 125 °C), and 116 against 163 MHz/V at −40 °C (code 11), because the curve
   flattens away from VREF. On the same loop runs agree_pct read 3.0 and 6.4 % with it against
   0.75 and 2.1 % with the legs' secant (slow, N = 32, and fast, N = 31). KP is now the legs'
   secant.

Falling edges inside the pump pulse
   REF and FDIV falling 0.4 ns after they rise saved 30 % of the pulse run's CPU time at fast,
   N = 31, where the figures at 10 ps steps moved by under 0.02 fC. At slow, N = 32, CP rose by
   3.4 % and the proportional charge at zero width fell by 0.19 fC at 10 ps steps. The cause
   was not isolated; the PFD's delay is 410 ps at slow against 230 ps at fast. Falling 0.9 ns
   after the rise kept the figures but saved only 2 % of the time steps. The edges still fall half a period after they rise.

One cycle without error
   A single cycle without error between the train and the early edges took 10 % fewer time
   steps, but it moved CP by −1.8 % and the proportional charge at zero width by −1.3 fC at
   slow, N = 32 (trtol 2, 100 ps limit), and by −0.4 % and −0.5 fC at fast, N = 31 (10 ps
   steps). The run keeps two.

Pulse run at trtol 3 and 4 and without gmin stepping
   At trtol 3 the run took 10 % fewer time points, but no less CPU time in paired runs at every
   corner and channel, and it read CP within 0.5 % and the charges at zero width within 0.5 fC
   of a run at 10 ps steps, as trtol 2 does. At trtol 4 the run took a third less CPU time at
   fast, but at slow CP moved by −2.0 % and the proportional charge at zero width by −2.8 fC
   against the 10 ps run. Skipping gmin stepping
   (gminsteps=0) saved 38 % on the deck before REF carried the logic's input, where dynamic and
   true gmin stepping both failed. On the present deck dynamic gmin stepping converges, the
   operating point takes 1.4 CPU-seconds of 9 to 15, and skipping it saved nothing. The run
   keeps trtol 2.

Released VI in the pulse run
   With VI released from an initial condition at the lock VI, the operating point of the pulse
   run took 2,070 iterations against 650 with VI held, some 3 CPU-seconds more. VI is now held
   by a source.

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
   run near lock (typical, N = 32). The run used Gear integration until its CPU time called for
   the trapezoidal rule again at reltol 1e-3 (see Gear integration in the pump pulse), and a run
   whose VP or VI leaves the rails by more than 0.1 V now fails.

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

Steps at the square model's edges
   The square model works out its next edge from the frequency at every time point, and when
   the frequency falls over the step that lands on an edge it sets the edge again a few
   attoseconds later. ngspice then doubles its step some twenty times, about 25 time points an
   edge (typical, N = 32). Neither delmin nor minbreak changed the count.

Half-rate square
   A square at half the channel's rate with an FDIV pulse on each edge took 78 time points a
   reference cycle in lock against 106, but the pulses from its falling edges, where its phase
   wraps, came up to 2.2 ps off in single cycles and hold_ps read 1.93 ps (typical, N = 32).
   FDIV comes from the rising edge of a full-rate square.

Source expression behind an RC
   A 1 pF RC behind the B source, large enough for the truncation-error control to see, still
   let a 155 ps step cover half an edge, and single cycles came out up to 140 ps off.

trtol of 15
   The half-rate run took 6.2 CPU-minutes against 7.3, but hold_ps rose from 1.9 to 5.0 ps from
   cycle-to-cycle noise. The run keeps 7.

Settling run beside the ten-cycle run
   The run took 7.8 to 11.4 CPU-minutes a point against 4, with 36,000 to 47,000 time points
   over some 290 PSP devices. Beside the ten-cycle run inside the loop bench a point took 22.4
   to 24.4 CPU-minutes, and two such points on a 2-core machine run four ngspice processes,
   which puts a point near its 30-minute limit. For a time the run was a bench of its own
   outside CI. It now follows the ten-cycle run in the loop bench, from the same calibration,
   so that a point holds one ngspice process at a time. With the changes below a loop point
   took 9.4 to 13.1 CPU-minutes over two rounds of the six points, 2.8 to 4.5 of them in the
   settling run (extracted pumps, 1-minute load averages of 3 to 8 on 8 cores). The same
   point read up to 60 % apart from one round to the other with the same time points.

Static controls and the bias block
   The pumps' trims and controls and the filter's selects came from sources through 1 kΩ, and
   bias_bm fed only the behavioural block's tail diode, which fed nothing. With the controls on
   the rails and both blocks left out, the run took 5.9 CPU-minutes against 6.3 for the same
   41,950 time points (slow, N = 32, schematic pumps, machine load near 8), too little on its
   own. The change was kept.

Gear integration in the pump pulse
   Under Gear integration a reference cycle in lock took 92 time points (slow, N = 32,
   schematic pumps): some 20 at the falling edges of REF and FDIV, 17 at the rising edges and
   34 in the pump pulse 0.3 to 1 ns after them, where the pumps' switching held the steps to
   10 to 20 ps. Inside the loop bench, with the extracted pumps, the run took 5.2 CPU-minutes
   and 41,300 time points. On the same deck the trapezoidal rule at reltol 1e-3 took 71 points
   a cycle and 4.2 CPU-minutes against 5.9, and the run now uses it.

FDIV falling inside the pump pulse
   With REF and FDIV falling 0.45 ns after their rising edges, inside the pump pulse, the
   schematic run at slow took 63 points a cycle, but with the extracted pumps the runs took 82
   (slow, N = 32) and 85 (typical, N = 31). Some 20 of them were tiny steps at FDIV's falling
   edge: VP falls fast in the pump pulse, so the square model set that edge again a dozen times
   (see Steps at the square model's edges). REF and FDIV now fall 0.15 ns after their rising
   edges, inside the rising edges' own burst and ahead of the pump pulse. On the deck of
   typical, N = 31, with REF still falling at 0.45 ns, FDIV falling at 0.15 ns took 67 points a
   cycle and 30,600 time points against 36,200, and FDIV falling 0.5 ns before its rising edge,
   as before, took 79 and 35,400.

abstol of 1e-10
   On the deck of fast, N = 31, an abstol of 1e-10 left the time points (29,838) and the Newton
   iterations (130,666 against 131,741) as they were, so the run keeps the default.

Longest step of 2 ns
   On the deck of typical, N = 32, a longest step of 2 ns in place of 1 ns took 28,918 time
   points against 29,312 and 195 CPU-seconds against 203 in a run beside it, about the spread
   of such readings, so the run keeps 1 ns.

Settled mean and the falling edges
   The mean phase error over the last 0.5 µs moves with details that leave the hold figure
   alone. At slow, N = 32 it read −8.6 ps under Gear and −14.9 ps under the trapezoidal rule on
   the schematic pumps, and −24.9 ps with REF and FDIV falling 0.45 ns after their rising edges
   against −12.6 ps at 0.15 ns on the extracted pumps, where the flip-flops' clocks fall before
   the reset and not after it as in the loop. The hold figure is the deviation from that mean,
   so the settling run's mean is no measure of the static phase error.

Noise bench
-----------

Impulse sensitivity runs here are the loop's tank deck at slow, code 11, N = 32, 200 steps a
cycle.

Kicks placed by the nominal period
   The first kick run placed its kicks by the channel's period, but the tank ran 0.23 % fast,
   so each kick moved on by 0.06 of a cycle in place of 1/32 and the kicks at twice the charge
   landed on other phases than their twins. A run of 3 ns now measures the period first, and
   the kicked run places its kicks by it.

First fit window over the start-up
   The crossings before the first kick were fitted from the start of the record, while the
   tank was still growing, and the first kick read a sensitivity of 25 against about 1 for its
   neighbours. The fits now start at half the lead-in.

Kicks from a PWL source
   A trapezoidal PWL kick put four breakpoints on every kick, and the short steps ngspice takes
   after a breakpoint changed trap's phase error by some 10 fs, against a lasting shift of
   about 130 fs for a 2 fC kick. The kicks at twice the charge then disagreed with their twins
   by 13 % rms. Gaussian kicks from one B source set no breakpoints, and the two sizes agree
   within 3.4 % rms.

Pump noise scaled by the duty alone
   The pumps' on-state noise was scaled by the share of the period that UP and DN overlap
   (0.047), which holds only for noise that is white far beyond the reference. Their flicker
   and the noise of the replica loops lie far below it, and the mean of such noise over the
   window scales with the square of the share. The first estimate gave 0.90 ps with 83 % from
   the proportional pump; with the white floor scaled by the share and the rest by its square
   the same run gives 0.36 ps.

Edge stages in pairs with the PFD free
   A stage of the REF path and one of the FDIV path were held in one deck to save a kit load
   each, but with both PFD inputs near their thresholds both flops fired, the reset loop had
   no stable operating point and the noise run's operating point failed. The pair decks now
   hold the PFD's reset node low, as it is before the edges, and read within 1 % of the
   stages run one at a time.

Noise summaries parsed in quadratic time
   Each noise summary holds some 2,500 named parts, and the first parser looked for every
   part's device among all the other names. The bench spent about 1.9 CPU-minutes of its own
   on the 80 summaries of a point, a third of the point. It now looks up only the prefixes of
   a name that end at an underscore.

Device stress
-------------

Stress at the largest swing alone
   The first stress run started the tank only at the code and level of the largest swing
   (code 0, VI_HI). There the integral varactor's gate sat 0.66 V from its channel, against
   1.18 V at VI_LO, where the channel is lowest (fast). The start-up now runs at both ends of
   the VI window at that code, and each figure is the worse of the two.

Kick in place of noise
   The first start from the bias cell's enable kicked the tank with 0.1 mA for 60 ps, 4 ns
   after the enable. The tail at the amplitude loop's reset tap does not start the tank, so the
   kick died away, and the tank grew from the simulator's rounding only once the loop had
   raised the tail. Its swing passed 50 mV 21 ns later than with a noise current (typical,
   code 31, VI_MID, the first cut of the loop). A white current of 7 pA/√Hz across the tank,
   near the thermal noise of its parallel resistance, now starts it.

Power by block
--------------

Probe currents with the supply's sign
   The first loop run with a 0-V probe on each block's supply took each block's current as
   -i() of its probe, as the supply's own current is read. A probe from the supply to the block
   carries the block's current in its own positive direction, so every block read negative
   and the sum check stopped the bench at -200 % (typical, N = 32). The probes are read as
   i() now.

Logic flow
----------

The runs named here are the stock flow on ``sugel_ctrl`` with 2 threads, on a shared machine.

Speed synthesis at 40 % utilisation
   ABC's speed script left 5,508 cells (610 of them single buffers) in 74,078 µm². The
   detailed router ended its first pass with 1,877 violations, nearly all shorts and spacing on
   Metal2, and its first two passes took 12 CPU-minutes, so the run was stopped. Synthesis now
   uses ABC's area script (5,246 cells).

Dense placement
   At 50 % utilisation with no cell padding the router went from 1,864 to 817, 784, 6 and 0
   violations. Routing took 540 s of the whole run's 709 s, and the run took 20.6 CPU-minutes.
   The violations were two nets on one Metal2 track at the cells' pin vias, with global
   routing at 29 % use of Metal2.

Layer adjustment on Metal2
   A global-routing adjustment of 0.6 on Metal2 (0.1 on Metal4 and Metal5) left the detailed
   router's counts exactly as before, because the global router had no overflow and so did not
   move any route. The plain 0.3 on every layer was kept.

Cell padding
   One free site beside each cell at 40 % utilisation gave 1,207, 368, 248, 4 and 0
   violations and a run of 7.2 minutes and 12.1 CPU-minutes. Two sites at 35 % gave 1,141,
   282, 220 and 0 in 5.7 minutes and 9.5 CPU-minutes, which the flow keeps. Three sites at
   30 % needed two more passes and took 6.6 minutes and 11.3 CPU-minutes.

Clock tree of the largest buffer
   Left to choose, CTS built both clock trees of ``sg13g2_buf_16`` (179 buffers), although the
   Liberty fanout limit holds every buffer to 8 loads. In lock, with the activity of the
   gate-level run, the tree drew 3.90 mW of the logic's 7.26 mW, and the synthesizer with the
   loop's 29.68 mW took 36.94 mW against 36 mW (flow bench outside CI, commit 4faec06). The
   tree is now of ``sg13g2_buf_2`` alone, 1.07 mW, and the logic 4.38 mW in lock (commit
   89b7ccf). A tree of ``sg13g2_buf_4`` saved 0.37 mW less at the old default activity.
