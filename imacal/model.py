import subprocess
from pathlib import Path

import numpy as np

from imacal import ntf, spectrum

ROOT = Path(__file__).resolve().parent.parent
TONE_VVP = ROOT / "build" / "model" / "imacal_model.vvp"
CODES_VVP = ROOT / "build" / "model" / "imacal_codes.vvp"
BUFFER_VVP = ROOT / "build" / "model" / "imacal_buffer.vvp"

VREFP, VREFN, VCM = 2.7, 0.3, 1.5
SAMPLE_RATE = {"slow": 512e3, "fast": 2.56e6}
SPEED_BIT = {"slow": 0, "fast": 1}

# TONE RECORD
# 40 periods of 1280 frames after 2000 frames of settling, at -1 dBFS (architecture, Model).
TONE_DBFS = -1.0
TONE_PERIODS = 40
SETTLE_FRAMES = 2000
NOISE_SEED = 20480

OTA_GRID = (0.2, 0.01, 261)

# FRAME
# Sub-steps a frame: a whole number a slot, so that the last slot's mean is a sum of whole sub-steps; each
# takes VO's exact mean over it, so the buffer's steps set their length.
SLOT_SECONDS = 1 / 20.48e6
FRAME_SLOTS = {"slow": 40, "fast": 8}
SUBSTEPS = {"slow": 40, "fast": 32}

# BUFFER'S ORDER
# The fast mode's frame means follow the tones on transistors best with a first-order lag at the pin's level
# (0.51 dB and 17.5 uV a bin at ss_cold, against 0.26 to 0.39 dB and 30 to 40 uV at H3 and H5 with a2 fitted
# up to 1 to 5 MHz). A slow frame is eight lags long and its last slot sees the step's shape: there the
# first order leaves 2.9 mV at code 2 of the agree bench at ss_cold, where the AC runs show a zeta of 0.7 to
# 1 at 1.5 to 1.9 MHz, so the slow mode takes the second order.
BUFFER_ORDER = {"slow": 2, "fast": 1}

# TERMS
# Each error term can be switched off by the parameter file: the frame path (VO's path in PH2 and the
# glitches) and the buffer's dynamics by their own lines, the handover step by writing the static curve's
# straight line for the curve, the held charge's change with the level by writing its mid-scale value at
# every level, and the noise by a zero sigma.
TERMS = ("path", "dynamics", "handover", "charge", "noise")
LINE_RANGE = (0.4, 2.6)


def _finite(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"model parameter {name} is not finite")
    return value


def _table(values, count, name):
    values = np.asarray(values, dtype=float)
    if values.size != count or not np.all(np.isfinite(values)):
        raise ValueError(f"model table {name} must hold {count} finite values")
    return " ".join(f"{value:.12e}" for value in values)


def parameter_text(charge, buffer, mode, noise_seed=NOISE_SEED, noise=True, terms=TERMS):
    """The model's parameter file for one mode, from the charge-transfer and buffer runs' dicts.

    noise=False leaves the noise out, for a comparison with transistor runs, which are silent; terms names
    the error terms that are on.
    """
    if mode not in SAMPLE_RATE:
        raise ValueError(f"unknown mode {mode!r}")
    unknown = set(terms) - set(TERMS)
    if unknown:
        raise ValueError(f"unknown terms {sorted(unknown)}, expected some of {TERMS}")
    try:
        transfer = charge["modes"][mode]
        output = buffer["modes"][mode]
        units = [_finite("cu", value) for value in charge["cu_f"]]
        ota = transfer if "ota_vo_v" in transfer else charge
        ota_vo = np.asarray(ota["ota_vo_v"], dtype=float)
        ota_vg = np.asarray(ota["ota_vg_v"], dtype=float)
        buffer_vo = np.asarray(output["vo_v"], dtype=float)
        buffer_out = np.asarray(output["out_v"], dtype=float)
        levels = np.asarray(output["levels_v"], dtype=float)
        lag = np.asarray(output["lag_s"], dtype=float)
        glitch = np.interp(levels, np.asarray(transfer["glitch_vo_v"], dtype=float),
                           np.asarray(transfer["glitch_v"], dtype=float))
        charge_error = np.interp(levels, np.asarray(transfer["glitch_vo_v"], dtype=float),
                                 np.asarray(transfer["charge_c"], dtype=float))
        rise = _finite("rise", output["rise_v_per_s"])
        fall = _finite("fall", output["fall_v_per_s"])
        jump = _finite("jump", transfer["jump"])
        density = np.hypot(_finite("noise", transfer["noise_v_per_rthz"]), _finite("noise", output["noise_v_per_rthz"]))
        lines = [
            f"vrefp {VREFP}", f"vrefn {VREFN}", f"vcm {VCM}",
            "cu " + " ".join(f"{value:.12e}" for value in units),
            f"cf {_finite('cf', charge['cf_f']):.12e}",
            f"cp {_finite('cp', charge['cp_f']):.12e}",
            f"tau {_finite('tau', transfer['tau_s']):.12e}",
            f"slew {_finite('slew', transfer['slew_v_per_s']):.12e}",
            f"ph2 {_finite('ph2', transfer['ph2_s']):.12e}",
            f"frame {FRAME_SLOTS[mode] * SLOT_SECONDS:.12e} {SLOT_SECONDS:.12e} {SUBSTEPS[mode]}",
            f"jump {jump:.12e}",
            f"path {int('path' in terms)}",
            f"dynamics {int('dynamics' in terms)}",
        ]
    except KeyError as missing:
        raise ValueError(f"model parameter {missing} is missing") from missing
    if len(units) != 8:
        raise ValueError(f"{len(units)} unit capacitors, 8 needed")
    if ota_vo.size < 2 or ota_vo.size != ota_vg.size or np.any(np.diff(ota_vo) <= 0):
        raise ValueError("the OTA table needs ascending VO with one VG a point")
    start, step, count = OTA_GRID
    grid = start + step * np.arange(count)
    if ota_vo[0] > grid[0] + 1e-9 or ota_vo[-1] < grid[-1] - 1e-9:
        raise ValueError(f"the OTA table spans {ota_vo[0]:.3f} to {ota_vo[-1]:.3f} V, not {grid[0]} to {grid[-1]} V")
    lines.append(f"ota {start} {step} {count} " + _table(np.interp(grid, ota_vo, ota_vg), count, "ota"))

    steps = np.diff(buffer_vo)
    if buffer_vo.size < 2 or buffer_vo.size != buffer_out.size or np.ptp(steps) > 1e-9 or steps[0] <= 0:
        raise ValueError("the buffer table needs a uniform ascending VO grid with one output a point")
    if "handover" not in terms:
        buffer_out = straight_line(buffer_vo, buffer_out)
    lines.append(f"buffer {buffer_vo[0]:.9f} {steps[0]:.9f} {buffer_vo.size} "
                 + _table(buffer_out, buffer_vo.size, "buffer"))

    spacing = np.diff(levels)
    if levels.size < 2 or np.ptp(spacing) > 1e-9 or spacing[0] <= 0:
        raise ValueError("the buffer's dynamics need a uniform ascending grid of levels")
    lines.append(f"levels {levels[0]:.9f} {spacing[0]:.9f} {levels.size}")
    lines.append("glitch " + _table(glitch, levels.size, "glitch"))
    if "charge" not in terms:
        charge_error = np.full(levels.size, np.interp(VCM, levels, charge_error))
    lines.append("charge " + _table(charge_error, levels.size, "charge"))
    if np.any(lag <= 0):
        raise ValueError("the buffer's lag must be positive at every level")
    lines.append("lag " + _table(lag, levels.size, "lag"))
    lines.append(f"order {BUFFER_ORDER[mode]}")
    if BUFFER_ORDER[mode] == 2:
        curvature = np.asarray(output["curvature_s2"], dtype=float)
        if np.any(curvature <= 0):
            raise ValueError("the buffer's a2 must be positive at every level")
        lines.append("curvature " + _table(curvature, levels.size, "curvature"))
    lines.append(f"slew_buffer {rise:.12e} {fall:.12e}")

    # White noise a frame with the in-band density of the OTA, units and buffer.
    sigma = density * np.sqrt(SAMPLE_RATE[mode] / 2) if noise and "noise" in terms else 0.0
    lines.append(f"noise {sigma:.12e} {int(noise_seed)}")
    return "\n".join(lines) + "\n"


def straight_line(vo, out, span=LINE_RANGE):
    """The static curve's least-squares line over span, on the curve's own grid: the curve less its handover."""
    vo = np.asarray(vo, dtype=float)
    out = np.asarray(out, dtype=float)
    inside = (vo >= span[0] - 1e-9) & (vo <= span[1] + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"the buffer curve holds fewer than 3 points from {span[0]} to {span[1]} V")
    slope, intercept = np.polyfit(vo[inside], out[inside], 1)
    return slope * vo + intercept


def ideal_parameters(units=None, vos=0.0, gain=None, buffer_offset=0.0):
    """Parameter dicts of an ideal DCT, OTA and buffer, in the block runs' format, for tests."""
    units = [250e-15] * 8 if units is None else units
    vo = np.linspace(0.2, 2.8, 2601)
    ota_vg = vos - (vo - VCM) / gain if gain else np.full(vo.size, vos)
    transfer = {"tau_s": 5e-9, "slew_v_per_s": 20e6, "q_inj_c": 0.0, "ph2_s": 180e-9, "noise_v_per_rthz": 0.0,
                "glitch_vo_v": [0.6, 1.5, 2.4], "glitch_v": [0.0, 0.0, 0.0], "charge_c": [0.0, 0.0, 0.0], "jump": 0.0}
    charge = {"cu_f": list(units), "cf_f": 8e-12, "cp_f": 0.0, "ota_vo_v": list(vo), "ota_vg_v": list(ota_vg),
              "modes": {"slow": dict(transfer, ph2_s=960e-9), "fast": dict(transfer)}}
    # A buffer of 10 ns lag, in the second order with 3 ns squared, that never slews.
    levels = np.linspace(0.3, 2.7, 17)
    output = {"vo_v": list(vo), "out_v": list(vo + buffer_offset), "noise_v_per_rthz": 0.0,
              "levels_v": list(levels), "lag_s": [10e-9] * levels.size, "curvature_s2": [(3e-9) ** 2] * levels.size,
              "rise_v_per_s": 1e12, "fall_v_per_s": 1e12}
    return charge, {"modes": {"slow": dict(output), "fast": dict(output)}}


def read_record(path, frames):
    """The model's record: frame, ones in the code, VO and VG at the frame's end, the pin's frame mean, its last
    slot's mean and VO's frame mean a line, and its out-of-range count."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"model record {path} cannot be read: {error}") from error
    if not lines or not lines[-1].startswith("# out_of_range "):
        raise ValueError(f"model record {path} has no closing line, so the run did not finish")
    out_of_range = int(lines[-1].split()[2])
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[:-1]])
    except ValueError as error:
        raise ValueError(f"model record {path} holds a line that is not seven numbers") from error
    if data.shape != (frames, 7) or not np.all(np.isfinite(data)):
        raise ValueError(f"model record {path} holds {data.shape} values, {frames} frames of 7 needed")
    if not np.array_equal(data[:, 0], np.arange(1, frames + 1)):
        raise ValueError(f"model record {path} skips or repeats a frame")
    return {"ones": data[:, 1].astype(int), "vo": data[:, 2], "vg": data[:, 3], "pin": data[:, 4],
            "pin_last": data[:, 5], "vo_mean": data[:, 6], "out_of_range": out_of_range}


def simulate(vvp, folder, arguments, timeout):
    if not Path(vvp).exists():
        raise RuntimeError(f"{vvp} is missing: run make build")
    result = subprocess.run(["vvp", "-n", str(vvp), *arguments], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise RuntimeError(f"the model failed ({result.returncode}):\n{result.stdout}{result.stderr}")


def tone_words(dbfs=TONE_DBFS):
    """Input words of the model's tone record: 1280 frames a period, settling frames first."""
    length = TONE_PERIODS * 1280
    return ntf.sine_words(dbfs, TONE_PERIODS, length, SETTLE_FRAMES)


def run_tone(folder, text, mode, words=None, vvp=TONE_VVP, timeout=600):
    """The model driven by the chip's logic; the record of every frame."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    words = tone_words() if words is None else np.asarray(words)
    (folder / f"{mode}_parameters.txt").write_text(text)
    (folder / f"{mode}_words.hex").write_text("".join(f"{int(word) & 0xffff:04x}\n" for word in words))
    record = folder / f"{mode}_record.txt"
    simulate(vvp, folder, [f"+parameters={mode}_parameters.txt", f"+words={mode}_words.hex",
                            f"+frames={len(words)}", f"+speed={SPEED_BIT[mode]}", f"+record={record.name}"],
              timeout)
    return read_record(record, len(words))


def tone_sndr_db(record):
    """SNDR of the model's pin over the 51,200 frames after settling (spectrum.model_sndr_db)."""
    return spectrum.model_sndr_db(record["pin"][-spectrum.MODEL_FRAMES:])


def run_codes(folder, text, codes, vo, name="codes", vvp=CODES_VVP, timeout=120, vg=None):
    """The model holding the given thermometer codes a frame each, from VO = vo (and VG = vg, else VG holding
    VO); the record."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}_parameters.txt").write_text(text)
    (folder / f"{name}.hex").write_text("".join(f"{int(code) & 0xff:02x}\n" for code in codes))
    record = folder / f"{name}_record.txt"
    simulate(vvp, folder, [f"+parameters={name}_parameters.txt", f"+codes={name}.hex", f"+frames={len(codes)}",
                            f"+vo={vo:.12e}", f"+record={record.name}"] + ([] if vg is None else [f"+vg={vg:.12e}"]),
             timeout)
    return read_record(record, len(codes))
