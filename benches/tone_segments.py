import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from imacal import runner, segment, tone  # noqa: E402

DECK = ROOT / "benches" / "tone.sp"
SEGMENT_TIMEOUT = 3 * 3600
# Short segments, eight at a time, so that a segment run again after 'timestep too small' costs little.
SEGMENTS = 24
WORKERS = 8


def main():
    found = runner.signoff_environment("tone")
    if found is None:
        return 2
    work = Path(found[0])

    # SEGMENTS, EIGHT AT A TIME
    tone.prepare(work, SEGMENTS)
    folders = [tone.segment_folder(work, part) for part in segment.plan(SEGMENTS)]
    wall = time.time()
    if not runner.run_parts("tone", DECK, folders, tone.INCLUDE, tone.RECORD, tone.COLUMNS, SEGMENT_TIMEOUT,
                            WORKERS):
        return 1

    return runner.print_figures("tone", lambda: tone.evaluate(work, SEGMENTS), tone.report, wall)


if __name__ == "__main__":
    sys.exit(main())
