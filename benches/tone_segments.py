import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from imacal import segment, tone  # noqa: E402

DECK = ROOT / "benches" / "tone.sp"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [
    f"osdi {MODELS / name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
SEGMENT_TIMEOUT = 3 * 3600
SEGMENTS = 8
RETRY_OPTIONS = ".options chgtol=1e-15"


def expand(text, root):
    """Inline the deck's own includes, as signoff does for a plain deck, with $ROOT set."""
    lines = []
    for line in text.replace("$ROOT", str(root)).splitlines():
        found = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if found and found.group(1).startswith(str(root)):
            lines.append(expand(Path(found.group(1)).read_text(), root))
        else:
            lines.append(line)
    return "\n".join(lines)


def segment_deck(folder, header, netlist):
    """The tone deck with the segment's own lines: its frames, the logic's loaded state and the DCT state."""
    body = expand(DECK.read_text(), ROOT)
    title, rest = body.split("\n", 1)
    # The segment's include gives the logic model its plusargs, so the plain one goes.
    rest = "\n".join(line for line in rest.splitlines() if not line.startswith(".model logic "))
    setup = (folder / tone.INCLUDE).read_text()
    return f"{title} ({folder.name})\n.include {header}\n.include {netlist}\n{setup}\n{rest}\n"


def run_segment(folder):
    """One ngspice process with one thread; its log stays in the segment's folder.

    A segment whose transient stops early is run once more with a tighter charge tolerance,
    and the report names it.
    """
    for attempt, deck in enumerate(["segment.sp", "segment_retry.sp"]):
        if attempt:
            text = (folder / "segment.sp").read_text()
            (folder / deck).write_text(text.replace("\n.control", f"\n{RETRY_OPTIONS}\n.control", 1))
        with open(folder / f"{Path(deck).stem}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=SEGMENT_TIMEOUT)
        if result.returncode == 0:
            return attempt, 0
    return attempt, result.returncode


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"tone: {missing} is not set", file=sys.stderr)
        return 2

    # SEGMENT DECKS
    tone.prepare(work, SEGMENTS)
    folders = [tone.segment_folder(work, part) for part in segment.plan(SEGMENTS)]
    for folder in folders:
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        (folder / "segment.sp").write_text(segment_deck(folder, header, netlist))

    # SEGMENTS SIDE BY SIDE
    wall = time.time()
    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        results = list(pool.map(run_segment, folders))
    for folder, (attempt, _) in zip(folders, results):
        if attempt:
            print(f"{folder.name}: its transient stopped early and was run again with {RETRY_OPTIONS}")
    failed = [folder.name for folder, (_, code) in zip(folders, results) if code != 0]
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
