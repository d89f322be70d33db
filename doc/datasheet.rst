Sugel clock synthesizer
=======================

Sugel is an integer-N clock synthesizer for the PHY of a wide stacked-memory interface, on IHP
SG13G2. It multiplies a 200 MHz reference by 31 or 32 to 6.2 or 6.4 GHz with an LC oscillator and
drives a 100 fF clock-tree load on each side of a CML output. The loop filter has two paths: a
proportional pump into a small resistor and an integral pump into a capacitor. Both pump currents
carry a 5-bit trim, and an on-chip calibration sets the bank code and both trims of each channel,
so that the closed-loop bandwidth stays at 4 MHz while the oscillator gain moves with bank code,
process, supply and temperature.

The charge pumps and their bias are drawn and extracted. Every other analog block is a
schematic, and the control logic is synthesisable SystemVerilog that has been placed and routed
by the kit's stock OpenROAD flow. A fractional-N mode is not part of this release.

.. code-block:: text

   REFIN -> refbuf -REF-> pfd -UP/DN-> pumps -VP-> RP to VREF, CP  --+
              |  /2         ^                 -VI-> CI               |
            CLK2            | FDIV                                   v
                     divider /31 /32  <- div_buf <-  vco (coil, core, bank B[4:0], varactor VI/VP)
                     (3 CML 2/3, lvl, 2/3 CMOS x2)                   |
                                                                     +-> cml_buf -> CKP, CKN
   bias_bm -> IREF_VCO (core tail), IREF_CML (CML tails); the pumps hold their own IREF_CP core

   sugel_ctrl on CLK2: start-up, bank search, gain calibration, lock and loss of lock, registers
     -> B PTRIM ITRIM NSEL PFD_EN PUMP_EN VI_SEL CALP_UP CALP_DN CALI_UP EN   <- FDIV

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Note
   * - supply VDD
     - 1.14 to 1.26 V
     - 1.2 V ±5 %
   * - junction temperature
     - −40 to 125 °C
     -
   * - reference REFIN
     - 200 MHz, CMOS levels
     - the reference's own phase noise is not part of the jitter figure
   * - output frequency
     - 6.2 GHz (N = 31) or 6.4 GHz (N = 32)
     - selected by the CHANNEL bit
   * - output load
     - 100 fF on each of CKP and CKN
     -
   * - logic clock CLK2
     - 100 MHz
     - REF divided by two in ``refbuf``

The sign-off corners are typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, resistors and
capacitors at their worst case) and fast (ff, 1.26 V, −40 °C, resistors and capacitors at their
best case). Four crossings of these ranges are run outside CI and reported in the corner
crossings chapter (``doc/crossings.rst``).

Analog ports
------------

The analog top level ``sugel_pll`` (``top/sugel_pll.spice``) has these ports. Every control
input is a CMOS level from the control logic.

.. list-table::
   :header-rows: 1
   :widths: 24 8 68

   * - Port
     - Dir
     - Function
   * - ``VDD``, ``VSS``
     - supply
     - 1.2 V supply and ground
   * - ``REFIN``
     - in
     - 200 MHz reference
   * - ``CKP``, ``CKN``
     - out
     - CML clock output, 100 fF load on each side
   * - ``CLK2``
     - out
     - REF/2 for the control logic
   * - ``FDIV``
     - out
     - divider output, CMOS, to the control logic
   * - ``B4`` to ``B0``
     - in
     - bank code, a higher code adds capacitance and lowers the frequency
   * - ``PTRIM4`` to ``PTRIM0``
     - in
     - proportional pump trim, Ip = (16 + PTRIM)·22 µA
   * - ``ITRIM4`` to ``ITRIM0``
     - in
     - integral pump trim, Ii = (16 + ITRIM)·2 µA
   * - ``NSEL``
     - in
     - divide by 31 (low) or 32 (high), retimed by FDIV
   * - ``PFD_EN``
     - in
     - low holds both PFD flip-flops reset
   * - ``PUMP_EN``
     - in
     - pumps on; both currents go to the dummy nodes while UP and DN are low
   * - ``VI_SEL1``, ``VI_SEL0``
     - in
     - VI switch: 00 released, 01 VI_LO, 10 VI_MID, 11 VI_HI
   * - ``CALP_UP``, ``CALP_DN``, ``CALI_UP``
     - in
     - calibration legs of Iu/4 into VP (up and down) and into VI
   * - ``EN``
     - in
     - bias enable

Control logic
-------------

``sugel_ctrl`` brings the synthesizer up from reset, finds each channel's bank code by a binary
search with a neighbour and a reach check, calibrates both pump gains of each channel from FDIV
counts with the PFD held and the pumps on, closes the loop and qualifies lock over 16 windows of
1024 reference cycles. Its ports, the calibration sequence and the lock detector are described
in the control logic chapter (``doc/registers.rst``). The register map is summarised below.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 12 52

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x00
     - CTRL
     - rw
     - 0x0000
     - [0] CHANNEL, [1] USE_PRESET, [2] RESTART
   * - 0x04
     - STATUS
     - r, w1c
     - 0x0000
     - [0] LOCK, [1] LOL, [2] CAL_FAIL, [3] TRIM_SAT, [7:4] sequencer state
   * - 0x08, 0x0C, 0x10
     - BANK, PTRIM, ITRIM
     - r
     - 16
     - codes driven now
   * - 0x14, 0x18
     - PRESET31, PRESET32
     - rw
     - 0x0000
     - [15] VALID, [14:10] ITRIM, [9:5] PTRIM, [4:0] BANK
   * - 0x1C, 0x20, 0x24
     - WP, WI, TI
     - rw
     - 17, 15, 7
     - window and pulse exponents
   * - 0x28, 0x2C
     - P_TARGET, I_TARGET
     - rw
     - 7319, 3478
     - trim targets
   * - 0x30
     - REACH_MARGIN
     - rw
     - 12
     - reach check margin in counts at W = 2^11

Calibration of both channels takes about 3.4 ms from reset, counted from the sequence's
settle times and windows at the reset exponents (about 172,000 CLK2 cycles a channel, most of
them in the two proportional counts at W = 2^17). A channel change loads the other channel's bank code, trims
and NSEL at one CLK2 edge with the loop closed, and restarts lock qualification without LOL.

Loop
----

The proportional pump drives RP (10 kΩ, rppd) to VREF with CP (0.7 pF) across VP, and the integral
pump charges CI (11.9 pF). VP and VI tune two sections of one MOS varactor, so the two paths add
in the tank without an amplifier. The unity-gain frequency follows Ip·RP·KP/N, which the
proportional trim holds, and the zero follows Ii·KI/(CI·Ip·RP·KP), which the integral trim holds.
The loop is analysed as a sampled loop with the open loop k(z−α)/(z−1)², the ripple pole of VP
and the delay of the PFD and divider (``sugel/model.py``).

The model takes CP and VP's decay from a short run of the PFD, pumps and filter at the corner,
because each pair of PFD edges joins the pumps' source nodes to VP and they take charge from it.
The run starts from rest with four late FDIV edges (150, 145, 135 and 125 ps), as the loop's
first cycles after its phase step, then gives two cycles without error and two early edges
(−40 and −15 ps). CP is the charge Ip·error plus the proportional pump's charge at zero width over the
VP steps, read over the same windows as the loop bench reads them, and the decay is fitted to
VP between the pairs of edges. Each pump's charge at zero width comes from the charges a period,
fitted with a line of its own slope on either side of zero error. The proportional path then integrates a
pulse as Ip·error·τ/CP instead of Ip·error·RP. The cycle-by-cycle form adds both zero-width
charges at each pair of edges, so it predicts the static phase error, which the model bench
prints as ``spe_predicted_ps``.

KP in the linear model is the secant of the oscillator's frequency between the calibration legs'
VP levels, some 60 mV either side of VREF, at the lock code and scaled to the lock VI by the cube
of the frequency ratio. The logic's proportional calibration measures KP over the same levels.
The tuning curve flattens away from VREF, and at −40 °C it is peaked there, so a secant over
VREF ± 0.2 V reads 9 % lower at 125 °C and 29 % lower at −40 °C (code 11 at slow, the c2
bench's schematic runs at N = 32).

Amplitude loop
--------------

The tank amplitude is held by ``vco_amp``, so the oscillator's gains, the divider's drive and
the devices' stress do not follow the tail's temperature drift. Two NMOS followers, coupled to
TP and TN through 150 fF and biased from a ladder tap, charge a hold node (pk) to the tank's
peak. A replica pair with its gates on a higher tap of the same rppd ladder sets rpk, so the
target is a tap difference of 0.15 VDD at the followers' gates, which does not move with
temperature. The replica runs at 2.4 times the detector's current density, which cancels the
drift of the detector's offset from its short conduction at the peak. An error amplifier
integrates pk − rpk on ctrl (5 pF), and a degenerated PMOS pair steers up to 360 µA from ctrl
into the diode that the core's tail mirrors 40 times, on top of a floor of 20 µA (0.8 mA of
tail). While IREF_VCO is off, and for about 80 ns after it comes up, an NMOS switch holds ctrl at
the 0.45 VDD tap, where the tail starts at 2.4 to 3.7 mA over the corners, so the integrator
cannot wind down while the bias ramps.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value (schematic)
   * - amplitude held (differential peak)
     - 0.48 to 0.62 V over the corners and codes (``amp.settle`` runs outside CI on the
       circuit of 0e15fc9), within 3.2 to 3.5 % over −40 to 125 °C (``amplitude_drift``,
       sign-off run of 5d2db61)
   * - tail current
     - 0.8 mA floor to about 15 mA at typical
   * - start, ctrl at 0.45 VDD
     - 2.4 to 3.7 mA of tail
   * - recovery from a bank step, code 23 to 31 at slow and −40 °C (transient outside CI on
       the circuit of 00a3166)
     - within 0.5 % after about 140 ns
   * - supply current
     - about 0.5 mA

The benches find the loop's operating point once at their main code and VI from a few 12 ns
oscillator runs (``sugel/amp.py``): the error amplifier's offset comes from an operating point
with pk forced, and a secant on the preset of ctrl drives pk − rpk to that offset. Later
oscillator runs preset ctrl and pk, and within a run of a few nanoseconds the loop barely
moves. A start disturbs the bias lines for 40 to 70 ns, so the model bench's first settle
of a tank ends with a 150 ns run of the loop itself, and its later VI levels and the loop
bench's lock point add that run's step of ctrl. Over the whole loop's run ctrl then moved by
−0.9 to −4.3 mV (``amp_ctrl_drift_mv``, sign-off run of 5d2db61).

Results
-------

Every figure below comes from the sign-off run of commit 5d2db61 by ``.ci/run`` on a clean clone,
with nothing else running on a machine with 8 cores, unless another run is named. The figures are ngspice
simulations with the kit's models. The pumps come from their extracted layout (capacitance
only) in every bench that holds them, and every other analog block from its schematic with
estimated wire loads. A row marked model comes from the sampled model, with its parameters from
block runs at that corner in the same bench. The two channels are N = 31 (6.2 GHz) and N = 32
(6.4 GHz), given as N = 31 / 32. A row that misses its limit stands in ``signoff/pending`` with
its best figure and the attempts made on it (the design failures chapter,
``doc/failures.rst``).

.. include:: results.rst

Jitter and phase noise
----------------------

ngspice has no periodic noise analysis, and its devices are silent in a transient. The jitter
figure is therefore an estimate from simulated sensitivities and device noise, shaped by the
sampled loop model, and never the jitter of a noiseless run. The ``noise`` bench makes it at the
slow corner:

- The oscillator's impulse sensitivity function comes from 20 charge kicks of 2 fC at successive
  phases of the cycle in one transient at the lock code and lock VI (200 steps a cycle), with
  five kicks of 4 fC to check that the response is linear.
- Its device noise comes from ``.noise`` at 16 frozen points of the cycle, as the differential
  short-circuit current into the tank by group (core pair, tail, varactor, bank switches, coil
  loss, bias, buffer loads), combined with the sensitivity as cyclostationary noise.
- The pumps' noise comes from ``.noise`` with VP and VI at their lock values, in the on state
  scaled by the reset overlap's share of the cycle and in the off state by the rest. RP and the
  VREF ladder enter as noise on VP.
- The reference buffer, the divider's output stage and the PFD enter as edge jitter, each
  stage's output noise at its switching threshold over its slope.
- The amplitude loop holds the tank to its detector, so the noise of the detector, the replica,
  the error amplifier, the target ladder and their bias, referred to pk by ``.noise`` of the
  loop at its operating point, moves the tail inside the loop's bandwidth. The bandwidth comes
  from the integrator's gm over its capacitance and the error's slope against ctrl in the settle
  runs, and the amplitude noise becomes frequency noise through the tail push run's df/dI over
  its dA/dI.

Every source is shaped by the transfer of its entry point in the sampled loop (the proportional
and integral pumps through their own parts of the open loop) and integrated from 10 kHz to
100 MHz. The reference source's own noise is not included. The divider's CML cells, ``div_buf``
and the level shifter are left out because their latches have no meaningful frozen state.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure (slow corner)
     - N = 31
     - N = 32
   * - integrated jitter, 10 kHz to 100 MHz (ps rms)
     - 0.378
     - 0.405
   * - free-running oscillator phase noise at 1 MHz (dBc/Hz)
     - −95.4
     - −94.3
   * - free-running oscillator phase noise at 10 MHz (dBc/Hz)
     - −127.3
     - −126.6
   * - tail pushing, simulated and from the sensitivity (MHz/mA)
     - 15.0, 12.2
     - 17.9, 14.5
   * - amplitude loop's bandwidth (MHz)
     - 2.35
     - 2.43
   * - edge jitter of the REF and FDIV paths (fs rms)
     - 290, 285
     - 290, 285
   * - share of the variance: the amplitude loop's own noise
     - 55.4 %
     - 58.1 %
   * - share: bias into the tail
     - 6.4 %
     - 7.0 %
   * - share: proportional pump
     - 13.0 %
     - 11.7 %
   * - share: integral pump
     - 7.7 %
     - 7.1 %
   * - share: PFD, reference buffer and divider edges
     - 6.4 %
     - 5.7 %
   * - share: tail, core pair, coil, varactor, bank, loads
     - 8.0 %
     - 7.2 %
   * - share: RP and the VREF ladder
     - 0.6 %
     - 0.6 %

The amplitude loop's own noise now leads the estimate. Most of the loop's input noise comes
from the detector, its 500 kΩ gate resistors above all, and the loop passes it to the tail
within its bandwidth. The figures
come from the sign-off run of 5d2db61.

Power
-----

The supply power is read in the ``loop`` bench over the ten counted reference cycles of the
whole transistor loop in lock, with the output buffer into its 100 fF loads. Each block's
supply runs through a probe of its own in the bench, and the probes' sum must equal the supply's
power within 0.1 %. The control logic's power is OpenSTA's estimate on the routed netlist at the
typical Liberty corner, with the activity of every pin from a gate-level run of that netlist
with typical delays over the 1024 CLK2 cycles after LOCK rises. In lock CLK2 runs at 100 MHz
and FDIV at 200 MHz, and the register port is idle. The specification's 36 mW holds the
synthesizer as a whole, so the goal ``synthesizer_power_mw`` adds the logic's figure to the
``power`` row's worse channel.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Block (typical, transistors, extracted pumps)
     - N = 31 (mW)
     - N = 32 (mW)
   * - ``refbuf``
     - 0.02
     - 0.02
   * - ``pfd``
     - 0.50
     - 0.50
   * - ``pumps``
     - 1.43
     - 1.39
   * - ``lpf`` (both ladders)
     - 0.78
     - 0.78
   * - ``bias_bm``
     - 0.28
     - 0.28
   * - ``vco`` (core, amplitude loop, bank, varactor, coil)
     - 5.04
     - 4.82
   * - ``div_buf``
     - 3.22
     - 3.22
   * - ``cml_buf`` into 100 fF a side
     - 6.40
     - 6.39
   * - ``divider``
     - 12.01
     - 12.07
   * - analog total, the ``power`` row (limit 36 mW)
     - 29.68
     - 29.48
   * - ``sugel_ctrl`` in lock, routed (``logic_lock_power``)
     - 4.38
     - 4.38
   * - synthesizer, ``synthesizer_power_mw`` from the worse channel (limit 36 mW)
     - 34.06
     -

The figures are from the sign-off run of 02a2f5d, the analog ones from the ``loop`` bench's
probes and the logic's from the ``flow`` bench. Of the logic's 4.38 mW, 3.17 mW is the flip-flops,
most of it their clock pins, 1.07 mW the two clock trees and 0.15 mW the gates.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Area (µm²)
     - Source
   * - ``pumps`` with their IREF_CP core
     - 84,922
     - drawn layout, matched by LVS (sign-off run of the ``pumps`` configuration on commit a78fa7a)
   * - ``sugel_ctrl``
     - 187,812
     - core of the routed block (die 226,633), 5,557 cells with 68,548 µm² of cell area (``flow`` bench, sign-off run of 02a2f5d)
   * - ``lpf``
     - 14,329
     - device-area estimate, mostly the cap_cmim of CI and the ladders' decoupling
   * - the other analog blocks
     - 8,667
     - device-area estimate of their devices

The pumps' area is their drawn layout, which DRC and LVS of the ``pumps`` configuration check.
The logic's area is the core of the routed block from the flow. The other analog blocks are
schematics, so their figure is a device-area estimate (the device area chapter,
``doc/area.rst``, generated by ``doc/area.py``), which counts gate, diffusion, capacitor and
resistor bodies without spacing, wells, guard rings or wiring. The coil is a π model of the
project's own, since the kit has no inductor model, and its area is not counted.

Device stress
-------------

An NMOS core with its coil's centre tap at VDD swings its drains above VDD. The ``vco`` bench
starts the oscillator from the bias cell's enable at bank code 0 and VI_HI, where the tank has
the most swing, with the amplitude loop starting from its reset and the tank's thermal noise as
a current source, and runs 500 ns at 50 steps a cycle until the loop has settled. It reads the
largest terminal voltages of each device group over the whole run, and at VI_LO from a short
run of the settled loop. The kit's low-voltage MOS model cards give 1.6 V for every terminal
pair (``device_stress``). Figures are from the sign-off run of 5d2db61 (schematic).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Largest terminal voltage (V), bank code 0
     - Typical
     - Slow
     - Fast (1.26 V, −40 °C)
   * - core pair: gate to channel, drain junction
     - 0.854, 1.522
     - 0.853, 1.443
     - 0.860, 1.595
   * - integral varactor: gate to channel, gate to bulk, junction
     - 1.121, 1.522, 0.935
     - 1.033, 1.443, 0.928
     - 1.212, 1.595, 0.938
   * - bank switches: gate to channel, drain to source
     - 1.467, 1.442
     - 1.392, 1.371
     - 1.535, 1.507
   * - ``div_buf`` and ``cml_buf`` inputs: gate to channel, gate to bulk
     - 1.008, 1.522
     - 0.992, 1.443
     - 1.052, 1.595
   * - amplitude detector: gate to channel, junction
     - 0.981, 1.200
     - 0.929, 1.140
     - 1.032, 1.260
   * - largest of all
     - 1.522
     - 1.443
     - 1.595

The largest figure is the tank node's peak above ground in the start's first overshoot at
fast, which appears as the gate-to-bulk voltage of the core, the varactors and the buffer
inputs. It stands 5 mV below the limit. At fast process, 1.26 V and 125 °C, and on a re-enable
soon after a power-down, the start's overshoot exceeds 1.6 V. The settled tank at code 0 peaks
at about 1.54 V at fast (1.26 V, −40 °C).

Plots
-----

.. figure:: tuning_curves.png

   Tuning curves at typical, slow and fast, nine VI points a code at VP = VREF, from the
   ``vco`` bench of the sign-off run of commit 5d2db61 (schematic).

.. figure:: lock_transient.png

   Lock transient at typical, N = 32, from the ``loop`` bench of the sign-off run of commit
   5d2db61, with the extracted pumps and the loop model's errors beside the transistors'.

.. figure:: phase_noise.png

   Output phase noise by source at slow, N = 32, from the ``noise`` bench of the sign-off run
   of commit 5d2db61 (estimate from device noise through the loop model).

.. figure:: pumps_layout.png

   The drawn pumps, rendered from their GDS by ``layout/picture.py``.

Open items
----------

These rows of the specification and of the project's own are not met in this release and
stand in ``signoff/pending`` with their attempts. Figures are from the sign-off run of 5d2db61.

.. list-table::
   :header-rows: 1
   :widths: 26 34 40

   * - Row
     - Best figure
     - Cause
   * - ``integral_offset_charge``
     - +0.48, +0.27 and +0.58 fC at typical, slow and fast
     - the switch-gate nets' drawn wiring, which the NMOS switches pass to the source node as
       followers, and the dummy buffer's offset at VI_HI
   * - ``bandwidth_c2``
     - 4.70, 5.02 and 2.94 MHz at typical, slow and fast (model)
     - the amplitude is now held within 3.5 % over temperature, and what is left is the
       varactor's curve, which is steeper at VREF in the cold
   * - ``pump_charge``
     - 22.1, 24.0 and 20.9 %
     - the proportional pump's charge at zero width
   * - ``source_node_wiring``, ``source_node_wiring_proportional``
     - 19.2 and 33.5 fF
     - the DAC rows' drains and source tracks on each node
   * - corner crossings
     - run in part with the amplitude loop (``doc/crossings.rst``)
     - at slow process with fast passives calibration ends in CAL_FAIL with the loop open;
       one crossing not run; code 31's start at slow and −40 °C needs the bench's 500 ns

The static phase error is met with a sigma of 8.0 ps against the plan's 5.5 ps, the amplitude
loop draws about 0.56 mW against the plan's 0.3 mW, and the sign-off run of 02a2f5d took 305
CPU-minutes of command benches against the plan's 150. These stand in the pending list as budgets.
