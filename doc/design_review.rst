Design review
=============

The plan was reviewed against the specification before design work began. Each finding below
gives the failing case, its severity, the fix (as built, or planned where the part does not exist
yet) and the test or run that covers it. A finding marked "not yet covered" has no test or run in
the project today and stays on the pending list until it has one.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - In lock at N = 23 a request for 24 holds the phase error above 1 ns for 0.4 to 0.8 µs, so a
       plain loss-of-lock rule fires and starts a search, gating the clock for about 23 µs.
     - high
     - Planned in the logic: from the N load the lock detector stays in acquiring, with loss and its
       sticky flag blanked until lock re-qualifies or 4 µs pass. The monitor drops the window in
       flight at an N or P change.
     - Not yet covered (logic and model not built).
   * - F2
     - At N = 12 and the lowest K/f a 128-cycle count gives the gain to only ±14 to 21 %, and after
       an in-band step with the code carried over fc falls to 0.8 MHz or rises to 4.25 MHz.
     - high
     - Planned in the logic: v1 and v2 at the window's 10 % guard, 192-cycle gain counts, gain as
       the local slope at the predicted lock voltage, code recomputed at every in-band retune.
     - Not yet covered (calibration sweep needs the model).
   * - F3
     - p launched on the reference edge reaches the divider at the division boundary, so one cycle
       can divide by any ratio from 16 to 31.
     - high
     - Built: ``lt_mmd`` captures p and ext once a division cycle, N − 8 ring periods after the
       boundary (7.1 to 7.5 ns at N = 12, 13.7 to 14.1 ns at N = 24, in lock), so a word launched on
       the reference's rising edge, or up to 6 ns after it, gives one cycle of the old N and then the new N.
     - ``mmd_reload`` deck in the ``blocks`` bench (row divider_reload): 36 steps including 23 ↔ 24,
       15 ↔ 16 and 12 ↔ 24, launched around the boundary with up to 100 ps of bit skew.
   * - F4
     - A gate edge launched on the reference lands in the clock gate's latch window at some
       condition, so a shortened pulse reaches the tile.
     - high
     - Built: ``lt_clkbuf`` retimes gate through two flops on the falling edge of its input before
       the low-phase latch, and clr holds the output low.
     - ``clkbuf_gate`` deck in the ``blocks`` bench (row gate_glitch), with a power-up case.
   * - F5
     - The whole transistor loop was estimated at 8 to 39 minutes a corner, and the two-run form
       kept too few transistor cycles for the spur and the agreement rows.
     - high
     - Preset band, code, control voltage and filter state; spur from the last 40 settled cycles;
       deck speed timed on a 200 ns slice before the run length was fixed.
     - Timed slice at tt and ss in the loop's design note; bench wall times in every run's log.
   * - F6
     - The force path from a 22 kΩ ladder tap settles the 23.7 pF filter in 7 to 8 µs, pushing cold
       start past 30 µs.
     - medium
     - Built: ``lt_bias`` drives frc_v from a low-impedance source, at most 5 kΩ at ss.
     - ``bias_force`` deck in the ``blocks`` bench (figure force_settle_us). The cold-start row
       needs the model and is not yet covered.
   * - F7
     - Locked cold, the tile heats and the ring slows 8 to 12 %, so a request predicted in band
       needs a control voltage outside the window.
     - medium
     - Built: ``lt_vwin`` compares vctrl with the guard taps. The re-band flag and the gated
       re-search are planned in the logic.
     - ``vwin`` deck (threshold error). The model case is not yet covered.
   * - F8
     - At ff band 0 reaches about 2.4 GHz, so an N outside 12..24 locks with no flag, and counters
       sized for lock wrap at fast bands.
     - medium
     - Planned in the logic: the register takes N = 12..24 only, counters saturate.
     - Not yet covered (logic not built).
   * - F9
     - A stuck force or dead ring gives a gain count difference near zero, which divides by zero,
       and no lock timeout exists.
     - medium
     - Planned in the logic: counts checked before dividing, 10 µs lock timeout, both raising
       "calibration failed".
     - Not yet covered (logic not built).
   * - F10
     - Dividers sized from the fast corner manage only 1.0 to 1.25 GHz at ss, below the 1.31 GHz
       that the gain count at v2 needs.
     - medium
     - Built: MMD, post-divider and retime flop sized for 1.56 GHz and the prescaler for 1.2 times
       the fastest band, at every corner, with the real next stage as load.
     - ``div_speed`` deck in the ``blocks`` bench (rows divider_speed, prescaler_speed).
   * - F11
     - Four model cases trim at most three (N, band) pairs, and a Python copy of the trim would never
       test the RTL's rounding.
     - medium
     - Planned: a model calibration sweep over every N and holding band, written by the real logic
       and read by the budget.
     - Not yet covered (model not built).
   * - F12
     - Mismatch run only at tt misses the pump's least headroom at ss and vhi.
     - medium
     - 30 fixed-seed samples at every corner.
     - ``pfdcp`` bench (row static_phase_error).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The logic launches p and ext on the reference's falling edge, which is where the divider
       captures them, so with bit skew one cycle of a 15 to 16 step can divide by 23.
     - high
     - p and ext are to be launched on the reference's rising edge. Every bit must then change between
       0.2 ns after one capture edge and 0.3 ns before the next, which a launch within 6 ns of the
       rising edge meets at every N. The rule stands in the logic's pending entry.
     - ``mmd_reload`` covers the divider side, with launches around the boundary. The launch from the
       real logic is not yet covered (logic not built).
   * - R2
     - With unequal gain above and below vmid, a correct band choice can lock above v2, so the
       re-band rule starts a search that picks the same band again, for ever.
     - medium
     - Planned: re-band trips at vlo and vhi, and v1 and v2 only admit retunes. The model is to
       assert that no search follows lock under constant conditions.
     - Not yet covered (logic and model not built).
   * - R3
     - Changing N and P together (600 MHz at N = 24, P = 2 to 1 GHz at N = 20, P = 1) overclocks the
       tile at 1.2 GHz while the ring slows.
     - medium
     - Planned: N and P are one request. The larger of the old and new P is used while N changes,
       and a smaller P is applied only after lock.
     - Not yet covered (logic and model not built).
   * - R4
     - No cell measures the phase window, so a loop slipping 1 % at its control limit re-qualifies
       lock every 16 cycles.
     - medium
     - Planned: a transistor phase-window cell latching, each reference cycle, whether up or dn
       was high for more than about 1 ns, read by the lock detector and modelled.
     - Not yet covered (cell not built).
