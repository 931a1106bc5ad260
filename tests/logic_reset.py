import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import logic_harness  # noqa: E402
from imacal import segment  # noqa: E402

PROGRAMS = 3
# A second run starts the wrappers from a tone segment's state, as the segment decks do.
STATE_FRAME = 352


def figures_of(log):
    names = ["unknown_outputs", "failures"] + [f"unknown_wrapper_outputs_{index}" for index in range(PROGRAMS)]
    found = dict(re.findall(r"^(\w+) = (\d+)$", log, flags=re.MULTILINE))
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"reset testbench printed no {', '.join(missing)}:\n{log}")
    return {name: int(found[name]) for name in names}


def reset_test(directory, wrapper=logic_harness.WRAPPER):
    """Build and run the reset testbench of the logic and the wrappers; returns (unknown_outputs, failures, log)."""
    vvp = logic_harness.build(directory, "logic_reset_tb.sv", wrapper)
    unknown = 0
    failures = 0
    logs = []
    for arguments in ([], segment.state_at(segment.TONE_PROGRAM, STATE_FRAME).plusargs()):
        log = logic_harness.simulate(vvp, arguments)
        figures = figures_of(log)
        unknown += sum(value for name, value in figures.items() if name.startswith("unknown"))
        failures += figures["failures"]
        logs.append(log)
    return unknown, failures, "\n".join(logs)


def main():
    with tempfile.TemporaryDirectory(prefix="logic_reset_") as directory:
        try:
            unknown, failures, log = reset_test(directory)
        except (RuntimeError, OSError) as error:
            print(error, file=sys.stderr)
            return 1
    for line in log.splitlines():
        if line.startswith(("failure:", "failure at")):
            print(line)
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
