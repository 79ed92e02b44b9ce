Design review
=============

*Design review of the SHERD plan* records the findings on the plan made before any design work, with hand calculations and short schematic-level decks on the kit's models. This page is the project's own record of the findings and of what covers each one now. A finding is covered only where the named test or run exists in this repository.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Sixteen reads at 5 ns end 80 ns after SLEEP falls. A wake between 45 ns and 100 ns makes the error count include wake-time misreads, and a wake past 80 ns leaves ``wake_ns`` without a value, which voids the run.
     - high
     - 10 ns cycle, 24 reads after wake, errors counted over the third pass only, and ``wake_ns`` set to the end of the read window plus one cycle when no read comes good.
     - not covered yet (the macro bench is not built)
   * - DR-2
     - A header sized for a 75 ns wake lets VDDA fall to about 0.2 V under read cycles at ss_cold, while a header that carries the load wakes in a few ns, so halving it still passes. Halving a minimum-width header can't be drawn.
     - high
     - Size the header for an active droop within 50 mV at ss_cold and ss_hot, draw it as an even number of fingers at twice the minimum width, include the read charge in the wake prediction, and list header_w_halved as an expected miss with its figure.
     - not covered yet (the power switches are not built)
   * - DR-3
     - A PMOS clamp with its n-well on VDD needs 1 us to 3.4 us to bring VDDA to 520 mV at ss_cold, and the dwell ended exactly on the 520 mV limit.
     - high
     - NMOS clamp with its gate driven from VDD, and a dwell set from the extracted rail for 5 mV with a factor of two in time.
     - not covered yet (the power switches are not built)
   * - DR-4
     - At the first-cut sizes, access_w_doubled leaves the read SNM inside its limit and pullup_w_tripled leaves the write margin inside its limit, and all-minimum sizes do not catch them either.
     - high
     - Report each faulted figure at the worst corner, list uncaught faults with their figures from the start, and never shift the design to catch them.
     - Both faults are ``[[fault]]`` entries of ``signoff/sherd.toml`` and run in every sign-off. The figures they leave are in ``signoff/pending`` and in the datasheet. The sizing report is not built yet.
   * - DR-5
     - Nine macro corners of about 5 min each, run again for header_w_halved, take about 50 min on two cores before DRC, LVS and the cell benches.
     - high
     - Macro rows at tt, ss_cold, ss_hot and ff_hot, a 1.3 us sequence, one extracted macro run timed on two cores before the bench is fixed, and all nine corners once outside CI.
     - not covered yet (the macro bench is not built). The CI log prints each step's time.
   * - DR-6
     - A patch to ``design/sizes.toml`` reaches no view unless the fault rebuilds them, and ``make`` would run the sizing again and undo the patch.
     - medium
     - ``make views`` as each size fault's build, and a check that the patched copy's netlist and GDS carry the new width.
     - ``make views`` is the build of both cell faults. ``tests/test_fault_views.py`` applies each fault patch to a copy, builds the views there and checks the new width in the netlist and in the drawn gates of the GDS.
   * - DR-7
     - With VRET up before VDD, an unpowered gate driver leaves both PMOS switches on, and VRET feeds 1.6 uA to 6 uA into VDD.
     - medium
     - The NMOS clamp's gate comes from the VDD domain, so it is off without VDD, and the header study adds a power-up case with VRET present and SLEEP unknown.
     - not covered yet (the power switches are not built)
   * - DR-8
     - If n and I_spec are refitted on gm/ID, Eq. 2 without its square root still fits within 4 % to 15 %, so gmid_sqrt_dropped goes uncaught. Fitted on the current, the correct Eq. 2 reaches 12.6 % to 13.6 % near IC = 10.
     - medium
     - Fit VTH, n and I_spec on the current with Eq. 1 only, evaluate Eq. 2 with them for the check, and choose the fit range and weighting with care.
     - not covered yet (the EKV fit is not built)
   * - DR-9
     - Eq. 28 (about 207 mV) was used as a floor for the data-retention voltage, but a latch still has 14 mV of hold SNM at 0.1 V at tt.
     - medium
     - Report Eq. 28 beside the data-retention voltage and never use it as a bound, and add a 40-sample stretch row for the data-retention voltage.
     - not covered yet (the drv bench is not built)

Second review
-------------

These cases came from a second reading of the plan and the specification, without simulation. The shortest run that shows each on the one block built so far, the bitcell at the schematic level, is named in the last column; both cases hold.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - Each dwell of the 1.3 us bench is about 330 ns, so the bitlines are still charged when the array wakes. After a real sleep a bitline leaks to near 0 V. If the first precharge, on a rail that is still rising, leaves it low, the word line writes a 0 into a cell that stores 1. Every row would still pass.
     - high
     - The macro bench pulls every bitline to VSS during the dwell and releases it just before SLEEP falls. If a read then fails, the word lines are held off after wake until the bitlines are precharged.
     - ``tests/cases/r2_1_discharged_bitlines.sp`` on the schematic bitcell (2026-12-23): a 5 ns word line onto both bitlines at 0 V to 0.35 V loses a stored 1 at fs_hot (and at some levels at tt and ss_cold), from 0.4 V the cell keeps it at ss_cold, tt, ff_hot, fs_hot and sf_cold. The macro is not built, so the case is not covered yet. The rule is in the macro's description (``doc/sram8x8.md``) and the case stands under ``sherd:spec:pattern_errors`` in ``signoff/pending``.
   * - R2-2
     - WLE falls on the same edge at which a synchronous sequencer changes ADDR, DIN and WE. If the new address reaches the row gates first, another word opens while the bitlines still carry the written data. Ascending writes hide the damage, so the bench passes.
     - high
     - The port table requires ADDR, DIN and WE to hold until every word line is low, with the time measured at the slowest corner, and the sequencer changes them only after that time. The bench also writes in a non-ascending order.
     - ``tests/cases/r2_2_word_line_glitch.sp`` on the schematic bitcell (2026-12-23): with BL at 0 and BLB at 1.2 V, a word-line pulse of 20 ps between 20 ps edges flips the cell at tt, ff_hot, ff_cold and fs_hot, and 40 ps does at ss_cold and sf_cold. The macro and sequencer are not built, so the case is not covered yet. The rule is in the macro's description (``doc/sram8x8.md``) and the case stands under ``sequencer:icarus`` and ``sherd:spec:pattern_errors`` in ``signoff/pending``.
