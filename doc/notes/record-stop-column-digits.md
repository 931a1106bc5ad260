# An agree run refused for its stop column's last digits

In the CI run of 3464194 the agree bench at ss_hot ran its transient to the end, but the reader refused the
record: its stop column read 6.055187000000e-05 at the first point and 6.055186999994e-05 at every other. The
bench took that for a stopped run, ran the deck again with its gmin retry, refused that record too, and the row
had no figure.

- Cause: the stop source's node is solved with the rest of the circuit, so its printed value can move in its
  thirteenth digit. imacal/record.py asked the column to be exactly constant.
- Fix: the column may move by up to 1e-8 of the stop time, the same tolerance as the record's end against it,
  with a test of a column that moves in its last digits. The CI run of 7e74352 read the same record at 1.475 mV.
