import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from imacal import runner  # noqa: E402

DECK = ROOT / "benches" / "powerup.sp"
TIMEOUT = 3600
FIGURE = re.compile(r"^\w+ = \S+$")
# At ff_cold, AVDD first, seven level shifters flip together as DVDD passes 0.74 V and the transient stops
# there with the usual sets; a truncation tolerance of 1, tighter than the deck's, runs through.
RETRIES = runner.RETRY_OPTIONS + (".options trtol=1",)


def main():
    found = runner.signoff_environment("powerup", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_ORDER"))
    if found is None:
        return 2
    folder, header, netlist, order = Path(found[0]), found[1], found[2], found[3]

    # DECK
    runner.write_spiceinit(folder)
    (folder / "run.sp").write_text(runner.command_deck(DECK, header, netlist, f".param order={order}"))

    # RUN, ONCE MORE IF IT STOPS EARLY
    # The deck itself refuses a record short of 200 us and exits non-zero.
    attempt = runner.run_with_retry(folder, "run.sp", TIMEOUT, lambda _: True, RETRIES)
    if attempt is None:
        print(f"powerup: the transient failed with its own options and with each set of {RETRIES}; no figure",
              file=sys.stderr)
        return 1
    if attempt:
        print(f"powerup: the transient stopped early and passed with {RETRIES[attempt - 1]}")
    print(f"reruns = {attempt}")
    log = folder / f"{Path(runner.attempt_deck('run.sp', attempt)).stem}.log"
    figures = [line for line in log.read_text().splitlines() if FIGURE.match(line)]
    if not figures:
        print(f"powerup: no figure in {log}", file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
