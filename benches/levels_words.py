import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from imacal import levels, runner  # noqa: E402

DECK = ROOT / "benches" / "levels.sp"
WORD_TIMEOUT = 3600


def main():
    found = runner.signoff_environment("levels", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SPEED"))
    if found is None:
        return 2
    work, speed = Path(found[0]), round(float(found[3]))

    # WORDS ONE AFTER ANOTHER
    # signoff runs eight benches at once already
    folders = levels.prepare(work, speed)
    wall = time.time()
    reruns = runner.run_parts("levels", DECK, folders, levels.INCLUDE, levels.RECORD, levels.COLUMNS, WORD_TIMEOUT, 1)
    if reruns is None:
        return 1

    return runner.print_figures("levels", lambda: levels.evaluate(work), levels.report, wall, reruns)


if __name__ == "__main__":
    sys.exit(main())
