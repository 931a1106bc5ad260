import argparse
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np
from scipy.signal import windows

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from imacal import model, record, spectrum  # noqa: E402

OUT = ROOT / "doc" / "plots"
SIZE = (6.4, 3.6)
AMPLITUDES_DBFS = (-80, -60, -40, -20, -10, -6, -3, -1, -0.5)


def model_spectrum(sndr_folder):
    figure, axis = plt.subplots(figsize=SIZE)
    for mode, rate in model.SAMPLE_RATE.items():
        result = model.read_record(sndr_folder / "model" / f"{mode}_record.txt",
                                   model.SETTLE_FRAMES + spectrum.MODEL_FRAMES)
        pin = result["pin"][-spectrum.MODEL_FRAMES:]
        window = windows.blackman(pin.size, sym=False)
        power = np.abs(np.fft.rfft((pin - pin.mean()) * window)) ** 2
        tone = power[spectrum.MODEL_SIGNAL_BINS[0]:spectrum.MODEL_SIGNAL_BINS[1] + 1].sum()
        frequency = np.arange(power.size) * rate / pin.size
        sndr = model.tone_sndr_db(result)
        axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / tone + 1e-30), lw=0.6,
                      label=f"{mode}: {rate / 1e3:g} kHz, SNDR {sndr:.1f} dB")
    axis.set_xlim(50, 1.28e6)
    axis.set_ylim(-170, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBc per bin")
    axis.set_title("Pin at -1 dBFS, model at tt, Blackman window, 51,200 frames", fontsize=10)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "model_spectrum.png", dpi=100)


def sndr_against_amplitude(sndr_folder, work):
    parameters = json.loads((sndr_folder / "parameters.json").read_text())
    figure, axis = plt.subplots(figsize=SIZE)
    for mode in ("fast", "slow"):
        text = model.parameter_text(parameters["charge"], parameters["buffer"], mode)
        values = []
        for amplitude in AMPLITUDES_DBFS:
            result = model.run_tone(work / f"{mode}{amplitude}", text, mode, model.tone_words(amplitude))
            values.append(model.tone_sndr_db(result))
        axis.plot(AMPLITUDES_DBFS, values, "o-", ms=3, label=mode)
    axis.set_xlabel("input (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title("SNDR against amplitude, model at tt")
    axis.grid(True, lw=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / "sndr_amplitude.png", dpi=100)


def buffer_thd(thd_folder, corner):
    data = record.read(thd_folder / "thd_out.txt", ["v(out)"])
    points = 4000
    grid = data.stop_time - 2e-3 / points * np.arange(points - 1, -1, -1)
    pin = np.interp(grid, data.time, data["v(out)"])
    # two whole periods, so the tone and its harmonics fall on every second bin without a window
    power = np.abs(np.fft.rfft(pin - pin.mean())) ** 2
    harmonics = np.arange(2, 42, 2)
    level = 10 * np.log10(power[harmonics] / power[2] + 1e-30)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.vlines(harmonics / 2, -140, level, lw=2)
    axis.plot(harmonics / 2, level, "o", ms=3)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-140, 5)
    axis.set_xticks(range(1, 21))
    axis.set_title(f"Buffer pin spectrum, 2.4 Vpp at 1 kHz, extracted, {corner}")
    axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "buffer_thd.png", dpi=100)


def settling(settle_folder, corner):
    data = record.read(settle_folder / "settle_record.txt", ["v(xcore.vo)", "v(ph2)"])
    time = data.time * 1e9
    shown = time > 1100
    final = np.interp(1561, time, data["v(xcore.vo)"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(time[shown], data["v(xcore.vo)"][shown], label="VO")
    top.plot(time[shown], data["v(xcore.vg)"][shown], label="VG")
    top.plot(time[shown], data["v(ph2)"][shown], label="PH2 (logic)", lw=0.6)
    top.set_ylabel("V")
    top.legend(fontsize=8)
    top.set_title(f"Largest PH2 step, all units VREFN to VREFP, fast mode, {corner}")
    bottom.plot(time[shown], 1e3 * (data["v(xcore.vo)"][shown] - final))
    bottom.axhline(1.2, color="k", lw=0.5)
    bottom.axhline(-1.2, color="k", lw=0.5)
    bottom.set_ylim(-10, 10)
    bottom.set_ylabel("VO error (mV)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "settling.png", dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sndr", type=Path, required=True)
    parser.add_argument("--thd", type=Path, required=True)
    parser.add_argument("--thd-corner", required=True)
    parser.add_argument("--settle", type=Path, required=True)
    parser.add_argument("--settle-corner", required=True)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "datasheet")
    arguments = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    model_spectrum(arguments.sndr)
    sndr_against_amplitude(arguments.sndr, arguments.work)
    buffer_thd(arguments.thd, arguments.thd_corner)
    settling(arguments.settle, arguments.settle_corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
