import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from imacal import record

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [
    f"osdi {MODELS / name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
# A whole-circuit transient stops now and then with 'timestep too small': a Newton attempt at a
# switching edge ends in NaN, and every smaller step starts the OSDI devices from that NaN again.
# A run with other options takes another step sequence. The first set keeps the deck's tolerances and
# its cost; it ran through two tone segments that had stopped at the truncation tolerance of 50. The third
# passed a power-up run whose second one stopped at the same instant as the run itself.
# ngspice ignores xtrtol in a later .options line, so the second set changes reltol alone.
RETRY_OPTIONS = (".options gmin=1e-11", ".options reltol=5e-4 xtrtol=7", ".options reltol=5e-4 xtrtol=7 gmin=1e-11")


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


COSIM = ROOT / "build" / "logic" / "imacal_cosim.vvp"


def write_spiceinit(folder):
    """The run folder's .spiceinit, and a link to the logic's image for the decks that co-simulate it."""
    (Path(folder) / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    link = Path(folder) / COSIM.name
    if not link.is_symlink():
        link.symlink_to(COSIM)


def run_deck(folder, name, timeout):
    """ngspice on one thread in folder, its output in the deck's log; True when it exits with 0."""
    with open(Path(folder) / f"{Path(name).stem}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=timeout)
    return result.returncode == 0


def attempt_deck(deck, attempt):
    """The name of a deck's attempt: the deck itself for 0, then one retry deck a set of RETRY_OPTIONS."""
    stem = Path(deck).stem
    return Path(deck).name if attempt == 0 else f"{stem}_retry{'' if attempt == 1 else attempt}.sp"


def retry_deck(folder, deck, attempt=1, retries=RETRY_OPTIONS):
    """Write the deck with the options of that retry before its control section; the new deck's name."""
    name = attempt_deck(deck, attempt)
    text = (Path(folder) / deck).read_text()
    (Path(folder) / name).write_text(text.replace("\n.control", f"\n{retries[attempt - 1]}\n.control", 1))
    return name


def run_retries(folder, deck, timeout, whole, retries=RETRY_OPTIONS):
    """ngspice again with each set of retries in turn until one runs and whole(folder) is true.

    Returns the number of the set that passed (from 1), or None when every set failed.
    """
    for attempt in range(1, len(retries) + 1):
        if run_deck(folder, retry_deck(folder, deck, attempt, retries), timeout) and whole(folder):
            return attempt
    return None


def run_with_retry(folder, deck, timeout, whole, retries=RETRY_OPTIONS):
    """ngspice on one thread in folder, then run_retries while the run fails or whole(folder) is false.

    Returns the attempt that passed (0 for the deck itself), or None when every attempt failed.
    """
    if run_deck(folder, deck, timeout) and whole(folder):
        return 0
    return run_retries(folder, deck, timeout, whole, retries)


def run_folders(folders, deck, timeout, whole, workers=None, run=run_with_retry):
    """run(folder, deck, timeout, whole) in each folder, workers at a time (all at once by default).

    Returns the attempts, None where a folder failed.
    """
    with ThreadPoolExecutor(max_workers=workers or len(folders)) as pool:
        return list(pool.map(lambda folder: run(folder, deck, timeout, whole), folders))


def set_options(text, values):
    """A deck's text with each option of values set in the deck's own .options line that sets xtrtol.

    ngspice takes xtrtol from that line alone: a later .options line that sets it is ignored.
    """
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"\.options\b.*\bxtrtol=", line, re.IGNORECASE)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} .options lines of the deck set xtrtol, one expected")
    line = lines[found[0]]
    for name, value in values.items():
        line, changed = re.subn(rf"\b{name}=\S+", f"{name}={value:g}", line, flags=re.IGNORECASE)
        if not changed:
            line += f" {name}={value:g}"
    lines[found[0]] = line
    return "\n".join(lines) + "\n"


def write_part_deck(deck, folder, include, options=None):
    """Write deck into folder with the folder's include in place of the plain logic model; the deck's name.

    The include holds a part's own lines: its frames, the logic's loaded state and the DCT state. options,
    when given, are set in the deck's own .options line.
    """
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    write_spiceinit(folder)
    lines = (Path(folder) / include).read_text()
    text = command_deck(deck, header, netlist, lines, drop=(".model logic ",))
    (Path(folder) / Path(deck).name).write_text(set_options(text, options) if options else text)
    return Path(deck).name


def run_parts(bench, deck, folders, include, record, columns, timeout, workers=None, run=None, options=None):
    """Run deck in each folder as write_part_deck writes it.

    A part whose transient stops early runs once more (or as run, when given, decides), and a line names
    it. Returns the number of transients run again over all parts, or None after naming the parts that
    failed.
    """
    for folder in folders:
        name = write_part_deck(deck, folder, include, options)
    results = run_folders(folders, name, timeout, lambda folder: record_is_whole(Path(folder) / record, columns),
                          workers, run or run_with_retry)
    for folder, attempt in zip(folders, results):
        if attempt and run is None:
            print(f"{Path(folder).name}: its transient stopped early and passed with {RETRY_OPTIONS[attempt - 1]}")
    failed = [Path(folder).name for folder, attempt in zip(folders, results) if attempt is None]
    if failed:
        print(f"{bench}: ngspice failed in {', '.join(failed)}", file=sys.stderr)
        return None
    return sum(results)


def print_figures(bench, evaluate, report, wall, reruns):
    """Print the report of evaluate(), the transients run again, and the run's wall and CPU time.

    Returns 1 with no figure when evaluate fails.
    """
    try:
        figures, lines = evaluate()
    except (OSError, ValueError) as error:
        print(f"{bench}: {error}; no figure", file=sys.stderr)
        return 1
    print(report(figures, lines))
    print(f"reruns = {reruns}")
    print_run_time(wall)
    return 0


def print_run_time(wall):
    """The run's wall time since wall, and the CPU time of the processes it ran."""
    print(f"wall_s = {time.time() - wall:.0f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")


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
