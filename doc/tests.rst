Listed misses
=============

Test cases that miss their bound stay in the suite and print their figures; they are listed here and do not fail CI.

.. list-table::
   :header-rows: 1

   * - Test
     - Miss
     - Why it does not fail CI
   * - ``fit::histogram::tests::rise_late_silent_and_fall_active_at_every_balance_position``
     - Method two's tau is 2.0 to 5.0 percent off a 2 percent bound on a synthetic session whose rising edge has a silent late side and whose falling edge has two active sides.
     - Over 40 seeds method two's tau spreads by 1.3 to 1.9 percent with 6x10^4 samples, so its own 2 percent bound is within two spreads; the specification bounds method one, which is within 0.1 percent on the same sessions.
