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

Only the phase detector has been run at crossings so far, with the ``pfd`` deck run by a script
of its own at ss, −40 °C, 1.14 V with wcs passives and at ff, 125 °C, 1.26 V with bcs passives
(schematic). The overlap ran from 136.4 ps (ff, hot) to 238.9 ps (ss, cold), inside its 120 to
250 ps window. The rise skew between UP and DN reached −5.0 ps at ss cold and +4.6 ps at ff hot,
above the 3 ps that design review R1 budgets, and the UP minus DN width at zero error ran from
−3.5 to +5.0 ps. These enter the static phase error, which the spe bench judges once the pumps
are drawn.

The other blocks and the four crossings of the table have not been run yet, so the corners are
not closed. ``signoff/pending`` lists this as ``crossings``.
