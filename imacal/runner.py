import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from imacal import record

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [
    f"osdi {MODELS / name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
# A whole-circuit transient stops now and then with 'timestep too small' at vrefp, just as a
# reference switch turns on; any change of the step sequence passes that instant.
RETRY_OPTIONS = ".options reltol=5e-4 xtrtol=7"


def expand(text, root=ROOT):
    """Inline the deck's own includes, as signoff does for a plain deck, with $ROOT set."""
    lines = []
    for line in text.replace("$ROOT", str(root)).splitlines():
        found = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if found and found.group(1).startswith(str(root)):
            lines.append(expand(Path(found.group(1)).read_text(), root))
        else:
            lines.append(line)
    return "\n".join(lines)


def command_deck(deck, header, netlist, setup="", drop=()):
    """A deck of the project for a command bench: signoff's header and netlist, then the deck's body."""
    title, rest = expand(Path(deck).read_text()).split("\n", 1)
    rest = "\n".join(line for line in rest.splitlines() if not line.startswith(tuple(drop)))
    return f"{title}\n.include {header}\n.include {netlist}\n{setup}\n{rest}\n"


def write_spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")


def run_with_retry(folder, deck, timeout, whole):
    """ngspice on one thread in folder; once more with RETRY_OPTIONS when the run fails or whole(folder) is false.

    Returns the attempt that passed (0 or 1), or None when both failed.
    """
    folder = Path(folder)
    names = [deck, f"{Path(deck).stem}_retry.sp"]
    for attempt, name in enumerate(names):
        if attempt:
            text = (folder / deck).read_text()
            (folder / name).write_text(text.replace("\n.control", f"\n{RETRY_OPTIONS}\n.control", 1))
        with open(folder / f"{Path(name).stem}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        if result.returncode == 0 and whole(folder):
            return attempt
    return None


def run_folders(folders, deck, timeout, whole, workers=None):
    """run_with_retry in each folder, workers at a time (all at once by default); the attempts, None where both failed."""
    with ThreadPoolExecutor(max_workers=workers or len(folders)) as pool:
        return list(pool.map(lambda folder: run_with_retry(folder, deck, timeout, whole), folders))


def signoff_environment(bench, names=("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")):
    """The values signoff sets for a command bench, or None after naming the one that is missing."""
    try:
        return [os.environ[name] for name in names]
    except KeyError as missing:
        print(f"{bench}: {missing} is not set", file=sys.stderr)
        return None


def record_is_whole(path, columns):
    """True when the record reads and reaches its stop time."""
    try:
        record.read(path, columns)
    except (OSError, ValueError):
        return False
    return True
