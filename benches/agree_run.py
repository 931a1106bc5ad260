import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from imacal import agreement, buffer_transfer, charge_transfer, codes, model, record, runner  # noqa: E402

DECK = ROOT / "benches" / "agree.sp"
RECORD = "agree_record.txt"
TIMEOUT = 3600
EDGE = 0.5e-9


def codes_include(sequence, vo):
    """The bench's bit sources: one PWL a unit, each bit changing in slot 0 of its frame; the start and stop."""
    # a few nanoseconds past the last frame, so that its last slot lies inside the record
    stop = agreement.FRAME_SECONDS * len(sequence) + 5e-9
    lines = [f".param stop={stop:.6e}", "vstoptime stoptime 0 {stop}",
             f".ic v(xcore.vo)={vo:.6f} v(xcore.vg)={model.VCM:.6f} v(out)={vo:.6f}"]
    for unit in range(8):
        points = ["0 {dvdd}" if sequence[0] >> unit & 1 else "0 0"]
        for frame in range(1, len(sequence)):
            before, after = sequence[frame - 1] >> unit & 1, sequence[frame] >> unit & 1
            if before != after:
                start = frame * agreement.FRAME_SECONDS
                points.append(f"{start - EDGE:.6e} {'{dvdd}' if before else '0'}")
                points.append(f"{start:.6e} {'{dvdd}' if after else '0'}")
        lines.append(f"vbit{unit} t{unit}_a 0 pwl(" + " ".join(points) + ")")
    return "\n".join(lines) + "\n"


def transistor_levels(folder, header, netlist, first, last):
    """One run of the deck over codes first to last, with ngspice's gmin retry if it stops early; the code
    levels and the attempt."""
    folder.mkdir(parents=True, exist_ok=True)
    sequence = agreement.code_sequence(first, last)
    runner.write_spiceinit(folder)
    (folder / "agree_codes.inc").write_text(codes_include(sequence, first_level(sequence)))
    (folder / "agree.sp").write_text(runner.command_deck(DECK, header, netlist))

    def whole(path):
        return runner.record_is_whole(Path(path) / RECORD, ["v(out)"])

    attempt = 0
    if not (runner.run_deck(folder, "agree.sp", TIMEOUT) and whole(folder)):
        # Only the first set keeps the usual tolerances that a 2 mV row needs.
        attempt = 1
        if not (runner.run_deck(folder, runner.retry_deck(folder, "agree.sp", 1), TIMEOUT) and whole(folder)):
            raise RuntimeError(f"agree: the transistor run of codes {first} to {last} failed with its own "
                               f"options and with {runner.RETRY_OPTIONS[0]}")
    data = record.read(folder / RECORD, ["v(out)"])
    pins = agreement.frame_pins(data.time, data["v(out)"], len(sequence))
    return agreement.code_levels(pins, first, last), attempt


def model_levels(folder, header, netlist):
    """The block runs at this corner, then the model holding the codes of each transistor run; the code levels."""
    charge = charge_transfer.run(folder / "charge", header, netlist)
    output = buffer_transfer.run(folder / "buffer", header, netlist)
    (folder / "parameters.json").write_text(json.dumps({"charge": charge, "buffer": output}, indent=1))
    # The transistors are silent in a transient, so the model runs without its noise.
    text = model.parameter_text(charge, output, "slow", noise=False)
    levels = []
    for index, (first, last) in enumerate(agreement.RUNS):
        sequence = agreement.code_sequence(first, last)
        result = model.run_codes(folder / "model", text, sequence, first_level(sequence), name=f"codes{index}")
        if result["out_of_range"]:
            raise RuntimeError(f"agree: the model left its tables in {result['out_of_range']} look-ups")
        levels.append(agreement.code_levels(result["pin_last"], first, last))
    return np.concatenate(levels)


def first_level(sequence):
    """The ideal level of a run's first frame, where the transistors and the model start."""
    return float(codes.dac_levels(sequence[0]))


def main():
    found = runner.signoff_environment("agree")
    if found is None:
        return 2
    folder, header, netlist = Path(found[0]), found[1], found[2]
    wall = time.time()

    # The transistor runs, and the block runs with the model, each take a core.
    try:
        with ThreadPoolExecutor(max_workers=len(agreement.RUNS) + 1) as pool:
            runs = [pool.submit(transistor_levels, folder / f"run{index}", header, netlist, first, last)
                    for index, (first, last) in enumerate(agreement.RUNS)]
            modelled = pool.submit(model_levels, folder, header, netlist)
            results = [run.result() for run in runs]
            levels = modelled.result()
        measured = np.concatenate([found for found, _ in results])
        attempt = sum(tried for _, tried in results)
        error, code = agreement.largest_error(measured, levels)
    except (OSError, RuntimeError, ValueError) as failure:
        print(f"agree: {failure}; no figure", file=sys.stderr)
        return 1

    print("agree: nine codes held on the transistors (level shifters, switch array, OTA, bias and buffer, "
          "the last two extracted) and on the model with this corner's block runs, slow mode")
    print("code  transistors_v  model_v  difference_mv")
    for index, (left, right) in enumerate(zip(measured, levels)):
        print(f"{index}  {left:.6f}  {right:.6f}  {1e3 * (right - left):+.3f}")
    ideal = model.VREFN + 0.3 * np.arange(agreement.LEVELS)
    print(f"transistor_error_mv = {1e3 * np.max(np.abs(measured - ideal)):.3f}")
    print(f"worst_code = {code}")
    print(f"max_error_mv = {1e3 * abs(error):.3f}")
    print(f"reruns = {attempt}")
    runner.print_run_time(wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
