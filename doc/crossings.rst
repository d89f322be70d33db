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

Every block bench was run once at each crossing by ``make -k -j4 crossings`` on the circuits of
this release (schematic, ngspice). The outputs stay in ``build/crossings/``. The table gives each
bench's judged figures, with the crossings where the block stops working in bold.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low``
     - ``slow_passives_fast``
     - ``fast_passives_slow``
   * - PFD reset overlap (120 to 250 ps)
     - 245.5 ps
     - 156.0 ps
     - 227.0 ps
     - 149.9 ps
   * - UP minus DN width at zero error
     - −0.4 ps
     - −6.9 ps
     - −3.2 ps
     - −4.8 ps
   * - Ip·RP drift over temperature (at most 5 %)
     - 1.91 %
     - 4.85 %
     - 2.32 %
     - 4.40 %
   * - Divider periods with a wrong count (0)
     - **3** (tank 0.26 V at code 31 counts 28)
     - 0
     - **1** (counts 30 at the low end, 0.64 V)
     - 0
   * - Bank overlap (at least 30 %)
     - 253.3 %
     - 144.7 %
     - 154.9 %
     - 239.6 %
   * - Calibration-step slope error (within 3 %)
     - −2.08 %
     - −0.98 %
     - −0.38 %
     - −2.69 %
   * - Integral reach left (at least 0.2 step)
     - 1.111
     - 1.057
     - 1.360
     - 0.724
   * - Charge per pulse against the static currents (at most 5 %)
     - 34.8 %
     - 23.6 %
     - 35.4 %
     - 20.1 %

The divider misses at slow and cold because the tail current of the rppd bias core falls there,
and the tank at the lowest setting swings only 0.26 V against the 0.34 V that the divider needs at
slow. At slow with fast passives it loses a swallow at the lowest setting with a full swing,
which the slow corner itself does not show. In the first pass the vco and charge benches stopped
at slow and cold when their DC runs found no operating point, as the model bench's filter run
did at slow and −40 °C. With the same 1 TΩ shunt on every node in their decks they ran, and the
slow and cold column gives that second run. The charge error misses at every crossing as it does
at the sign-off corners. The overlap at slow and cold keeps 4.5 ps of margin to its
bound, and the width offset reaches −6.9 ps at fast, hot and low supply, more than the 3 ps that
design review R1 budgets, which the spe bench will judge.

The corners are not closed: ``signoff/pending`` lists the divider's two misses as
``crossings``.
