Design review
=============

The plan of the channel was reviewed by reading and calculation before any
circuit was drawn, and a second reading of the plan and the specification
added one case. Each row below gives the failing case that the review worked
through, its severity, the fix that the design carries (or the reason for
none), the test or run that covers it, and its result now. A project row is a
``[[spec]]`` entry of signoff/wakdet.toml that is not in the locked limits.
Every result is from the schematic with estimated wire loads, in the CI run
named under the table.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 22 20 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
REVIEW_ROWS
