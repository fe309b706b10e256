Design review
=============

The first plan of the column was reviewed by reading and hand analysis before any circuit
existed. A second review of the plan added cases S1 to S5. Each case below was then run on the
schematic at the corner named; the figures come from ``signoff run signoff/amilog.toml`` of
RUN_DATE unless another command is named. Severity is high where a binding row fails at some
corner, and medium where a row or a required function is at risk.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, figure and status
R_ROWS
