import resource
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


def segment_deck(folder, header, netlist):
    """The tone deck with the segment's own lines: its frames, the logic's loaded state and the DCT state."""
    # The segment's include gives the logic model its plusargs, so the plain one goes.
    return runner.command_deck(DECK, header, netlist, (folder / tone.INCLUDE).read_text(), drop=(".model logic ",))


def whole(folder):
    return runner.record_is_whole(folder / tone.RECORD, tone.COLUMNS)


def main():
    found = runner.signoff_environment("tone")
    if found is None:
        return 2
    work, header, netlist = Path(found[0]), found[1], found[2]

    # SEGMENT DECKS
    tone.prepare(work, SEGMENTS)
    folders = [tone.segment_folder(work, part) for part in segment.plan(SEGMENTS)]
    for folder in folders:
        runner.write_spiceinit(folder)
        (folder / "segment.sp").write_text(segment_deck(folder, header, netlist))

    # SEGMENTS, EIGHT AT A TIME
    wall = time.time()
    # a segment whose transient stops early runs once more, and the report names it
    results = runner.run_folders(folders, "segment.sp", SEGMENT_TIMEOUT, whole, WORKERS)
    for folder, attempt in zip(folders, results):
        if attempt:
            print(f"{folder.name}: its transient stopped early and was run again with {runner.RETRY_OPTIONS}")
    failed = [folder.name for folder, attempt in zip(folders, results) if attempt is None]
    if failed:
        print(f"tone: ngspice failed in {', '.join(failed)}", file=sys.stderr)
        return 1

    # FIGURES
    try:
        figures, lines = tone.evaluate(work, SEGMENTS)
    except (OSError, ValueError) as error:
        print(f"tone: {error}; no figure", file=sys.stderr)
        return 1
    print(tone.report(figures, lines))
    print(f"wall_s = {time.time() - wall:.0f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
