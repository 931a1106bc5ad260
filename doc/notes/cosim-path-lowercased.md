# Whole-circuit decks never started the logic in a clone under capitals

A CI run in a clone under /work/ci-A left every whole-circuit deck without its logic. Each tone segment,
midscale and levels run logged "/work/ci-a/main/build/logic/imacal_cosim.vvp: Unable to open input file".
midscale and levels then failed with no figure, as they must. The tone's ngspice processes waited on a lock
with 2 s of CPU, and would have run into signoff's time limit after 90 minutes.

- Cause: ngspice lowercases the quoted path of the d_cosim model's sim_args, so an image whose path holds
  capitals is not found. Our earlier clones had lowercase paths.
- Fix: runner.write_spiceinit links build/logic/imacal_cosim.vvp into every run folder, and the decks name
  the image without a path (benches/fixtures/logic.inc, imacal/segment.py). A midscale run in a clone under
  /work/ci-B then ran as before.
