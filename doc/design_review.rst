Design review
=============

The findings of the first review of the plan (DR1 to DR19) are not entered here yet. The cases below came from a second review of the plan, done by reading the plan and the specification with nothing simulated. Both hold for the plan as written, and the parts they concern are not built yet, so nothing has been run against them.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Rule
     - Covered by
   * - SR1
     - Settling and start-up are timed against the output's own final value. A reference stuck at zero current leaves out near 0 V at code 8, which "settles" within 1 us, and the latch 0.18 V below vss after a step to code 0 also counts as settled.
     - The step and startup benches also require the end value within 0.25 LSB of k x vref/16, and print no time otherwise (doc/benches.md).
     - Rows settling_end_value and startup_end_value, both pending until the benches exist.
   * - SR2
     - The only start-up case is a 1 us vdd ramp with en already high, whose supply edge can start the reference by itself. Raising en with vdd steady at 1.08 V and -40 C may leave the reference off, and nothing checks that en low holds out at vss at a non-zero code.
     - The startup bench adds an enable case with vdd steady and a 10 ms vdd ramp, each timed from its own enabling event, and checks out within 1 mV of vss while en is low (doc/benches.md).
     - Rows startup_from_en, startup_slow_ramp and en_low_hold, all pending until the bench exists.
