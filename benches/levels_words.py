import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from imacal import levels, runner  # noqa: E402

DECK = ROOT / "benches" / "levels.sp"
WORD_TIMEOUT = 3600


def word_deck(folder, header, netlist):
    """The levels deck with the word's own lines: its frames, the logic's loaded state and the DCT state."""
    # The word's include gives the logic model its plusargs, so the plain one goes.
    return runner.command_deck(DECK, header, netlist, (folder / levels.INCLUDE).read_text(), drop=(".model logic ",))


def whole(folder):
    return runner.record_is_whole(folder / levels.RECORD, levels.COLUMNS)


def main():
    found = runner.signoff_environment("levels", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SPEED"))
    if found is None:
        return 2
    work, header, netlist = Path(found[0]), found[1], found[2]
    speed = round(float(found[3]))

    # WORD DECKS
    folders = levels.prepare(work, speed)
    for folder in folders:
        runner.write_spiceinit(folder)
        (folder / "word.sp").write_text(word_deck(folder, header, netlist))

    # WORDS ONE AFTER ANOTHER
    # signoff runs eight benches at once already; a word whose transient stops early runs once more,
    # and the report names it
    wall = time.time()
    results = runner.run_folders(folders, "word.sp", WORD_TIMEOUT, whole, workers=1)
    for folder, attempt in zip(folders, results):
        if attempt:
            print(f"{folder.name}: its transient stopped early and was run again with {runner.RETRY_OPTIONS}")
    failed = [folder.name for folder, attempt in zip(folders, results) if attempt is None]
    if failed:
        print(f"levels: ngspice failed in {', '.join(failed)}", file=sys.stderr)
        return 1

    # FIGURES
    try:
        figures, lines = levels.evaluate(work)
    except (OSError, ValueError) as error:
        print(f"levels: {error}; no figure", file=sys.stderr)
        return 1
    print(levels.report(figures, lines))
    print(f"attempts = {max(results) + 1}")
    print(f"wall_s = {time.time() - wall:.0f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
