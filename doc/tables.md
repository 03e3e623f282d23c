# Block tables

The block benches (`make blocks CORNER=x`, bench `blocks` under signoff) write the measured behaviour of each
analog block into a folder of plain tables, `tables/` in the run folder, copied to `build/tables/CORNER/` by
`make blocks`. The real-number models (`model/`) and the loop budget (`budget/`) read them at run time, so no
bench figure is typed into a model. The logic's own bench runs on a typical set committed under
`tests/cases/tables_tt/`, which is a generated copy of `build/tables/tt/`.

`make cases` writes that copy, and the first line of each table names the sha256 digest of the sources that the
tables were made from (every cell in `analog/`, the layout scripts, `benches/blocks.py`, and the decks whose
figures go into the tables with the project files they include, as `python3 benches/tables_digest.py --list`
prints them). `make cases` stops when a source is newer than `build/tables/tt/ring.txt`. The unit test
`tests/test_tables_digest.py` fails when the committed tables name another digest than the sources in the tree,
and `make blocks CORNER=tt` and `make cases` must then be run again.

Every file is ASCII. Lines that start with `#` are comments and may only come before the first data line.
Fields are separated by blanks, and every value is in SI units. A reader must fail with the file and line
named on a missing file, a short or garbled line, a value that is not finite, or a table that does not
cover what it needs (for example a band with fewer than five points).

| file | one line | content |
|---|---|---|
| ring.txt | band vctrl freq | 16 bands (0 fastest), each at five or more control voltages from vlo to vhi of the corner, sorted by band, then vctrl |
| pump.txt | code vctrl iup idn | codes 1 to 15, each at five or more control voltages from vlo to vhi; currents as magnitudes |
| divider.txt | n delay | N = 12 to 24, delay from the ring edge to the divider output edge |
| scalars.txt | name value | the scalars below |

| scalar | meaning |
|---|---|
| vdd | supply of the corner |
| vlo, v1, vmid, v2, vhi | lt_bias window taps at the corner's supply |
| thr_vlo, thr_v1, thr_v2, thr_vhi | lt_vwin trip points, vctrl rising, one for each tap |
| pfd_reset | shortest up or dn pulse of lt_pfd at alignment |
| phwin_threshold | up or dn width above which lt_phwin flags a slip |
| r2, c2, c1, r3, c3 | lt_lpf fitted from its .ac bench (C3 includes the loads on vctrl) |
| force_settle | longest settling of the force path to 5 mV, one tap step |
| bias_settle | lt_bias settling from en |

## Calibration sweep

The model's calibration sweep (`make model`, and the bench `blocks` under signoff) writes
`calibration.txt` beside the tables: one line for each cold start at every N from 12 to 24, in every band
whose curve holds N × 50 MHz between vlo and vhi, at three count phases, forced through the band override.

| field | meaning |
|---|---|
| n | divider ratio |
| band | band used |
| phase | count phase index, 0 to 2 (the ring16 phase against clk_ref at the start of the counts) |
| code | pump code that the logic computed |
| vlock | control voltage once locked |
| locked | 1 if the logic read locked within the cold-start limit, else 0 |

A line per entry, fields in that order, blank-separated. The loop budget fails on a missing entry.
