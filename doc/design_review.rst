Design review
=============

The plan was reviewed against the specification before design work began, read again, and the
first closed loop was reviewed as a design. Each finding below gives the failing case, its severity,
the fix as built, and the test or run that covers it. A finding marked "not yet covered" has no test
or run in the project today and stays on the pending list until it has one. Model cases are those of
``model/tb_cases.sv``, run by the ``blocks`` bench at every corner on that corner's tables and by the
``logic`` bench on the typical tables. Until the lock of the crossing corners only the ``logic`` bench judged
them, through row logic_failures on the typical tables, while the ``blocks`` bench printed their failures as
``model_failures`` and no row read it. Row model_cases now reads ``blocks.model_failures`` at every corner
(design review D26), so a case said below to run "at every corner" is judged there by that row.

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
     - Built in ``lt_lock`` and ``lt_seq``: from the N load loss and its sticky flag are blanked until
       lock re-qualifies or 4 µs pass, and then declared only if the frequency count is out of window.
       The monitor restarts its window after any request.
     - Model cases inband_23_24 and inband_24_20 (row relock), jump (loss within 1 µs) and
       pump_stuck (timeout into a search).
   * - F2
     - At N = 12 and the lowest K/f a 128-cycle count gives the gain to only ±14 to 21 %, and after
       an in-band step with the code carried over fc falls to 0.8 MHz or rises to 4.25 MHz.
     - high
     - Built in ``lt_search`` and ``lt_trim``: 192-cycle counts at v1 and v2, gain as the local slope
       at the predicted lock voltage, code rounded and recomputed at every in-band retune.
     - The model's calibration sweep (every N, every holding band, three count phases) read by
       ``budget/loop.py`` (rows bw_min, bw_max, phase_margin); model case relock_13_12. The planted
       fault ``r2_half_length`` (the filter's R2 drawn at half its length) fails row bw_min.
   * - F3
     - p launched on the reference edge reaches the divider at the division boundary, so one cycle
       can divide by any ratio from 16 to 31.
     - high
     - Built: ``lt_mmd`` captures p and ext once a division cycle, N − 8 ring periods after the
       boundary (7.1 to 7.5 ns at N = 12, 13.7 to 14.1 ns at N = 24, in lock), so a word launched on
       the reference's rising edge, or up to 6 ns after it, gives one cycle of the old N and then the new N.
     - ``mmd_reload`` deck in the ``blocks`` bench (row divider_reload): 36 steps including 23 ↔ 24,
       15 ↔ 16 and 12 ↔ 24, launched around the boundary with up to 100 ps of bit skew. The logic
       launches p and ext from flops on clk_ref's rising edge (``lt_ctrl``).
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
     - ``bias_force`` deck in the ``blocks`` bench (figure force_settle_us), whose figure the
       model's filter takes; model case cold_start (row cold_start).
   * - F7
     - Locked cold, the tile heats and the ring slows 8 to 12 %, so a request predicted in band
       needs a control voltage outside the window.
     - medium
     - Built: ``lt_vwin`` compares vctrl with all four taps, and ``lt_seq`` raises re-band and a
       maskable gated re-search when vctrl stays beyond vlo or vhi for 64 cycles in lock.
     - ``vwin`` deck in the ``blocks`` bench (threshold error); model case slowed (ring slowed 10 %
       in steps while locked, at most one re-band).
   * - F8
     - At ff band 0 reaches about 2.4 GHz, so an N outside 12..24 locks with no flag, and counters
       sized for lock wrap at fast bands.
     - medium
     - Built in ``lt_regs`` and ``lt_count``: TARGET takes N = 12..24 and P = 1, 2, 4 only, and the
       counters saturate.
     - Model cases refused (N = 11, 25, P = 3) and no_band (cut table); ``tb_regs`` and ``tb_count``
       unit testbenches (row logic_failures).
   * - F9
     - A stuck force or dead ring gives a gain count difference near zero, which divides by zero,
       and no lock timeout exists.
     - medium
     - Built in ``lt_search`` and ``lt_seq``: counts checked before any division, a counter
       handshake timeout, and a 10 µs lock timeout, each raising cal_fail.
     - Model cases ring16_stuck, gain_zero, gain_negative and no_lock, in Icarus and Verilator;
       the Icarus reset test (rows logic_failures, logic_reset).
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
     - Built: the model's calibration sweep runs the real logic through the band override.
     - Calibration sweep read by ``budget/loop.py``; the planted fault ``trim_truncate`` (rounding
       replaced by truncation) fails row logic_failures through the ``tb_trim`` unit testbench.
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
     - p and ext are launched from flops on the reference's rising edge, so every bit changes between
       0.2 ns after one capture edge and 0.3 ns before the next at every N.
     - ``mmd_reload`` covers the divider side, with launches around the boundary. The launch timing
       of the real logic is by construction (every output is a flop on clk_ref) and is not
       simulated against the transistor divider.
   * - R2
     - With unequal gain above and below vmid, a correct band choice can lock above v2, so the
       re-band rule starts a search that picks the same band again, for ever.
     - medium
     - Built: re-band trips at vlo and vhi, and v1 and v2 only admit retunes.
     - Model cases locked_100us (no search in 100 µs at N = 24) and above_v2.
   * - R3
     - Changing N and P together (600 MHz at N = 24, P = 2 to 1 GHz at N = 20, P = 1) overclocks the
       tile at 1.2 GHz while the ring slows.
     - medium
     - Built in ``lt_dvfs``: N and P are one request, the larger P is used while N changes, a smaller
       P only after lock, and P = 2 is held while N rises at P = 1.
     - Model case np_together (the tile's clock never above the higher target).
   * - R4
     - No cell measures the phase window, so a loop slipping 1 % at its control limit re-qualifies
       lock every 16 cycles.
     - medium
     - Built: ``lt_phwin`` latches, each reference cycle, whether up or dn was high for more than
       about 1 ns; ``lt_lock`` needs it quiet.
     - ``phwin`` deck in the ``blocks`` bench (threshold, false flags, a 1 % slip); model case slip
       (never reads locked).

Review of the first closed loop
-------------------------------

The first closed loop (every block as first-cut transistors, two-run loop locked at tt, ss and ff) was
read as a design, with the slow corner's band table from a whole sign-off run. These findings, and the
four from the following reading of the changed plan (D9 to D12), stand after checking.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The window ladder hangs from vdd, so at ss (1.71 V) v2 is 1.074 V and vhi 1.139 V, while the
       benches swept a fixed 0.50 to 1.20 V. Band 0 then held 1.2 GHz only above v2 at ss, where a
       re-band rule at v1 and v2 would search for ever.
     - high
     - Benches take the window from an ``lt_bias`` instance at the corner's own supply, and the range
       rows are judged over vlo..vhi there. ``lt_vwin`` compares vctrl with all four taps: vlo and vhi
       trip re-band, v1 and v2 only admit retunes. The ring is re-centred so that band 0 holds 1.2 GHz
       inside [v1, v2] at ss.
     - ``ring_band`` in the ``blocks`` bench (rows ring_low, ring_high, band_overlap; figure
       ring_band0_v2_mhz); ``vwin``; model case locked_100us, 100 µs of lock at N = 24 (row model_cases at
       every corner, row logic_failures on the typical tables).
   * - D2
     - The divider's swallow path never ran at speed (N = 12, 16 and 24 only) and the speed was
       stepped in coarse steps, so ss read exactly the limit. Ratio errors in ``mmd_delay`` were
       printed but not judged.
     - high
     - Divider speed found to 1 % at N = 12, 13, 15, 16, 23 and 24, the post-divider and the
       prescaler; any ratio error in a divider deck fails the ``blocks`` bench.
     - ``div_speed`` and ``mmd_delay`` in the ``blocks`` bench (rows divider_speed, prescaler_speed,
       divider_delay_spread, divider_reload).
   * - D3
     - A band that never starts was written as 0 MHz, so the table's minimum passed "at most 600 MHz".
     - medium
     - A point that does not oscillate fails the bench.
     - ``test_band_table_with_a_dead_point_fails`` (unit test); row ring_low.
   * - D4
     - The pump table came from an ideal 10 µA iref while ``lt_bias`` gives 8.0 µA at ss and
       12.5 µA at ff, so the model's loop gain would be 25 % high at ss and 20 % low at ff.
     - medium
     - ``cp_current``, ``pfdcp`` and ``pfd_reset`` take iref from an ``lt_bias`` instance.
     - ``cp_current`` in the ``blocks`` bench (pump table); rows bw_min, bw_max, model_agreement. The
       planted fault ``cp_leg3_short`` (the code-3 sink leg and its replica at the code-2 size), which
       failed row bw_min, was removed to keep the fault reruns short (D13).
   * - D5
     - ``lt_postdiv``'s select and clear latches are dynamic and close on an edge tied to the ring while
       sel comes from the clk_ref domain.
     - medium
     - Built: sel and clr pass through static first latches that close on the /4 toggle's falling
       edge, 1.5 ring periods before the static window latches open, and clr clears both at once. The
       logic sends sel as a thermometer code (11 for ÷4), so that no P step taken apart by the two
       latches divides faster than both its ends.
     - ``postdiv_select`` in the ``blocks`` bench: sel stepped across the first latches' closing edge in
       2 ps steps at every corner, into ``lt_clkbuf`` and 200 fF. Its narrowest pulse enters row
       gate_glitch with that of ``clkbuf_gate``: 49.39, 47.32 and 47.84 % (tt, ss, ff, schematic,
       the same in ``signoff sim``, ``make blocks`` and the clean-clone CI run of c6aa19e), where a scratch copy of the deck on the former cell gave
       22.9 % at ss and 14.1 % at ff (``doc/notes/lt_mmd.md``).
   * - D6
     - The switched-off bank capacitors' bottom plates floated, so the ring ran about 1 % faster after
       1 µs than in the first 25 ns where every table point was taken.
     - high
     - Every off plate is held at a defined level through a small device while its bit is off, and
       table points are taken after the ring has settled.
     - ``ring_drift`` in the ``blocks`` bench (figure ring_drift_pct, at most 0.05 %).
   * - D7
     - The transistor run started 9 to 22 mV off the settling run's control voltage, 0.1 to 0.2 %
       fast, and was still slewing at the end.
     - medium
     - The bank plates are held (D6). The loop bench's single ring points run at the transistor
       deck's 16 ps step, at which the ring is 0.1 % slower than at 8 ps; the ring's bias filter is
       held at its dc value until the run starts, because at ff the core's operating point falls back
       to a transient op; the pump is enabled half a cycle after the arm, so a dn latched before it
       does not reach the pump. The run now drifts 1.1 to 3.6 ps a cycle before the step.
     - ``loop`` bench (figure start_drift_ps_per_cycle, row model_agreement); the loop note.
   * - D8
     - An extracted ring runs at 0.45 to 0.8 of its bare schematic, and the ring's top at ss was
       1218 MHz at vhi before extraction. ``lt_bias`` gave 20 % less current at ss.
     - high
     - The ring is drawn (``layout/ring.py``) and every bench simulates its extracted netlist. The
       first drawing ran at 0.43 of the bare schematic in band 0; the design loop (drawn, extracted,
       measured and resized in five steps, in the ring's note) shortened the ring nodes and the bank
       plates in the layout, made the starvers about three times their diodes, doubled the bank and its
       switches, and moved a fifth of the bias sum from the fixed part to the control part to restore
       K/f. The extracted ring runs at 0.51 to 0.96 of its bare schematic (0.51 to 0.57 in band 0).
       Band 0 holds 1.2 GHz inside [v1, v2] at ss with 17 % to spare (1404 MHz at v2), and band 15
       reaches 563 MHz at vlo at ff.
     - ``signoff/lithe-tile-ring.toml`` (DRC, LVS, row ring_high_drawn at tt, ss and ff); rows
       ring_high, ring_low, band_overlap and prescaler_speed on the extracted ring in the ``blocks``
       bench; ``benches/ring_compare.py`` for the ratio to the bare schematic. The planted layout fault
       ``starver_gate_contact`` (stage 2's pfet starver drawn without its gate contact) fails LVS.
   * - D9
     - The in-band rule also asked the guard to read inside [v1, v2], so a lock between v2 and vhi, or
       a ring that had slowed since calibration, refused every in-band retune.
     - high
     - Admission on the predicted lock voltage alone; the guard only checks that the present lock
       voltage lies where the calibration predicts. Where the two disagree, ``lt_trim`` scales the new
       target as if lock sat at the trip point on the guard's side.
     - Model cases above_v2 (24 → 20 locked above v2) and slowed_23_24 (23 → 24 after the ring has
       slowed 10 %), at every corner (row model_cases); ``tb_trim`` and ``tb_ctrl`` unit testbenches (row
       logic_failures).
   * - D10
     - A second request during relock is captured while p is moving, so one cycle divides by 16 to 31.
     - high
     - A new N is loaded only while lock reads locked; a request during relock waits.
     - Model case: requests 1 µs apart during relock (row logic_failures).
   * - D11
     - A cross-band request outlasts the monitor's window, so a whole window counts trial bands and the
       monitor flags a step that firmware asked for.
     - medium
     - The monitor restarts its window when lock qualifies after any request, search or gate, and never
       flags a window that overlaps one.
     - Model case: cross-band 16 → 24 with the monitor on (row monitor_flag).
   * - D12
     - The widest admitted in-band step may slip the loop for 2 to 3 µs, so lock may not re-qualify
       within the 4 µs blanking.
     - medium
     - At the end of the blanking loss is declared only if the frequency count is out of window.
     - Model cases: the widest admitted step each way (row relock).

Review of the drawn ring and the logic
--------------------------------------

The design with the drawn ring in every bench, the control logic and the real-number models was read as a
design, with a whole sign-off run on a clean clone and DVFS sequences that the project's own cases did not
hold, run on the models and logic at tt, ss and ff. These findings stand after checking.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D13
     - The deck runner kept every ngspice run in a cache keyed by a hash that left out the paths a deck
       includes, so the loop and blocks benches could take each other's results at one corner, and a
       planted circuit fault reran only the decks its patch reached.
     - high
     - Built: ``benches/ltsim.py`` runs ngspice on every call and keeps nothing, and takes a deck's
       figures from the ``figures.txt`` the deck writes, never from its ``meas`` lines. The blocks bench
       measures the tables first and runs the model and budget while the long sweeps run beside them;
       the loop bench measures its own band row, pump, divider delay, detector and filter. The ring's
       drift run binds no row and left CI (``make reported``). The circuit faults are
       ``r2_half_length`` (a model row, bench ``blocks``) and ``pbias_diode_size`` (the drawn ring's
       own deck bench). Not built: the model's rows and the long sweeps in separate benches, because
       the locked rows read both from bench ``blocks`` and ``signoff`` refuses two benches of one name,
       so ``r2_half_length``'s rerun still runs the long sweeps at three corners. The decks were cut
       instead (divider speed, reload, the ISF run, the model's build), and no slip was found that
       moves the jitter row, the one model row that binds at a single corner. CI meets its 30 minutes
       but takes 91 % of the reference's CPU time and 24 % for the fault reruns
       (``doc/notes/ci_time.md``, pending row ci-budget).
     - Unit tests ``test_run_deck_reads_the_figures_file_and_not_the_measure_lines``,
       ``test_run_deck_runs_again_every_time``; CI on a clean clone, whose fault logs show each
       fault's whole bench run.
   * - D14
     - The logic bench and the trim fault ran on typical tables written before the ring was drawn, 8 to
       10 % slower in band 0 than the drawn ring.
     - high
     - ``tests/cases/tables_tt`` regenerated from the blocks bench at tt on the drawn ring. Each table's
       first line names the sha256 digest of the sources that made it (``benches/tables_digest.py``: the
       cells, the layout script, ``benches/blocks.py`` and the decks that write the tables), and
       ``make cases`` stops when a source is newer than the tables.
     - ``tests/test_tables_digest.py`` (fails when the committed tables name another digest than the
       sources in the tree); the ``logic`` bench on the new tables (row logic_failures).
   * - D15
     - The step model that the agreement row compares with the transistors is built from the loop bench's
       own refined curve and run at the preset code, while the bandwidth and margin rows read the window
       tables with the code that ``lt_trim`` gives.
     - medium
     - Built: the loop bench measures its band's row of the window table (the seven window points),
       writes a step table in the blocks bench's format, and takes the code from ``model/run.py
       --trim``, which runs the real ``lt_count``, ``lt_regs`` and ``lt_trim`` on the counts a cold start
       takes at v1, vmid and v2. The transistors run at that code, and the step model runs on the step
       table at that code, in lock at its own lock voltage on the seven points.
     - Row model_agreement at every corner; ``tests/test_model_trim.py`` (the code equals the model
       calibration's at N = 24 on the typical tables).
   * - D16
     - ``lpf_ac.sp`` loads vctrl with 30 fF where the ring's control input and ``lt_vwin`` measure 41 to
       139 fF, so the fitted third pole sits about 20 % high and the margin reads 0.3 to 0.6° high.
     - low
     - Built: ``lpf_ac.sp`` loads vctrl with the drawn ring's control input and ``lt_vwin`` on taps from
       an ``lt_bias`` instance at the corner's supply, at v1, where the gates are heaviest inside
       [v1, v2]. On the former filter the margin then read 0.5 to 1° lower than with 30 fF.
     - Rows bw_min and phase_margin (the blocks bench's filter fit); the filter's note.
   * - D17
     - With reband_mask set, a re-band trip in the cycle that ``lt_dvfs`` decided in band dropped the
       decision after N had moved, so lock was lost and a gated search followed.
     - medium
     - Built in ``lt_seq``: a decision of ``lt_dvfs`` takes priority over a trip, and a trip that comes
       while a request is being decided is not acted on; a trip that persists comes again 64 cycles
       after the next lock.
     - ``tb_ctrl``: masked trips against in-band steps, with the request swept over 17 offsets so that
       a trip meets a decision in the same cycle (counted, and required at least once); no gated cycle,
       no loss of lock (row logic_failures).
   * - D18
     - Locked at N = 24 at tt, a request for N = 12 changed p and ext one cycle before the gate fell and
       started the search with the force still at v2, so the tile saw one cycle at 1214 MHz (1233 MHz
       at ff). Re-band and loss of lock took the same path.
     - high
     - Built in ``lt_seq``, ``lt_dvfs`` and ``lt_search``: a cross-band decision, a re-band, a loss of
       lock and a halt under the override first close the gate (state 9); the force rises two cycles and
       a cross-band N three cycles after the gate has fallen, and the force waits at vmid whenever the
       search is idle, so every search starts there.
     - Model case gate_first at every corner (24 → 12, 12 → 24, then a re-band), and in every model case
       a check at every reference cycle that N, band and the force move only behind a gate closed for a
       whole cycle (N also in an admitted in-band retune), that every search starts at vmid, and that
       the tile's clock stays under the higher of the old and new targets and 1.2 GHz by 0.1 %
       (row model_cases at every corner, row logic_failures on the typical tables).
   * - D19
     - A cold start to N = 16 with N = 24 requested during the search ungated at 800 MHz, ran 31 cycles
       at the stale target, changed sel with the gate open and calibrated again: 1.2 GHz came 49 µs after
       the request.
     - high
     - Built in ``lt_seq`` and ``lt_ctrl``: a request keeps a closed output closed until it is served. During
       a search a new N restarts the search at once, unless the band is chosen and the new target lies
       within 1/16 of its vmid count; then the loop locks at the calibrated N, still gated, and the request
       is decided from the fresh calibration.
     - Model cases request_search (16, then 24 during the band search) and request_gain (23, then 24
       during the gain counts): settled at 1.2 GHz within 30 µs of the request, no output cycle below
       99 % of 1.2 GHz, sel never moving with the output open (row cold_start's limit).
   * - D20
     - Clearing CTRL.enable in lock dropped en one cycle before the gate, and gate and clr changed on the
       same edge, so the tile got a last pulse from a stopping ring.
     - medium
     - Built in ``lt_seq``: power-down runs gate, then clr four cycles later, then en one cycle after clr
       (state 10).
     - ``tb_ctrl`` (the order of the three edges in lock); model case power_down (the same order, and no
       output cycle off its target while powering down).
   * - D21
     - With OVERRIDE set to a band that holds N only above vhi, the loop locked above vhi, tripped re-band
       and calibrated the same band again every 18 µs without end and without a flag.
     - medium
     - Built in ``lt_seq``: under the override a trip sets no_band, closes the gate and halts; otherwise a
       trip within 1024 cycles of the lock that ended a re-band search sets no_band and starts no search.
     - Model case override_above_vhi (the fastest band that misses N = 24 at vhi forced: one calibration,
       halted and gated, with no_band at tt and ff and cal_fail at ss, where the loop never locks above vhi
       and the lock timeout ends it); ``tb_ctrl`` (a second trip after a re-band: no_band, one search,
       still locked) (row logic_failures).
   * - D22
     - TRIM = 0 was accepted, clamped to code 1, and the loop locked slowly with no flag.
     - low
     - Built in ``lt_regs``: TRIM outside 17..277, the range that keeps the code inside 1 to 15 over the
       ring's relative gain of 0.25 to 0.45 /V, is refused like TARGET (pslverr, err_range, unchanged).
     - ``tb_regs`` (0, 1, 16, 278 and 4095 refused, 17, 277 and 203 taken); model case refused (TRIM of
       0 and 4095 after lock) (row logic_failures).
   * - D23
     - The phase margin misses at ff (49.7°): the filter gives its most phase near 1.4 MHz, and the
       trimmed bandwidth spans 1.04 to 2.15 MHz at ff, so the ends of the span have no margin left.
     - high
     - Built: the filter re-placed with R2 kept at 16 kΩ, C2 raised to 26 pF (zero at 380 kHz), C1
       lowered to 0.4 pF (C2/65), R3 8 kΩ and C3 0.3 pF. The model gave 59.4 / 58.6 / 55.2° as its
       smallest margin at tt / ss / ff over every entry in [v1, v2], with bandwidth 1.03 to 2.24 MHz.
     - Row phase_margin at every corner; the attempts are in the filter's note.
   * - D24
     - The committed plots still name the first cut's schematic while the README's figures come from the
       drawn ring.
     - low
     - Built in ``doc/datasheet.py`` (``make datasheet``): every plot, the datasheet and the README's
       results table are drawn from one sign-off run's own results, and each plot names that run and
       whether it is model, schematic or extracted. The generator stops, writing nothing, when the run
       lacks a report, figure or table that it reads.
     - ``make datasheet`` on the sign-off runs of the clean-clone CI run of c6aa19e, which wrote the
       committed datasheet, plots and README table; ``tests/test_datasheet.py`` for the parts that need
       no run.

Review of the flow, the logic in the loop and the datasheet
-----------------------------------------------------------

The third landing was read with a whole sign-off run on a clean clone of 16822ad, and DVFS sequences that the
project's own cases did not hold were run on the logic and models at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D25
     - A P-only request pending when lock qualifies was served in the relock cycle, and the relock branch
       further down the same ``always_ff`` of ``lt_dvfs`` set p_hold and good_p back to the old P: the tile
       opened at ÷1, 1.2 GHz, for good, while STATE read P = 4 and the monitor 300 MHz.
     - high
     - Built in ``lt_dvfs``: the relock is taken before a request served in the same cycle, so p_use,
       p_hold and good_p are set together.
     - Model cases p_at_lock_cold, p_at_lock_crossband and p_at_lock_inband (the tile at its own target
       in every open cycle, the monitor against the tile's clock; each failed 11 checks at tt, ss and ff
       on the former logic) under row model_cases; ``tb_ctrl`` (a P-only write during a relock and during
       a cold start's search) under row logic_failures.
   * - D26
     - The model's cases ran at every corner, but only their failure count was printed and no row read it,
       so at ss and ff the checks of D18 to D21 were printed and never enforced.
     - high
     - Row model_cases reads ``blocks.model_failures`` at every corner (locked).
     - Row model_cases; a scratch check failing on the ss tables alone failed the ``blocks`` bench at ss
       and not at tt (the model's note, "Check of row model_cases").
   * - D27
     - Row relock read the 23 → 24 step alone, while other in-band steps are slower, and inband_24_20 is
       decided cross-band at ss and ff, so it tests no in-band step there.
     - medium
     - Every retune is judged on the logic's own decision, and ``model/run.py`` prints
       ``relock_worst_us``, the slowest step decided in band over every case, with cases for the widest
       step up and down from N = 12, 18 and 24. Each case prints what the logic decided.
     - Row relock_worst at every corner; the model's note lists what each case tests at tt, ss and ff.
   * - D28
     - The heated-tile cases slowed the ring 1 % every 2 µs, which slips the loop, and passed on a loss of
       lock or skipped their 5 µs check.
     - medium
     - The tile heats 0.2 % every 5 µs. ``slowed`` requires a re-band and no lock_lost; ``slowed_23_24``
       requires 24 in band within 5 µs, with or without a re-band first, unless lock has drifted more than
       20 mV above v2, where D9 admits only steps away from the drift (tt: cross-band, 26.07 µs). It fails
       at ff (lock 8 mV inside v2, 24 admitted in band on the calibration taken before heating, then a
       re-band, 29.55 µs). At the request the logic's inputs equal those of ``inband_23_24`` at ff, so no
       rule on them decides both; three attempts in the logic missed, and a lock-voltage sensor, tried in the
       model alone, is left to the mend of the ring and its bias (D31). The miss is on the pending list.
     - Rows model_cases and relock_worst at every corner; row logic_failures on the typical tables.
   * - D29
     - The transistor loop's lock included lt_ctrl's lock flag held to the end, but the flag rose 46
       reference cycles after the first edge and the run ended at 47, so the hold could not fail. The first
       count window was spoiled by a slip of the first two cycles, an artefact of the deck's arm.
     - medium
     - Built in ``benches/loop.sp``: the reference copies the divider's output until the arm, so the detector
       and ``lt_phwin`` hold no pulse latched, and lock qualifies on the first window (23 cycles). The bench
       prints ``logic_lock_held_cycles``, from the flag's rise to the last window judged after it, and the
       logic's part of ``locked`` needs at least 16. The run is not longer than before.
     - Rows loop_lock_tt and loop_lock (tt, ss and ff); ``tests/test_loop_logic.py`` for the held count.
   * - D30
     - The settling and transistor runs carried numerical error of the size of the static phase error at
       the default reltol, and the transistor run did not start in its own steady state (−15 to +17 ps over
       the ten cycles before the step at tt).
     - medium
     - Built: both decks, and the single ring points of the preset, at reltol 1e-4 on KLU. The bench prints
       the span of the phase error before the step (``prestep_drift_ps``). The whole core's ring ran 0.03 to
       0.05 % faster at the preset than the single points it was fitted on, mostly because other nodes cut
       its time steps. A core point through the run's own start, with the filter held, now scales the band's
       curve, and the runs settle at the preset's voltage. The span is still 16.4 / 7.3 / 18.3 ps at
       tt / ss / ff against an aim of 10 ps, because the run starts at the settling run's static phase error
       and the whole core settles about 14 ps later, so the span gates nothing yet.
     - Row model_agreement; the span is printed by the ``loop`` bench and stands on the pending list
       (loop-prestep-drift). Not yet covered as a bound.
   * - D31
     - At ss with low resistors and capacitors the drawn ring's bands 0 and 1 overlap by 2.42 %, the 23 → 24
       step is decided cross-band and six model cases fail; at ss_cold the trimmed bandwidth falls to
       0.567 MHz. The crossings were outside sign-off, and the model never ran on their tables.
     - high
     - The lock binds the ring's range and the model's rows at ss_cold and ss_rc_low, so the ``blocks``
       bench runs at five corners and its rows are judged there. The ring and its bias are mended in the
       next piece of work, "The ring and its calibration at the crossings".
     - Rows ring_low, ring_high, band_overlap, bw_min, bw_max, phase_margin, relock, cold_start,
       monitor_error, monitor_flag, model_cases and relock_worst at five corners, and ring_high_drawn in
       the ring's configuration; the rows that miss there stand on the pending list with their figures.
   * - D32
     - The CI run of 16822ad took 197 CPU-minutes, which a 2-core machine could not end within CI's 120
       minutes: the fault on bw_min reran the long sweeps at three corners, and the flow took 1758 CPU-s.
     - medium
     - The long sweeps are a bench ``sweeps`` of their own, the fault ``r2_half_length`` is aimed at
       bw_min_tt and reruns ``blocks`` at tt alone, and the flow repairs antennas with diodes and a margin
       after global and detailed routing, so that one detailed routing serves. ``-noabc`` is kept, because
       the flow's generic ABC pass made the ring16 counter's carry a ripple chain (setup slack 1.25 to
       0.34 ns) for 2.5 % less power (``doc/notes/flow.md``).
     - ``.ci/run`` on a clean clone, with each bench's wall and CPU time in the README and
       ``doc/notes/ci_time.md``.
   * - D33
     - At ff, 1.89 V and 125 °C band 15 runs 604.8 MHz at vlo, so a cold start to N = 12 ends in no_band.
     - high
     - Not mended. Sixteen ring variants each lost a row or case elsewhere (the ring's note).
     - Rows ring_low_ff_hot and model_cases_ff_hot (pending), case cold_12_p4.
   * - D34
     - At ss_rc_low a cold start kept band 2, locking above v2, at some count phases: 40.7 µs.
     - high
     - lt_search keeps the slower band only within 0.4 of the count step.
     - Rows coldstart_spread and coldstart_spread_failures.
