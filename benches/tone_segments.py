import os
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from imacal import runner, segment, tone  # noqa: E402

DECK = ROOT / "benches" / "tone.sp"
SEGMENT_TIMEOUT = 3 * 3600
# Short segments, eight at a time, so that a segment stopped by 'timestep too small' costs little.
SEGMENTS = 24
WORKERS = 8

# TOLERANCES OUTSIDE CI
# make tone sets these; CI never does, so function_tone runs at the deck's own options. The tolerances go in
# the deck's own .options line, since ngspice ignores xtrtol in a later one, and no retry loosens them.
TOLERANCES = {"xtrtol": "IMACAL_TONE_TRTOL", "reltol": "IMACAL_TONE_RELTOL"}
# A check of the machinery runs the first few segments alone and measures nothing.
CHECK_SEGMENTS = "IMACAL_TONE_CHECK_SEGMENTS"


def tolerances(environment=os.environ):
    """The tolerances set in the environment, by option name; empty for the deck's own."""
    found = {}
    for option, name in TOLERANCES.items():
        text = environment.get(name, "").strip()
        if not text:
            continue
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name} is not a number: {text!r}") from None
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {text!r}")
        found[option] = value
    return found


def tightened(retry, values):
    """A retry's .options line with each tolerance that it sets no looser than the run's own."""
    options = dict(item.split("=", 1) for item in retry.split()[1:])
    for name, value in values.items():
        if name in options:
            options[name] = f"{min(value, float(options[name])):g}"
    return ".options " + " ".join(f"{name}={value}" for name, value in options.items())


def check_segments(environment=os.environ):
    """The number of segments a check of the machinery runs, or None for the whole tone."""
    text = environment.get(CHECK_SEGMENTS, "").strip()
    if not text:
        return None
    if not text.isdigit() or not 1 <= int(text) < SEGMENTS:
        raise ValueError(f"{CHECK_SEGMENTS} must be a whole number from 1 to {SEGMENTS - 1}, got {text!r}")
    return int(text)


def run_segment(folder, deck, timeout, whole, part, options=None, retries=runner.RETRY_OPTIONS):
    """Run one segment; one that stops early goes on from its first missing kept frame, in its rest folder.

    Returns the number of transients run again: 0 for a segment that ran through (or stopped after its
    last kept frame), the retry that passed for one that ran again whole, one more than its own retries
    for one whose rest ran, and None for one that failed.
    """
    if runner.run_deck(folder, deck, timeout) and whole(folder):
        return 0
    head, rest = tone.prepare_rest(folder, part)
    rest_folder = folder / tone.REST
    if rest.kept == part.kept:
        # no kept frame came through: the whole segment runs once more with the retry options
        shutil.rmtree(rest_folder)
        print(f"{folder.name}: its transient stopped before its first kept frame and runs again whole")
        return runner.run_retries(folder, deck, timeout, whole, retries)
    print(f"{folder.name}: its transient stopped early after {head.kept} kept frames; "
          f"frames from {rest.first_kept} go on in {tone.REST}/")
    if not rest.kept:
        return 0
    attempt = runner.run_with_retry(rest_folder, runner.write_part_deck(DECK, rest_folder, tone.INCLUDE, options),
                                    timeout, whole, retries)
    if attempt:
        print(f"{folder.name}/{tone.REST}: its transient stopped early and passed with {retries[attempt - 1]}")
    return None if attempt is None else 1 + attempt


def main():
    found = runner.signoff_environment("tone")
    if found is None:
        return 2
    work = Path(found[0])
    try:
        values = tolerances()
        check = check_segments()
    except ValueError as error:
        print(f"tone: {error}", file=sys.stderr)
        return 2
    options = values or None
    retries = tuple(tightened(retry, values) for retry in runner.RETRY_OPTIONS) if values else runner.RETRY_OPTIONS

    # SEGMENTS, EIGHT AT A TIME
    tone.prepare(work, SEGMENTS)
    parts = {tone.segment_folder(work, part): part for part in segment.plan(SEGMENTS)[:check]}
    wall = time.time()
    reruns = runner.run_parts("tone", DECK, list(parts), tone.INCLUDE, tone.RECORD, tone.COLUMNS, SEGMENT_TIMEOUT,
                              WORKERS, options=options,
                              run=lambda folder, *arguments: run_segment(folder, *arguments, parts[folder], options,
                                                                         retries))
    if reruns is None:
        return 1
    for name, value in values.items():
        print(f"{name.removeprefix('x')} = {value:g}")
    if check is not None:
        print(f"check_segments = {check}")
        print(f"reruns = {reruns}")
        runner.print_run_time(wall)
        return 0
    return runner.print_figures("tone", lambda: tone.evaluate(work, SEGMENTS), tone.report, wall, reruns)


if __name__ == "__main__":
    sys.exit(main())
