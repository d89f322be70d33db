Control logic
=============

``sugel_ctrl`` brings the synthesizer up from reset, finds the bank code of each channel,
calibrates both pump gains of each channel, closes the loop on the selected channel and reports
lock. It is synthesisable SystemVerilog in ``rtl/``, one module a file, and runs on CLK2 (REF/2,
100 MHz). The only other clock is FDIV, which drives a Gray counter and the lock detector's
watchdog. ``rst_n`` is asserted asynchronously and released synchronously, through two flip-flops
in each clock domain.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Module
     - Function
   * - ``freq_count``
     - Gray counter on FDIV, two-flop synchroniser into CLK2, FDIV edges counted over a window of
       2^W reference cycles (2^(W−1) CLK2 cycles)
   * - ``bank_search``
     - binary search, neighbour check and reach check of one channel
   * - ``trim_cal``
     - proportional and integral gain measurement and the trim rule, with a restoring divider
   * - ``lock_det``
     - accumulated REF minus FDIV difference, LOCK, sticky LOL and the FDIV-domain watchdog
   * - ``seq``
     - sequencer, output registers and the per-channel store
   * - ``regs``
     - register port
   * - ``sugel_ctrl``
     - top level and reset synchronisers

Ports
-----

Every output to the analog blocks comes from a flip-flop clocked by CLK2, except LOCK and LOL,
which the watchdog can override while CLK2 is stopped.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 68

   * - Port
     - Width
     - Dir
     - Function
   * - ``clk2``
     - 1
     - in
     - logic clock, REF/2
   * - ``rst_n``
     - 1
     - in
     - reset, active low
   * - ``fdiv``
     - 1
     - in
     - divider output
   * - ``psel``, ``penable``, ``pwrite``
     - 1
     - in
     - register access
   * - ``paddr``
     - 6
     - in
     - byte address
   * - ``pwdata``, ``prdata``
     - 16
     - in, out
     - write and read data
   * - ``en``
     - 1
     - out
     - bias enable, high from the first CLK2 edge after reset
   * - ``bank``
     - 5
     - out
     - bank code, up means more capacitance and a lower frequency
   * - ``ptrim``, ``itrim``
     - 5
     - out
     - pump trims, Ip = (16 + PTRIM)·Iu,p and Ii = (16 + ITRIM)·Iu,i
   * - ``nsel``
     - 1
     - out
     - divide by 31 (0) or 32 (1)
   * - ``pfd_en``
     - 1
     - out
     - PFD released; low during bank search and calibration
   * - ``pump_en``
     - 1
     - out
     - pumps enabled; high whenever a calibration leg is on
   * - ``vi_sel``
     - 2
     - out
     - VI switch: 00 released, 01 VI_LO, 10 VI_MID, 11 VI_HI
   * - ``calp_up``, ``calp_dn``, ``cali_up``
     - 1
     - out
     - calibration legs
   * - ``lock``, ``lol``
     - 1
     - out
     - lock and sticky loss of lock
   * - ``cal_fail``, ``trim_sat``
     - 1
     - out
     - calibration failed, a trim clamped

Registers
---------

A write takes effect at the CLK2 edge at which ``psel``, ``penable`` and ``pwrite`` are high.
``prdata`` is combinational and reads zero unless ``psel`` is high and ``pwrite`` low. The port
has no wait states and no error response. Writes to read-only registers, to unknown or unaligned
addresses and of illegal window exponents are ignored, and unknown addresses read zero.

.. list-table::
   :header-rows: 1
   :widths: 9 16 8 10 57

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x00
     - CTRL
     - rw
     - 0x0000
     - [0] CHANNEL (0 for N = 31, 1 for N = 32), [1] USE_PRESET, [2] RESTART (write 1, reads 0)
   * - 0x04
     - STATUS
     - r, w1c
     - 0x0000
     - [0] LOCK, [1] LOL (write 1 to clear), [2] CAL_FAIL, [3] TRIM_SAT, [7:4] sequencer state
   * - 0x08
     - BANK
     - r
     - 16
     - [4:0] bank code driven now
   * - 0x0C
     - PTRIM
     - r
     - 16
     - [4:0] proportional trim driven now
   * - 0x10
     - ITRIM
     - r
     - 16
     - [4:0] integral trim driven now
   * - 0x14
     - PRESET31
     - rw
     - 0x0000
     - N = 31: [15] VALID, [14:10] ITRIM, [9:5] PTRIM, [4:0] BANK
   * - 0x18
     - PRESET32
     - rw
     - 0x0000
     - N = 32, as PRESET31
   * - 0x1C
     - WP
     - rw
     - 17
     - proportional window exponent, legal 13 to 17
   * - 0x20
     - WI
     - rw
     - 15
     - integral window exponent, legal 11 to 15
   * - 0x24
     - TI
     - rw
     - 7
     - integral pulse exponent, legal 4 to 8
   * - 0x28
     - P_TARGET
     - rw
     - 7319
     - proportional trim target
   * - 0x2C
     - I_TARGET
     - rw
     - 3478
     - integral trim target
   * - 0x30
     - REACH_MARGIN
     - rw
     - 12
     - [7:0] reach check margin in counts at W = 2^11

A write to WP, WI or TI is legal only when the whole 16-bit value lies in the legal range.
Calibration writes its result into the channel's preset and sets VALID. The sequencer state in
STATUS is 0 bias wait, 1 channel choice, 2 bank search, 3 gain calibration, 4 settle, 5 loop
closed and 6 failed. The reset values of P_TARGET, I_TARGET and REACH_MARGIN are parameters of
``regs`` and must equal the model's register values, which the logic bench checks.
P_TARGET's reset value is the mean of the model bench's ``p_target_fit`` over the three corners
and both channels (7063 to 7687, with the schematic's blocks and KP between the calibration
legs), so the calibrated bandwidth at every corner lies within 7 % of 4 MHz.

Calibration sequence
--------------------

After reset EN rises, and the sequencer waits 2 µs with VI held at VI_MID, the PFD held and
the pumps off. It then calibrates N = 31 and N = 32 in turn, skipping a channel whose preset is
valid when USE_PRESET is set. For each channel the bank search and the gain calibration below
run with PFD_EN low. The sequencer then holds VI at VI_MID for 256 CLK2 cycles with the pumps
on, and at one CLK2 edge loads BANK, PTRIM, ITRIM and NSEL from the selected channel's preset,
releases VI and raises PFD_EN. A write of CHANNEL while the loop is closed loads the other
channel's preset at one edge in the same way, keeps PFD_EN high and restarts lock qualification
without LOL. RESTART runs the sequence again from the bias wait.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - Action
   * - binary search
     - for bit 4 down to 0, try the code with the bit set, settle 64 CLK2 cycles and count at
       W = 2^9; keep the bit if the count is at least 512, or if the trial code is below 16 and
       the count below 256 (a stalled divider), so the result is the highest code that is not
       slow
   * - neighbour check
     - count the code and its neighbours inside 0 to 31 at W = 2^11 and keep the one nearest
       2048 counts; a tie is measured once more, and a second tie keeps the higher code
   * - reach check
     - with VI at VI_LO and then VI_HI, settle 64 CLK2 cycles and count at W = 2^11; CAL_FAIL
       unless count_lo + REACH_MARGIN ≤ 2048 ≤ count_hi − REACH_MARGIN, and then the sequencer
       stops in the failed state with the loop open
   * - proportional gain
     - PUMP_EN high, VI at VI_MID; CALP_UP on, settle 256, count c_up at W = 2^WP; CALP_DN on,
       settle 256, count c_dn; dP = c_up − c_dn
   * - integral gain
     - VI at VI_MID for 256 cycles, VI released and c0 counted at W = 2^WI; CALI_UP on for
       2^TI CLK2 cycles, settle 64, c1 counted at W = 2^WI; dI = c1 − c0

The trims follow from the count differences, with round(a/b) = ⌊(2a + b)/(2b)⌋ in integers:

   PTRIM = round(P_TARGET / (dP·2^(17−WP))) − 16

   ITRIM = round(I_TARGET·2^(WI−15)·2^(TI−7) / dI) − 16

Each trim is clamped to 0 to 31. A clamp, dP ≤ 0 or dI ≤ 0 (which give 31) sets TRIM_SAT until
the next calibration. N cancels out of both rules, so one target serves both channels.

Lock detector
-------------

While the loop is closed, the detector adds two reference cycles and subtracts the synchronised
FDIV edges at every CLK2 cycle. Qualification starts with the difference at zero when the loop
closes. An excursion of the difference beyond ±1 restarts qualification, and LOCK rises when 16
windows of 1024 reference cycles (81.92 µs) pass without one, so an error of 122 ppm or more
never gives LOCK. After LOCK, an excursion of 2 sets LOL and restarts qualification, so LOCK can
return on a relocked loop while LOL stays set until it is cleared. A channel change or RESTART
also restarts qualification, without LOL.

The watchdog counts FDIV cycles since the last change of a CLK2 toggle, synchronised into the
FDIV domain. While LOCK is high, 8 FDIV cycles without a change clear LOCK and set LOL at the
outputs, within about 60 ns of the last CLK2 edge. The CLK2 domain takes the event as LOL once
CLK2 runs again.

Verification
------------

``python3 tb/logic_bench.py`` runs the reset test and then the cocotb cases of ``tb/`` in Icarus,
with ``sugel_ctrl`` in the loop of the model's Plant and the plant cases of ``tests/cases``. While
PFD_EN is low, FDIV comes from an oscillator in the testbench whose period follows the plant.
While the loop is closed, the plant moves one CLK2 cycle at a time and its own FDIV edges are
placed in the simulator. In every case a monitor fails the case if a calibration leg is on while
PUMP_EN is low or PFD_EN high, or if PFD_EN is high outside the closed-loop state. The bench
prints ``failures`` and ``reset_unknowns`` for the ``logic`` rows.

Pass and fail below are from one run of the bench on commit ceb370b (``signoff sim
signoff/sugel.toml logic``: 16 cases, no failure, no unknown output), with the plant cases that
``make cases`` wrote from block runs at typical, slow and fast. The figures after a colon are
from the first run of the bench, with the typical plant case of that time. They are model
figures.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Case
     - Checks
     - Result
   * - register_defaults
     - reset values, targets equal to the model's
     - pass
   * - illegal_writes
     - each legal exponent written and read; illegal exponents, unknown addresses and read-only
       registers ignored; unknown addresses read zero (R6)
     - pass
   * - legal_windows
     - calibration at WP 13 to 16, WI 12 to 14 and TI 4 to 8 against the model's rule, within
       the trims of count differences two either way (R6)
     - pass
   * - cold_start_typical
     - both channels calibrated from reset, codes nearest the channel, trims as the model's rule,
       LOCK at N = 31, then a channel change at one edge with LOCK again after 16 windows and
       no LOL
     - pass: codes 18 and 13, PTRIM 17 and 18, ITRIM 21 and 21; LOCK 76 µs after closing and
       81 µs after the change
   * - cold_start_slow, cold_start_fast
     - as at typical, with those corners' plant cases
     - pass
   * - unreachable_1p2_steps, unreachable_1p45_steps
     - target 1.2 and 1.45 steps above code 0: CAL_FAIL, code 0, loop open, no LOCK (R3)
     - pass
   * - neighbour_tie
     - two codes exactly ten counts either side of the target at W = 2^11: tie seen, higher code
       kept (R7)
     - pass
   * - stalled_divider
     - divider dead above code 5, target near code 7: search ends at 7 (L5)
     - pass
   * - railed_2800ppm
     - LOCK, then the loop railed: LOL, LOL sticky, no LOCK for 1.2 qualifications (R5)
     - pass: LOL 1.5 µs after the rail
   * - railed_310ppm, railed_150ppm
     - loop closed with VI and VP held at their top and the error set exactly: no LOCK in 150
       and 170 µs, qualification restarted after slips (R5, L11)
     - pass: 4 and 2 restarts
   * - reference_dropout
     - 50 ns without reference and CLK2 after LOCK: LOL, LOCK back no sooner than 16 windows
       later (C3)
     - pass: LOCK back after 82.0 µs
   * - clk2_stopped
     - reference and CLK2 stopped with FDIV running: LOL and LOCK low within 100 ns (L12)
     - pass: 55.5 ns after the last CLK2 edge
   * - reset_every_state
     - reset asserted in each sequencer state: every output known and at its reset value before
       the next edge, sequence restarts
     - pass

The reset test (``tb/reset_test.sv``) checks every output bit for an unknown value under reset
at power-up with no clock, with the clocks running, in several states, with either clock
stopped and while every address is read. It found no unknown bit in 403 checks. On a copy of
the tree with ``tests/faults/bank_search_inverted.patch`` applied, nine cases fail, among them
every cold start.
