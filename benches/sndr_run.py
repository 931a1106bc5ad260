import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from imacal import buffer_transfer, charge_transfer, model, runner, spectrum  # noqa: E402

MODES = ("slow", "fast")


def block_runs(folder, header, netlist):
    """The switch array, OTA and buffer runs at signoff's corner and sample, two at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        charge = pool.submit(charge_transfer.run, folder / "charge", header, netlist)
        output = pool.submit(buffer_transfer.run, folder / "buffer", header, netlist)
        return charge.result(), output.result()


def tone_runs(folder, charge, output):
    """The model in both modes with these parameters; each mode's record."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {mode: pool.submit(model.run_tone, folder / "model", model.parameter_text(charge, output, mode), mode)
                for mode in MODES}
        return {mode: run.result() for mode, run in runs.items()}


def parameter_lines(charge, output):
    units = np.asarray(charge["cu_f"])
    lines = [
        f"unit_sum_pf = {1e12 * units.sum():.5f}",
        f"unit_spread_pct = {100 * units.std() / units.mean():.4f}",
        f"cf_pf = {1e12 * charge['cf_f']:.5f}",
        f"cp_ff = {1e15 * charge['cp_f']:.2f}",
    ]
    for mode in MODES:
        transfer, buffer = charge["modes"][mode], output["modes"][mode]
        ota = transfer if "vos_v" in transfer else charge
        lines.append(f"ota_vos_{mode}_mv = {1e3 * ota['vos_v']:.4f}")
        for point, gain in ota["ota_gain_db"].items():
            lines.append(f"ota_gain_{mode}_{point.replace('.', 'v')}_db = {gain:.2f}")
        lines += [
            f"tau_{mode}_ns = {1e9 * transfer['tau_s']:.3f}",
            f"slew_{mode}_v_us = {1e-6 * transfer['slew_v_per_s']:.3f}",
            f"q_inj_{mode}_fc = {1e15 * transfer['q_inj_c']:.4f}",
            f"buffer_step_{mode}_mv = {buffer['step_mv']:.4f}",
            f"buffer_vos_{mode}_mv = {1e3 * buffer['vos_v']:.4f}",
            f"buffer_tone_thd_{mode}_dbc = {buffer['tone_thd_dbc']:.2f}",
            f"buffer_lag_{mode}_1v5_ns = {1e9 * np.interp(1.5, buffer['levels_v'], buffer['lag_s']):.2f}",
            f"buffer_lag_{mode}_max_ns = {1e9 * max(buffer['lag_s']):.2f}",
            f"buffer_rise_{mode}_v_us = {1e-6 * buffer['rise_v_per_s']:.3f}",
            f"buffer_fall_{mode}_v_us = {1e-6 * buffer['fall_v_per_s']:.3f}",
            f"jump_{mode} = {transfer['jump']:.4f}",
            f"glitch_{mode}_span_mv = {1e3 * np.ptp(transfer['glitch_v']):.4f}",
            f"noise_{mode}_nv_rthz = {1e9 * np.hypot(transfer['noise_v_per_rthz'], buffer['noise_v_per_rthz']):.2f}",
        ]
    return lines


def main():
    found = runner.signoff_environment("sndr")
    if found is None:
        return 2
    folder, header, netlist = Path(found[0]), found[1], found[2]
    wall = time.time()
    try:
        charge, output = block_runs(folder, header, netlist)
        (folder / "parameters.json").write_text(json.dumps({"charge": charge, "buffer": output}, indent=1))
        records = tone_runs(folder, charge, output)
        figures = {}
        for mode, result in records.items():
            if result["out_of_range"]:
                raise RuntimeError(f"the {mode} model left its tables in {result['out_of_range']} look-ups")
            pin = result["pin"][-spectrum.MODEL_FRAMES:]
            figures[mode] = (model.tone_sndr_db(result), spectrum.model_harmonics_dbc(pin))
    except (OSError, KeyError, RuntimeError, ValueError) as failure:
        print(f"sndr: {failure}; no figure", file=sys.stderr)
        return 1

    print("sndr: real-number model (the chip's RTL with the DCT, OTA and buffer as equations) at -1 dBFS, "
          "51,200 frames with a Blackman window; its parameters come from this corner's and sample's block runs:")
    for run in charge.get("runs", []) + output.get("runs", []):
        print(f"  {run['name']}: {run['what']} ({run['cpu_s']:.0f} s)")
    print("the noise is an estimate from .noise, added as seeded samples a frame")
    for line in parameter_lines(charge, output):
        print(line)
    for mode in MODES:
        sndr, harmonics = figures[mode]
        for order, level in harmonics.items():
            print(f"h{order}_{mode}_dbc = {level:.2f}")
        print(f"sndr_{mode}_db = {sndr:.3f}")
    runner.print_run_time(wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
