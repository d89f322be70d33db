Corner crossings
================

The sign-off corners pair slow process with low supply and high temperature, and fast process
with high supply and low temperature. The crossings below pair them the other ways that the
specification's ranges allow, and set the passives against the transistors. They are run
outside CI by ``make crossings``, which runs each block's shortest bench through
``benches/crossings.toml`` (every block bench of ``signoff/sugel.toml`` at four more corners) and
leaves each output in ``build/crossings/``.

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 10 14 14

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors
     - Capacitors
   * - ``slow_cold``
     - ss
     - 1.14 V
     - −40 °C
     - wcs
     - wcs
   * - ``fast_hot_low``
     - ff
     - 1.14 V
     - 125 °C
     - bcs
     - bcs
   * - ``slow_passives_fast``
     - ss
     - 1.14 V
     - 125 °C
     - bcs
     - bcs
   * - ``fast_passives_slow``
     - ff
     - 1.26 V
     - −40 °C
     - wcs
     - wcs

Results
-------

With the amplitude loop, ``make -j4 crossings`` was started once on commit 7118036 (schematic,
ngspice) and stopped after its first four jobs that missed a row, because it ran without
``-k``. The vco bench of that commit still gave its starts from the enable 300 ns, where the
bench now gives them 500 ns. The outputs are in ``build/crossings/``. The table gives what was
run, with misses in bold. At slow process with fast passives (1.14 V, 125 °C) calibration fails
the bank search's reach check at N = 31 and ends in CAL_FAIL with the loop open. The crossing
``fast_passives_slow`` and the divider, vco and bias benches at ``fast_hot_low`` were not run in
this pass.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low``
   * - PFD reset overlap (120 to 250 ps)
     - 229.9 ps
     - 148.1 ps
   * - UP minus DN width offset (within 2 ps)
     - 0.75 ps
     - 0.83 ps
   * - Ip·RP drift over temperature (at most 5 %)
     - 1.95 %
     - not run
   * - Divider periods with a wrong count (0)
     - 0
     - not run
   * - Bank overlap (at least 30 %)
     - 197.8 %
     - not run
   * - Calibration-step slope error (within 3 %)
     - −0.60 %
     - not run
   * - Integral reach left (at least 0.2 step)
     - 1.053
     - not run
   * - Tank amplitude over −40 to 125 °C (at most 10 %)
     - 3.81 %
     - not run
   * - Code 31 started from the enable (within the run)
     - **not within 300 ns**
     - not run
   * - Charge per pulse against the static currents (at most 5 %)
     - **34.6 %**
     - **24.6 %**
   * - Integral pump's charge at zero width (within 0.25 fC)
     - **+0.79 fC**
     - −0.17 fC

The divider now counts right at slow and cold, where it counted 28 before the amplitude loop
and the divider's flatter CML bias. The charge rows miss as they do at the sign-off corners.
At slow and cold, code 31 at VI_MID had not reached 90 % of its settled amplitude 300 ns after
the enable. The hold releases ctrl about 80 ns after the bias is up, and code 31 starts only
when the integrator has raised the tail, so the 500 ns that the vco bench now gives its starts
is needed there as well.

The corners are not closed: ``signoff/pending`` lists the crossings that were not run, the
calibration that fails at ``slow_passives_fast`` and the misses above as ``crossings``.
