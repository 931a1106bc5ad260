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


def run_segment(folder, deck, timeout, whole, part):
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
        return runner.run_retries(folder, deck, timeout, whole)
    print(f"{folder.name}: its transient stopped early after {head.kept} kept frames; "
          f"frames from {rest.first_kept} go on in {tone.REST}/")
    if not rest.kept:
        return 0
    attempt = runner.run_with_retry(rest_folder, runner.write_part_deck(DECK, rest_folder, tone.INCLUDE),
                                    timeout, whole)
    if attempt:
        print(f"{folder.name}/{tone.REST}: its transient stopped early and passed with {runner.RETRY_OPTIONS[attempt - 1]}")
    return None if attempt is None else 1 + attempt


def main():
    found = runner.signoff_environment("tone")
    if found is None:
        return 2
    work = Path(found[0])

    # SEGMENTS, EIGHT AT A TIME
    tone.prepare(work, SEGMENTS)
    parts = {tone.segment_folder(work, part): part for part in segment.plan(SEGMENTS)}
    wall = time.time()
    reruns = runner.run_parts("tone", DECK, list(parts), tone.INCLUDE, tone.RECORD, tone.COLUMNS, SEGMENT_TIMEOUT,
                              WORKERS, run=lambda folder, *arguments: run_segment(folder, *arguments, parts[folder]))
    if reruns is None:
        return 1
    return runner.print_figures("tone", lambda: tone.evaluate(work, SEGMENTS), tone.report, wall, reruns)


if __name__ == "__main__":
    sys.exit(main())
