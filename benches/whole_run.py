import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from imacal import runner  # noqa: E402
import whole_post  # noqa: E402

DECKS = {"midscale": ROOT / "benches" / "midscale.sp", "toggle": ROOT / "benches" / "speed_toggle.sp"}
TIMEOUT = 2 * 3600


def whole(folder):
    return runner.record_is_whole(Path(folder) / whole_post.RECORD, whole_post.COLUMNS)


def main(argv):
    if len(argv) != 2 or argv[1] not in DECKS:
        print("usage: whole_run.py midscale|toggle", file=sys.stderr)
        return 2
    bench = argv[1]
    found = runner.signoff_environment(bench)
    if found is None:
        return 2
    folder, header, netlist = Path(found[0]), found[1], found[2]

    # DECK
    runner.write_spiceinit(folder)
    # the toggle deck drives SPEED itself
    speed = os.environ.get("SIGNOFF_SPEED")
    setup = f".param speed={speed}" if speed is not None else ""
    (folder / "run.sp").write_text(runner.command_deck(DECKS[bench], header, netlist, setup))

    # RUN, ONCE MORE IF IT STOPS EARLY
    wall = time.time()
    attempt = runner.run_with_retry(folder, "run.sp", TIMEOUT, whole)
    if attempt is None:
        print(f"{bench}: the transient failed with its own options and with each set of {runner.RETRY_OPTIONS}; no figure",
              file=sys.stderr)
        return 1
    if attempt:
        print(f"{bench}: the transient stopped early and passed with {runner.RETRY_OPTIONS[attempt - 1]}")
    print(f"reruns = {attempt}")
    runner.print_run_time(wall)
    return whole_post.main(["whole_post.py", bench])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
