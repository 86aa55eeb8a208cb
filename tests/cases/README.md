# Test cases

`tt_cal.csv` and `tt_test9.csv` are generated files. They are the detector readings
that the gamma bench (`bench/gamma.py`, run by `make typ` through
`signoff sim signoff/azo.toml gamma --corner tt`) wrote at the typical corner on the
schematic with the extracted switch and detector cores, with the six-level sweep
and 18 ns states, cut to the first six columns and without the reference row.
`tests/test_tt_readings.py` calibrates on them and checks that the nine test loads
are read within 0.05 in the wired order and refused in each of the five wrong orders
of v4 to v6. Regenerate them after any change to the test path with `make typ` and
`cut -d, -f1-6 runs/tt/cal.csv > tests/cases/tt_cal.csv` and
`grep -v '^ref,' runs/tt/test9.csv | cut -d, -f1-6 > tests/cases/tt_test9.csv`.

The `flow_*` files are short excerpts of OpenSTA and detailed-route reports,
written for `tests/test_flow.py`, two of them garbled on purpose.
`logic_reset_unknown.log` is the reset test's output on a copy of the sequencer
whose done flop was left out of reset, kept as a known summary for
`tests/test_logic.py`.
