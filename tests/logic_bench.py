import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import logic_harness  # noqa: E402
import logic_reset  # noqa: E402
from imacal import ntf  # noqa: E402


def main():
    loop = ntf.design()[2]
    failures = 0
    with tempfile.TemporaryDirectory(prefix="logic_bench_") as directory:
        try:
            vvp = logic_harness.build(directory, "logic_tb.sv")
            for case in logic_harness.bench_cases():
                result = logic_harness.run_case(vvp, directory, case, loop)
                misses = len(set(result["level_misses"]) | set(result["therm_misses"]))
                failures += misses + len(result["phase_failures"])
                print(f"{case['name']}: {len(case['words'])} frames, {misses} differ from the model, "
                      f"{len(result['phase_failures'])} phase or recovery failures")
                for failure in result["phase_failures"][:10]:
                    print(f"  {failure}")
            unknown, reset_failures, log = logic_reset.reset_test(directory)
        except (RuntimeError, OSError) as error:
            print(error, file=sys.stderr)
            return 1
    for line in log.splitlines():
        if line.startswith(("failure:", "failure at")):
            print(line)
    print(f"reset: {reset_failures} failures")
    failures += reset_failures
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
