Supply order
============

Bench
-----

The supply-order decks run sd_control alone (sd_por, sd_pwr, sd_seq as kit transistors and
the eleven shifters), with 20 fF on every core control and the pins behind 50 Ohm and
0.5 pF. The core is left out because the checks read only the controls, and a deck with it
costs about five times as much. ``make supply-order`` runs every deck through
``signoff sim`` at the corners in ORDER_CORNERS (tt, slow_cold and fast_hot by default), two
at a time, outside CI.

Each deck prints three figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Required
   * - early_ready
     - READY rises with no full reset before it (PU and RST high together for 0.76 us, with
       EN and VDDD high from its start to the rise)
     - 0
   * - joined
     - samples at which one group's in and cm controls are both above VDD/2
     - 0
   * - ready_edges
     - READY rises seen, which must be at least one where the deck ends enabled
     - 1 or more

.. list-table:: Decks
   :header-rows: 1

   * - Deck
     - Sequence
   * - vdd_first
     - VDD over 1 us with VDDD absent, then VDDD, EN and CLK 1.5 us later
   * - vddd_first
     - VDDD, EN high and CLK first, then VDD over 3 us
   * - vddd_lost
     - enabled and ready, then VDDD and the pins lost for 1 us and back within 0.2 us
   * - en_toggle
     - EN pulses of 5, 10 and 20 ns and a fall 3 ns after a rise, then EN high
   * - preset_amplify
     - the shifter latches start in the x4 amplify pattern with VDDD absent, then VDDD
       returns with EN low

Results
-------

No deck has been run yet, so none of the cases above is shown. The review of the supply
plan adds VDDD dropouts of 2, 6, 20 and 200 us, a 2 ms VDDD ramp with EN high and CLK
running, and a 1 ms VDD ramp with OUT read afterwards. They are not in the bench yet.
