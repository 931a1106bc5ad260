import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import logic_harness  # noqa: E402


def reset_test(directory):
    """Build and run the reset testbench; returns (unknown_outputs, failures, log)."""
    vvp = logic_harness.build(directory, "logic_reset_tb.sv")
    log = logic_harness.simulate(vvp, [])
    figures = dict(re.findall(r"^(unknown_outputs|failures) = (\d+)$", log, flags=re.MULTILINE))
    if set(figures) != {"unknown_outputs", "failures"}:
        raise RuntimeError(f"reset testbench printed no figures:\n{log}")
    return int(figures["unknown_outputs"]), int(figures["failures"]), log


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
