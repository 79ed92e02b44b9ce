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
     - header_w_halved is listed in signoff/pending as not caught.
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
     - ``sherd fit`` fits Eq. 1 on the log of the current over IC 0.01 to 30 and never on gm/ID. ``sherd fit --check`` reads 13.11 % at worst over 45 fits in ``make test``, and the gmid_sqrt_dropped fault is caught by it in the sign-off's faults check (69.97 %). The windows tried are in the datasheet.
   * - DR-9
     - Eq. 28 (about 207 mV) was used as a floor for the data-retention voltage, but a latch still has 14 mV of hold SNM at 0.1 V at tt.
     - medium
     - Report Eq. 28 beside the data-retention voltage and never use it as a bound, and add a 40-sample stretch row for the data-retention voltage.
     - The ``drv`` bench runs both stretch rows in every sign-off, and the datasheet prints Eq. 28 beside the figures as the reference's two-device floor. No code uses it.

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
     - ``tests/cases/r2_1_discharged_bitlines.sp`` on the schematic bitcell (2026-12-23): a 5 ns word line onto both bitlines at 0 V to 0.35 V loses a stored 1 at fs_hot (and at some levels at tt and ss_cold), from 0.4 V the cell keeps it at ss_cold, tt, ff_hot, fs_hot and sf_cold. The fix was replaced by a precharge held on through retention (R3-1), so the bitlines never discharge and the bench forces none.
   * - R2-2
     - WLE falls on the same edge at which a synchronous sequencer changes ADDR, DIN and WE. If the new address reaches the row gates first, another word opens while the bitlines still carry the written data. Ascending writes hide the damage, so the bench passes.
     - high
     - The port table requires ADDR, DIN and WE to hold until every word line is low, with the time measured at the slowest corner, and the sequencer changes them only after that time. The bench also writes in a non-ascending order.
     - ``tests/cases/r2_2_word_line_glitch.sp`` on the schematic bitcell (2026-12-23): with BL at 0 and BLB at 1.2 V, a word-line pulse of 20 ps between 20 ps edges flips the cell at tt, ff_hot, ff_cold and fs_hot, and 40 ps does at ss_cold and sf_cold. The row driver takes WLE in its last stage, and the hold time after WLE falls is 0.119 ns at ss_cold on a 0.6 V rail on the schematic and 0.222 ns after extraction (``row_driver`` bench, row ``row_hold``, in ``doc/sram8x8.md``). ``rtl/sherd_sequencer.v`` changes them only at the start of the next cycle, 2 ns after WLE falls, and its testbench (``make tb``) fails a change at any other time. The non-ascending write order was dropped for the stray count of R3-5.

Review of the macro changes
---------------------------

*Design review of the SHERD plan*, section "Review of the macro changes", records five cases found in the changed macro plan by one reviewer with schematic-level decks. The macro, the power switches and the sequencer are not built yet, so most of these are covered only in part. The last column says what exists in this repository now.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - The macro's description told the bench to pull every bitline to VSS during the dwell. With the precharge forced on, that draws 6.1 uA at tt (24 uA at ff_hot) from VRET through the clamp, VDDA sits 47 mV to 113 mV below VRET, and ``bitline_drop_mv`` fails by construction.
     - medium
     - The bench never forces a bitline. The forced precharge removes the discharged-bitline wake.
     - The rule is gone from ``doc/sram8x8.md``, which now says that the bench forces no bitline. ``sherd_precharge`` is signed off, and the input gating that holds PRE_N low in retention is specified there. The ``array_wake`` bench and ``bitline_drop_mv`` come with the macro, so the case is not covered by a run yet.
   * - R3-2
     - ``retention_na`` as an instantaneous sample of I(VRET) at the end of the dwell reads the trapezoidal rule's ringing on the rail capacitance, 5.1 nA of the wrong sign at tt against 0.43 nA of leakage.
     - medium
     - The figure is the average of the current from VDD and VRET together over the last 50 ns of the dwell, with gear integration, checked once against 64 times ``cell_na`` plus the periphery's leakage from an operating point.
     - not covered yet (the macro bench is not built)
   * - R3-3
     - The header that the droop row needs (10 um to 20 um at L = 0.13 um) leaks 37 nA to 83 nA at sf_hot, as much as the 64 cells draw, so VDD feeds VRET backwards through the clamp.
     - medium
     - The header is sized for the droop and for a leakage below the array's at every hot corner with VDD at 1.32 V, W and L together, and the bench prints ``vret_na``, which must be positive.
     - not covered yet (the power switches are not built)
   * - R3-4
     - The clamp's source at VRET raises its threshold to about 0.585 V at ss_cold, so at VDD = 1.08 V a 0.5/0.13 clamp needs 1.27 us to reach 505 mV.
     - medium
     - The clamp is sized and the dwell set at ss_cold with VDD at 1.08 V, and the crossing study adds slow, cold and low supply.
     - not covered yet (the power switches are not built)
   * - R3-5
     - A write that spills into another word is invisible at read-back, and counting only overlaps of two word lines misses a second line that rises after the first has fallen.
     - medium
     - The bench counts stray word lines, any excursion above 20 % of VDDA outside the addressed window, which must be 0.
     - In part: the ``row_driver`` bench prints the largest excursion of a row's word line outside its windows, over a cycle that addresses another row and across the address changes (row ``row_stray``, at most 20 %, signed off at ss_cold and ff_hot). The macro bench's ``wl_strays`` over all eight rows comes with the macro.

Review of the periphery and its input gating
--------------------------------------------

The plan left open where retention forces the word lines and WE off and the precharge on, and where the row decoder's address complements are made. The periphery cells were built to take every control from a VDD-domain gating in ``sherd_power``, once for the whole macro, as ``doc/sram8x8.md`` describes. One reviewer who had no part in the work was given the specification, the plan's sections "Operating conditions" and "The macro", and a description of the change with the netlists at their first sizes (2026-12-24). It simulated the whole 8x8 macro on 64 extracted bitcells with stand-ins of kit devices for the gating, the header (16/0.13) and the clamp (4/0.13), and ideal break-before-make gate sources. It found normal reads and writes correct at tt and at 1.08 V and 1.32 V at the extreme corners, no stray word line with VDDA fixed from 0.5 V to 0.8 V or on a 50 ns ramp, the bitlines within 1.2 mV of VDDA at the end of a dwell, a hold time of 0.27 ns to 0.45 ns against the 2 ns budget, and no path added at power-up with VRET present and VDD absent. It did not run mismatch, the extracted periphery, the real ``sherd_power`` or the wake at sf_hot and ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P9-1
     - ADDR and DIN reached the decoders and the data inverters on VDDA ungated. A sequencer cycling them during retention drew 572 nA from VRET at tt (0.16 nA with them still), 395 nA at ss_cold and 878 nA at ff_hot at 1.32 V, with pulses of up to 8.4 uA flowing back into VRET.
     - medium
     - ``sherd_power`` gates both address polarities and DIN with SLEEP, so every row driver sees its literals at 0 and every write driver DIN at 0 in retention.
     - The gating table of ``doc/sram8x8.md``. The cells did not change. The case stands open until ``sherd_power`` and the macro bench exist, under ``sherd:spec:rail_retention`` in ``signoff/pending``.
   * - P9-2
     - The sense's NOR on VDD takes READ_N from VDDA. At VDDA = 0.6 V and ff_hot, a stored 0 read DOUT = 0.69 V with 13.8 uA through the gate, and on a 50 ns wake ramp the first read came out mid-rail although the bitline was already at 7 mV. DOUT crossed half of VDD only above VDDA = 0.57 V to 0.65 V.
     - medium
     - The NOR is skewed: NMOS from 0.3 um to 0.6 um and series PMOS from 0.6 um to 0.3 um. DOUT of a 0 is then right from VDDA = 0.47 V to 0.58 V over the nine corners, close to the retention level itself, and the NOR's leakage from VDD in retention is about halved. A level shifter was considered and not taken, because its NMOS driven from a 0.6 V rail cannot overturn PMOS driven from VDD, so it would read later in the wake, not earlier.
     - The ``sense`` bench prints ``low_rail_mv`` (row ``sense_rail``, at most 600 mV, at ss_cold and ff_hot after extraction). ``tests/test_periphery_benches.py`` checks the figure by hand on an ideal sense (600 mV).
   * - P9-3
     - A SLEEP edge inside the WLE window truncates a write, and the plan gives SLEEP no timing rule.
     - low
     - SLEEP changes only at the start of a cycle, as ADDR, DIN and WE do.
     - The cycle table of ``doc/sram8x8.md``, kept by ``rtl/sherd_sequencer.v``. Its testbench (``make tb``) fails a SLEEP edge anywhere but at a cycle's start.
   * - P9-4
     - The eight sense NORs leak 8.7 nA each from VDD in retention at ff_hot and 1.32 V, about 70 nA next to the array's 250 nA.
     - low
     - The NOR's series PMOS is halved in width (P9-2).
     - The macro bench's ``retention_na`` will measure it; not covered by a run yet.

Review of the EKV device fit
----------------------------

The device fit was built with three departures from the plan: the sweeps are made for each width as well as each length, the fitted current is PSP's channel current ``ids``, and the fit window is IC 0.01 to 30. One reviewer who had no part in the work was given the requirements of the fit and a description of the change, and worked the cases below on the built sweeps and on decks of its own (2026-12-23). It found the planted fault caught, the 13.11 % worst case reproduced, every fit settled within six rounds, IC 0.01 to 30 inside the swept gate range at every corner and body level, and missing, empty and garbled sweeps failing.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - EKV-1
     - The current model has no barrier-lowering term, so at small VDS it uses the VTH fitted at 1.2 V. On the 50 mV sweep the model reads 3.79 times the simulated current for the 0.3/0.13 pull-down at tt. With the fitted VTH at 50 mV it stays within 0.85 to 1.26.
     - high
     - The cell model of the sizing uses the VTH at 50 mV and the saturated VTH, straight in VDS between them.
     - ``tests/test_cell.py`` (the threshold at 50 mV, between and at 1.2 V), and the model against the benches at every corner in ``doc/confirm.md``
   * - EKV-2
     - The leakage bias (VGS = 0, VDS = 0.5 V) lies 4 to 9 decades below the fit window. There the model reads 0.12 (pull-up at ss_cold) to 1.46 (long NMOS at ff_hot) times the simulated current, and 0.57 for the pull-up at tt.
     - high
     - The sizing takes the off current from a fit or a sweep at the leakage bias, not from Eq. 1 far outside its window.
     - Each sweep writes a hold table, the current drawn from the retention rail with every terminal at 0 or 0.5 V, and the cell model adds up those currents. It matches the leakage bench at tt (``tests/test_cell.py``, ``doc/confirm.md``) and at the four hot corners.
   * - EKV-3
     - Eq. 3 was fitted to thresholds whose n and I_spec were free at each body level, while the model pairs it with the n and I_spec of VBS = 0. At VBS = -0.6 V the model read 1.65 times the simulated current for the 0.3/0.13 NMOS at ff_hot (IC 0.01). The clamp sits at VBS = -0.5 V.
     - medium
     - The threshold at each body level is fitted with n and I_spec held. The worst model-to-simulation ratio at VBS = -0.6 V over IC 0.01 to 30 is now 1.18.
     - ``sherd fit``, and the current error of the check at every body level (10.98 % at worst over IC 0.1 to 10 in ``make test``)
   * - EKV-4
     - The check read only n and I_spec. With every VTH set to 0 it still passed. A planted UT held at its 27 C value left the gm/ID errors at 12.2 % and 12.3 % while n became 0.918 at ss_cold and 1.688 at ff_hot.
     - medium
     - The check also judges Eq. 1 with VTH from Eq. 3 at every body level against the simulated current, with the same 15 % bar, and fails on n outside 1 to 2. kT/q is tested by hand at -40 C, 27 C and 125 C.
     - ``tests/test_fit.py`` (current bar just past and inside, Eq. 3 with the wrong sign, n of 0.918 and 2.05, kT/q by hand). A probe with UT held at its 27 C value (2026-12-23, not kept) stops the fit at 16 of 45 fits, with n down to 0.825.
   * - EKV-5
     - The fit is made only at the swept widths, and I_spec differs by 1.30 at tt between W = 0.2 um and 0.3 um, so the sizing has no rule for a width it has not swept. The header and clamp have no sweep yet.
     - medium
     - The sizing sweeps every width it may choose, or a set of widths with a fit of I_spec and VTH against W. The header and clamp are swept once their sizes enter ``design/sizes.toml``.
     - The cell search chooses only from ``design/search.toml``, whose every size and planted-fault width is swept and fitted (``tests/test_size.py``). Open for the header and clamp, which are not built yet.
   * - EKV-6
     - The knee was taken from the slope of the output curve, which the short NMOS's barrier lowering keeps high, so it read 161 mV at tt where a fit with a barrier-lowering term gives 98 mV.
     - low
     - ln ID is fitted with ln(1 - exp(-VDS/(m UT))) plus a cubic in VDS, and the knee is m UT ln 50. It now lies within 0.85 to 1.08 of 4 kT/q at every fit.
     - ``tests/test_fit.py`` (ideal weak inversion with linear and quadratic barrier lowering, a slower exponent by hand, curves that are not weak inversion)
   * - EKV-7
     - ``ids`` leaves out gate and junction current. At ss_cold and the leakage bias the terminal current is 5.4 times ``ids`` for the NMOS and 35 times for the PMOS, though both are tiny there. At tt the two agree within 2 %.
     - low
     - ``ids`` stays the current of the fit. The leakage of the sizing comes from the terminal currents, as the leakage bench measures it.
     - the hold tables of EKV-2

Review of the cell sizing
-------------------------

The cell sizing was built with four departures from the plan's model: the leakage comes from a table of swept terminal currents at the retention level instead of Eq. 1, VTH runs straight in VDS between the fits at 50 mV and at 1.2 V, the current above the fit window is divided by 1 + theta times the overdrive beyond it, and the search chooses only sizes of a swept grid. One reviewer who had no part in the work was given the issue, the plan's sections on the sizing tool, the specification's bitcell rows and a description of the change, and worked the cases below with its own bench runs on the schematic (2026-12-24). It found the leakage model within 0.002 % of the leakage bench on 12 candidates at tt, the hold SNM within +0.8 % to +2.6 % of the bench on the 12 lowest passing candidates, the write margin of the 24 lowest passing candidates at least 244 mV on the bench at sf_cold and sf_hot, the ranking unchanged when the grid is listed in another order, and missing, truncated and empty fit files refused. It did not run extraction, the mismatch rows or ``sherd confirm``.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CELL-1
     - The model's read SNM is high by up to 37 % and never low by more than 1.6 %. Of the 1064 candidates that the model then passed, 27 read below 100 mV on the bench at ff_hot or fs_hot. PD 0.15/0.13, AX 0.3/0.15, PU 0.15/0.2 clears the 115 mV bar in the model (115.3 mV then, 119.8 mV now) and reads 84.4 mV on the bench at ff_hot. The chosen cell's error is +16.6 % at ff_hot, past the guard band. The model's current is 12 % to 24 % high in the linear region at VDS = 0.1 V to 0.5 V (NMOS 0.2/0.13 at ff_hot), which lowers the stored 0 during a read by 20 mV to 40 mV.
     - high
     - Mended by the short-channel current (review of the short-channel current, below). Measured after the mend on the sweeps of 2026-12-24: the worst current error over the output family of the 414 fits fell from 43.8 % to 11.69 %; the chosen cell's model error against the schematic benches is -0.4 % to +3.9 % on read SNM, -0.6 % to -2.5 % on write margin and -1.5 % to +2.2 % on hold SNM; the model passes none of the 232 grid candidates that read below 100 mV (or give no butterfly of two lobes) on the bench at ff_hot or fs_hot, where the Eq. 1 model passes 36 of them on the same sweeps (the 27 of the review were counted on an earlier fit); the case above now lies within the guard band of the bench. The periphery model's word-line rise went from -24 % to -10 % against ngspice, and a two-NMOS stack from -21 % to +0.3 %. The bench still decides: ``sherd confirm`` fails when a bench figure of the chosen cell misses its row.
     - ``tests/test_cell_bench.py`` (every grid candidate and the chosen cell at every corner against recorded bench figures), ``tests/test_cell.py``, ``tests/test_periphery.py``
   * - CELL-2
     - The model gives access_w_doubled 121.7 mV of read SNM at fs_hot (122.8 mV now), on the passing side of the 100 mV row. The bench gives 97.5 mV on the schematic and the sign-off's fault run 97.23 mV after extraction, so the fault is caught.
     - high
     - The sizing report says that the model only warns on faults and that the sign-off's fault run decides. ``signoff/pending`` takes fault figures from the sign-off only. With the short-channel current the model gives 93.2 mV for the fault of today's cell (PD 0.15/0.13, AX 0.4/0.13) at fs_hot, on the bench's side of the row (schematic bench 89.76 mV).
     - ``tests/test_cell_bench.py`` (the fault's side of its row against the recorded bench), the faults check of the sign-off
   * - CELL-3
     - The model gives pullup_w_tripled 179.6 mV of write margin at sf_cold (179.2 mV now), on the failing side of the 200 mV row. The bench gives 226.7 mV and the sign-off's fault run 227.16 mV, so the fault is not caught. The model's current of the 0.45/0.13 PMOS is 9 % to 25 % high at Q from 0.6 V to 0.9 V at sf_cold.
     - high
     - As CELL-2. A fault figure within 15 % of its limit is reported as undecided. ``signoff/pending`` lists the fault with the sign-off's figure. With the short-channel current the model gives 209.7 mV at sf_cold for the fault of today's cell, on the bench's side of the row (schematic bench 218.52 mV, -4.0 %). The output-family error of the 0.45/0.13 PMOS is 11.33 % at worst (ff_cold, VGS 0.55 V, VDS 50 mV).
     - ``tests/test_cell_bench.py`` (the fault's side of its row against the recorded bench), the faults check of the sign-off
   * - CELL-4
     - The degradation factor switched on at a forward IC above 30, while the fit window is set on the net IC of the measured current. On the 50 mV curves of the narrow devices, whose net IC stays near 15, it acted on 156 to 227 points each and raised the worst 50 mV error from 15.3 % to 35.4 % (NMOS 0.15/0.13 at ss_hot).
     - medium
     - The factor is taken on the net IC, IC_f - IC_r, so it is 1 on every point the fit used.
     - ``tests/test_cell.py`` (no degradation at 50 mV and full gate drive)
   * - CELL-5
     - A fit file whose ff_hot entries were those of ss_cold, or whose every entry claimed 1.1 V and 85 C, sized without complaint, and the fit window in the file was not read.
     - medium
     - ``sherd size cell`` checks each entry's process, temperature, supply and retention level against its corner in the limits file, and the fit window against the tool's.
     - ``tests/test_size.py``
   * - CELL-6
     - A theta of NaN on one device silently refused every candidate with that device, and the run chose another cell and wrote it.
     - medium
     - Every figure of a fit entry must be a finite number in its range, and every hold table must hold its 8 finite points.
     - ``tests/test_size.py``
   * - CELL-7
     - A garbled VTH gave a traceback from the process pool instead of an error line, and a hold table of 7 points was accepted.
     - low
     - The cell model's errors end the command with an error line and exit 1, and hold tables are checked as in CELL-6.
     - ``tests/test_size.py``
   * - CELL-8
     - ``doc/confirm.md`` was written before the model's last figures.
     - low
     - ``make test`` writes the confirmation afresh and the sign-off's rebuilt check compares it with the committed one.
     - the rebuilt check
   * - CELL-9
     - The refusal table said "below its guard-banded bar" for the leakage row, which is a maximum.
     - low
     - The wording follows the row's direction.
     - ``doc/sizing.md``
   * - CELL-10
     - Rounding the leakage to three digits split two cells 0.011 % apart into different ranks while cells 0.1 % apart tied.
     - low
     - Leakages within 1 % of the lowest one left form a group, ordered by area, so the groups are anchored on their lowest member.
     - ``tests/test_size.py`` (equal leakage and unequal area in both orders)
   * - CELL-11
     - The short-channel current misses the 10 % output-family bar at 22 of 414 fits, all at the cold corners (12 at ff_cold, 7 at sf_cold, 2 at fs_cold, 1 at ss_cold), worst 11.69 % (NMOS 0.15/0.13 at fs_cold, VGS 0.6 V, VDS 50 mV). The misses lie near threshold at VDS of 50 mV to 75 mV, where the transfer curve of the short devices at low VDS is shallower than a slope factor that moves only with VDS can follow.
     - medium
     - Open (``signoff/pending`` row ``sizing:gmid_fit:output_family``). Recorded attempts, all on the sweeps of 2026-12-24, counted as fits above the bar: the charge of Eq. 1's interpolation with theta of 0 or more, 174, worst 18.1 %; the exact charge relation with theta free, 146; the EKV 2.6 pinch-off voltage with a gate-dependent n in place of n(VDS), worse on the ss_cold NMOS 0.25/0.13 (15.6 % against 10.6 %); a separate mobility weight on the drain charge, 86, worst 13.78 %; a saturating barrier lowering VDS / (VDS + v0) in place of the square root, worse on seven of the hardest fits; source and drain series resistance solved by substitution, no gain on nine of the hardest at ten times the fit time; a fit on the judged points alone, near 10 % on the hardest seven but weak-inversion currents off by up to 50 % at IC = 0.001, which the hold SNM needs; channel-length modulation as 1 + clm VDS with the body terms fitted on the short-channel current, 22, worst 11.69 %, which is kept.
     - ``sherd fit --check`` in ``make test`` (open row, with a ceiling of 15 %), ``tests/test_fit.py``

Review of the short-channel current
-----------------------------------

The cell and periphery models took their drain current from Eq. 1 with a threshold straight in VDS; they now take it from a charge-based EKV current with barrier lowering, velocity saturation and mobility terms, fitted on an output family swept to VDD, with ``sherd fit --check`` judging it over that family against a bar of our own. One reviewer who had no part in the work was given the issue and the change (the first form, without the channel-length and body terms), and worked the cases below with its own scripts and ngspice operating points of the kit's devices (2026-12-24). It found the current within about 10 % of ngspice from 50 mV to VDD at VBS = 0 on six devices and corners and on four two-device stacks, the worst-case picking right in both gate orders, and the charge's Newton steps within 3e-14. It did not run a clean-clone ``.ci/run``, ``sherd size cell``, ``sherd confirm`` or the bench fixtures' generator.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SC-1
     - ``sherd fit --check`` failed on its own sweeps: 86 of 414 fits above the 10 % bar, and no row in ``signoff/pending`` for them.
     - high
     - The channel-length and body terms brought the misses to 22 (review case CELL-11); they stand in ``signoff/pending`` as ``sizing:gmid_fit:output_family`` with the best figure.
     - ``sherd fit --check`` in ``make test``
   * - SC-2
     - With the open row listed, a 60 % error on every fit passed the check.
     - medium
     - While the row stands, a fit above 15 % still fails, and the row fails once no fit misses the bar.
     - ``tests/test_fit.py`` (12 % open, 15.1 % failing, the row without a miss failing)
   * - SC-3
     - A sweep file cut to the earlier output family (gates to 0.5 V, drains to 0.6 V) was read and checked, and passed 46 of the 86 failing fits.
     - low
     - ``sweep.read`` refuses an output family that does not reach the supply on the gate and on every drain curve.
     - ``tests/test_fit.py`` (both cuts)
   * - SC-4
     - Two strict listed misses of the cell model passed once the model was mended, and the grid's bench file was not committed.
     - high
     - The cases are plain tests now, and the bench files are committed with their generator.
     - ``tests/test_cell.py``, ``tests/test_cell_bench.py``
   * - SC-5
     - The test of the fitted family checked only VTH and n0, and passed with the family 32.9 % off, because its transfer curves came from Eq. 1's interpolation.
     - low
     - Replaced by a fit of curves that the short-channel current itself made, every term in use, recovered to within 0.1 %.
     - ``tests/test_fit.py``
   * - SC-6
     - The short-channel current was fitted at VBS = 0 only and moved by Eq. 3's gamma of the Eq. 1 fit: +13.0 % against ngspice for NMOS 0.2/0.13 at ff_cold, VGS 1.0 V, VDS 0.3 V, VBS -0.6 V, and +12.1 % for PMOS 0.45/0.13 at sf_cold.
     - medium
     - gamma and 2 phiF of the short-channel current are fitted on its own current at reverse body bias, and the check reports the worst body error (13.60 %, a figure without a bar). The same two cases now read +6.1 % and +8.2 % (a throwaway deck through the tests' operating-point helper, 2026-12-24). The linear region at reverse body bias is not swept.
     - ``tests/test_sweep.py`` (VBS = -0.4 V against the device's operating point), ``tests/test_fit.py``
   * - SC-7
     - Below 50 mV, outside the judged span, the current runs low: -17.6 % at VDS = 10 mV for NMOS 0.15/0.13 at sf_cold, VGS 0.5 V, and -11.1 % at 3 mV for PMOS 0.45/0.13 at sf_cold, VGS 1.2 V.
     - medium for the header and clamp
     - Open. Now -16.4 % and -6.7 % (same deck); strong inversion at 10 mV reads -1.2 % (NMOS 0.2/0.13, ff_hot). The header and clamp issue must judge its switches down to a few mV.
     - the datasheet's short-channel section
   * - SC-8
     - The loss comment claimed a nearly linear tail where the loss grows as the fourth power, and a note pointed at a docstring that said nothing of negative theta.
     - low
     - Both comments say what the code does.
     - none
   * - SC-9
     - ``cell.Device.from_fit`` loaded terms whose mobility factor is -0.065 at VGS 1.2 V, VDS 10 mV (theta = drain = -1.2, VTH 0.2 V), and gave a negative current.
     - low
     - The fit and the cell model both refuse terms out of their bounds or with a mobility factor below 0.1 anywhere inside the supply.
     - ``tests/test_cell.py``, ``tests/test_fit.py``

Review of the compact bitcell, the data-retention voltage and our rule checks
-----------------------------------------------------------------------------

The bitcell was redrawn as a thin cell, the ``drv`` bench was added and ``rules/check.py`` measures LU.b and the wide-metal spacing. One reviewer who had no part in the work was given the issue, the project's rules for checks and a description of the change, and worked the cases below with its own scripts and runs (2026-12-24, at d7f59d9). It found the nominal cell, both fault sizes and 102 of 112 grid sizes clean in the kit's deck, seven 3 by 3 mirrored arrays clean, 14 sizes matching in LVS, every grid size drawn inside its pitch, and the nine drv figures and the 40-sample figure at tt equal to the datasheet's. It did not run a full sign-off, the fault flows, ``sherd size cell``, LVS of an array, or mismatch at corners other than tt, ss_cold and sf_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R8-1
     - Every grid candidate with PU 0.2 um and PD and AX at most 0.3 um (432 of 1296) drew the n-well tie's Metal1 0.177 um from the turned half's word-line pad, an M1.b error, and the sizing still scored them by area.
     - medium
     - The cell widens until that Metal1 space is met.
     - ``tests/test_layout.py`` (the space over the whole grid), and the kit's deck run by hand on PU 0.2, 0.23 and 0.45 um at PD 0.15 and 0.3 um, all clean
   * - R8-2
     - A cell width that is an odd multiple of 5 nm (PU 0.23 um) put the Metal4 strap off the grid and crashed the script, while ``Cell`` still gave an area.
     - low
     - The width is rounded up to 10 nm.
     - ``tests/test_layout.py``
   * - R8-3
     - 27 of 40 mismatch samples at ss_cold failed on a curve that rose by more than the SNM code's slack at 25 mV to 105 mV, below their first closed level, and gmin of 1e-17 or 1e-19 S made the nominal ss_cold sweep fail the same way.
     - medium
     - Levels below the first closed one that the SNM code refuses are printed as notes, because they can't move the figure. At or above it they still fail the sweep.
     - ``tests/test_drv.py`` (a refused level below and above the first closure)
   * - R8-4
     - A lost solution from lobes of 7 % of the supply passed, while genuine sweeps reach at most 3.4 % at their last open level.
     - low
     - The collapse bound is 5 thresholds.
     - ``tests/test_drv.py`` (4.99 % and 5.01 %)
   * - R8-5
     - A sweep of only 100 mV and 95 mV, and a file whose garbled first row had no header, gave a figure.
     - low
     - The post script checks the top level against the retention rail (SIGNOFF_VRET), and a first line is taken as the header only when it holds no number.
     - ``tests/test_drv.py``
   * - R8-6
     - A neighbour 0.2 um and 0.205 um from a 0.5 um Metal1 line in turn, in pieces of 0.6 um over 3 um, passed M1.e in our script (and in the kit's deck).
     - medium
     - The stretches that the pairs face on one wide edge are joined before the run is judged.
     - ``tests/test_rules.py`` (jogged neighbour over 3 um and over 1 um)
   * - R8-7
     - p+ under PWell:block counted as a substrate tie, where the kit's deck flags the N+ beside it.
     - low
     - Ties leave out PWell:block, and N+ leaves out nSD:block, as in the kit.
     - ``tests/test_rules.py``
   * - R8-8
     - ``make rules`` passed with only an unrelated GDS under build/gds.
     - low
     - The target names the GDS of every cell that ``make layouts`` draws, and a missing one fails.
     - ``make rules`` with the bitcell's GDS moved away, run by hand (exit 2, "does not exist")

Review of the power switches and the decap
------------------------------------------

The plan's power control held a header, a clamp and their driver. ``sherd size power`` found on the load of the schematic array (peaks of 0.71 mA to 1.06 mA in the first nanosecond of the precharge after a write, on 0.14 pF of rail) that a header meeting the droop alone needs about 34 um at L = 0.13 um, and that such a header leaks more than the array at ss_hot, where a 2/0.13 finger leaks 0.61 nA, mostly through its junction, against the array's 4.35 nA. The change adds a MOS decap to ``sherd_power``: sg13_lv_nmos fingers of 2/2 um with the gate on VDDA, sized with the header. One reviewer who had no part in the work was given the plan, the specification, the earlier review cases and a description of the change with its figures (2026-12-24), and worked the cases below with schematic decks of its own on the kit's models. It modelled the load as exponential bursts from the described peaks and charges, because it had no array netlist. It found the decap's capacitance near 0.5 V still 0.87 to 0.90 of that near 1.2 V, VRET sourcing current at every hot corner with two header fingers, the clamp's drop at ff_hot 0.10 mV to 0.29 mV, the halved header waking in 3.5 ns to 5.9 ns, and no path from VRET into VDD at power-up beyond 5.8 nA of leakage at ff_hot. It did not check the break-before-make driver, mismatch on the clamp, a PMOS decap's well leakage, layout or extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P10-1
     - With 1 pF of decap the droop is set by the burst's charge over the rail's capacitance: 50 fC on 1.14 pF is 43.9 mV before any drop across the header, above the 43.5 mV of the guard band. The reviewer's bursts gave 45.2 mV at tt and 49.0 mV at ss_hot, and 52.3 mV at 1.32 V at ss_hot and ff_hot.
     - high
     - The sizing measures the load at all four corners of the ``active_droop`` row and picks the smallest decap with which a header meets both the droop and the leakage bound: 20 fingers (0.975 pF near VDD) with a header of 4 x 2/0.13. Through the kit's header the measured load dips the rail 37.1 mV to 39.2 mV at those corners. The droop at 1.32 V is left to the crossing study.
     - The droop table of ``doc/power_study.md`` (ngspice against EKV). ``study:crossings`` in ``signoff/pending``.
   * - P10-2
     - The decap's gate leakage at 0.5 V matches the array's at tt (0.41 nA against 0.36 nA for 64 cells) and is 42 times it at ss_cold, so the retention current is no longer the cells' sum.
     - medium
     - Kept, with its figure. The retention current has no limit in the specification (``retention_current`` is a stretch row), and at the hot corners, where the current is large, the decap adds 1 % or less. A thick-oxide decap needs about 230 um2 and loses most of its capacitance near 0.5 V; an lv PMOS decap leaks 2.3 times less but brings a well on VDDA. The decap is part of the rail's current in the study's retention table.
     - The retention table of ``doc/power_study.md``. The macro bench's ``retention_na`` check against a DC operating point must take in the decap.
   * - P10-3
     - Each entry into retention sends the rail's charge, 0.78 pC to 0.92 pC with the decap against 0.1 pC before, from VDDA into VRET. A VRET regulator that can only source, with 20 pF on it, rises 40 mV and the rail ends near 540 mV.
     - medium
     - The datasheet states what VRET must take: the rail's charge at each entry, so at least 40 pF of decoupling on VRET for a rise of at most 20 mV, or a regulator that sinks. The benches keep an ideal VRET.
     - The power section of ``doc/datasheet.md``; not simulated with a source-only VRET.
   * - P10-4
     - At ss_cold and 1.08 V the clamp works in weak inversion, where its current does not scale with width: 4 um as one finger settles in 115 ns, as two fingers of 2 um in 168 ns.
     - low
     - The sizing takes each clamp finger's current from the fit of that finger width (1/0.13 um) and counts fingers as drawn.
     - The ``power_settle`` row (at most 150 ns at ss_cold and 1.08 V, after extraction) and the settling table of ``doc/power_study.md`` (120.6 ns on the schematic array).
   * - P10-5
     - The change's wake figure of about 10 ns at ss_cold was wrong: the rail reaches VDD - 50 mV in 2.0 ns to 2.7 ns over the macro corners.
     - low
     - The figure was dropped; the study gives 1.5 ns to 2.7 ns without reads, and the wake prediction stays open until the macro bench exists.
     - ``sizing:wake_prediction`` in ``signoff/pending``.
   * - P10-6
     - The fit holds only current, so nothing gave the decap's capacitance; the decap's length was open, and with the kit's non-quasi-static model a 10 um long decap keeps only 0.47 of 1.27 pF at 1 GHz.
     - low
     - ``sherd size power`` measures a decap finger in ngspice at each corner, charge over a ramp up and down from VRET to VDD (the mean leaves the gate's leakage out), and its length is fixed at 2 um. The macro's extracted rail will include the decap, which the wake prediction must not count twice.
     - ``tests/test_array.py`` (the decap's capacitance near VDD against the device's own cgg, within 10 %)

Review of the macro's schematic and its bench
---------------------------------------------

The macro's netlist, its input gating and the ``array_wake`` bench were built with two departures from the plan: the gating of P9-1 is a subcircuit ``sherd_gating`` in the macro's netlist, not a part of ``sherd_power``, and the bench runs outside CI (``signoff/macro.toml``), because one run of the 1.2 us sequence took 7 to 9 minutes on one thread. One reviewer who had no part in the work was given the plan's sections on the macro, the sequencer, the benches and the CI budget, the earlier review cases, and the change (2026-12-24), and worked it by reading and with Python checks of ``sherd.wake`` on traces of its own; it did not run the bench. It found the gating right in retention (every control that reaches VDDA at its retention level, and no channel from VDD to VDDA but the header), the wiring of the macro and the bench right, and the figures right on its traces but for the droop case below. It did not check the real traces, the run times or mismatch.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M11-1
     - The sequencer holds every input still in the dwell, so no run shows the gating at work: a gating that left ADDR and DIN ungated passes every row of the bench.
     - medium
     - The gating's logic is checked on its own in CI, every output at both SLEEP levels and both input levels. A dwell with the inputs cycling is not run yet (closing note).
     - ``tests/test_netlist.py`` (the gating on the kit at tt)
   * - M11-2
     - The comparison of the dwell's current with a DC point mixed the sums: at ss_hot and ff_hot the gating's leakage was already in the DC figure quoted.
     - medium
     - The text gives each part and the sum: 2.20 nA, 11.6 nA and 579 nA against the bench's 4.74 nA, 14.3 nA and 574 nA.
     - The "Macro bench" section of ``doc/sram8x8.md``
   * - M11-3
     - The bench's 1 GHz clock has 20 ps edges, which put breakpoints in every nanosecond and keep the step far below 1 ns through the dwell; this may be much of the run time that keeps the bench out of CI.
     - medium
     - Not mended yet: the run must be timed again with slower clock edges before the bench's place in CI is settled (closing note).
     - none
   * - M11-4
     - With the bench outside CI, no CI run simulates the macro: a netlist change that breaks the wake passes CI. The CI times behind the departure were taken with other runs on the machine.
     - medium
     - The rows stay in ``signoff/pending`` with the reason, the schematic figures of the four corners are in ``doc/sram8x8.md``, and the departure is recorded here. A single corner in CI is still to be weighed once M11-3 is timed.
     - ``signoff/pending``
   * - M11-5
     - The hold time after WLE falls is not printed by the bench; the stray count only checks a fixed 2 ns window, and WLE_N now drives eight rows from one gate.
     - low
     - Not mended yet (closing note).
     - none
   * - M11-6
     - The droop counted time outside the active cycles, before the first cycle and after the last: a 60 mV dip there read as 60 mV.
     - low
     - The active span runs from the first cycle's start to the end of the last read's cycle.
     - ``tests/test_wake.py`` (a dip after the last read)
   * - M11-7
     - The doc's reading of the traces gave edges 7.98 ns apart against a figure of 8.03 ns.
     - low
     - The reading now names the first sequence's edges (8.00 ns) and says the figure is the second sequence's.
     - ``doc/sram8x8.md``
   * - M11-8
     - The inverter that makes not SLEEP drives fourteen gates, not eight at most.
     - low
     - The text says so.
     - ``doc/sram8x8.md``
   * - M11-9
     - P9-1 above still says ``sherd_power`` gates the inputs, and the doc said the post-processing reads the sequencer's extra outputs, which it does not.
     - low
     - The gating now sits in ``sherd_gating`` (this section), and the doc says the extra outputs are not used yet.
     - ``doc/sram8x8.md``
   * - M11-10
     - The worst case of review case R3-3, the header's leakage at sf_hot and 1.32 V, is never run on the macro.
     - low
     - Not run yet: the header study's table gives VRET sourcing 11.8 nA there on the schematic array (closing note).
     - ``doc/power_study.md``
