# xtrtol in a later .options line is ignored

## Cause

ngspice takes xtrtol from the deck's first .options line that sets it. A later `.options xtrtol=7`
line, as the command benches' retries add before the control section, leaves the truncation
tolerance at the deck's 50. Whether a later reltol takes effect we have not settled.

We ran tone segment 0 (frames 56 to 116, tt, fast mode, schematic with the buffer and bias extracted,
deck of commit f186f37 as `make tone CORNER=tt TRTOL=7 CHECK_SEGMENTS=2` first wrote it) by ngspice alone:

| options | data rows | CPU time |
|---|---|---|
| core.inc's line with xtrtol=50 | 12,948 | 103 s |
| the same, and a later `.options xtrtol=7` | 12,948 | 112 s (in the bench, two at once) |
| core.inc's line with xtrtol=7 | 65,543 | 482 s |
| core.inc's line with xtrtol=50, and a later `.options reltol=1e-4` | stopped by us at 106 CPU-seconds, unsettled | |

The same record, step for step, at xtrtol=7 in a later line and at 50: the later line changed nothing.
The 482 s at xtrtol 7 in the deck's own line match the 455 to 470 CPU-seconds of the segments run at
trtol 7 for the model's comparison with the tone.

## Fix

`make tone` sets its tolerances in the deck's own .options line (imacal/runner.py, set_options), and
its report reads them back from every segment's deck. Its retries keep their later lines, each tolerance
no looser than the run's own. The retries' second set, `reltol=5e-4 xtrtol=7`,
has so far changed reltol alone, if anything; we leave it as it is, since the reruns it passed in CI took that
set, and CI's figures must not move.
