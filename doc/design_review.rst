Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who read only the
requirements and the plan. They worked concrete cases by hand and with the plan's own loop
equations and ran no circuit simulation. Each finding below was fixed in the plan. The last
column names the test or run that now covers it, or says that nothing covers it yet and which
part will.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
