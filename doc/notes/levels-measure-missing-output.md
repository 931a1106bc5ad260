# Levels measurement passed on a missing record

Its own test found that the control section of the levels bench printed `error_mv = 0` when the pin voltage
was missing, because the worst error started at zero and the failed lines left it there.

- Cause: a failed `let` in ngspice keeps the old value and the script goes on.
- Fix: the script counts the words it measured and prints the figure only when all five were measured, so a
  missing record leaves the row without a value and it fails.
