import math
import re
import resource
import sys
from pathlib import Path

import numpy

from imacal import record, runner

DC_DECK = runner.ROOT / "benches" / "model_buffer_dc.sp"
TONE_DECK = runner.ROOT / "benches" / "model_buffer_tone.sp"
AC_DECK = runner.ROOT / "benches" / "model_buffer_ac.sp"
DC_RECORD = "model_buffer_dc.txt"
TONE_RECORD = "model_buffer_tone.txt"
AC_RECORD = "model_buffer_ac.txt"
STEP_RECORD = "model_buffer_step.txt"
NOISE_FIGURE = "noise_v_per_rthz"

# TONE AND MODES
# The model's tone is -1 dBFS of the 1.2 V full-scale amplitude about 1.5 V, with 1280 frames a period.
MIDSCALE = 1.5
AMPLITUDE = 1.2 * 10 ** (-1 / 20)
MODES = {
    "slow": {"speed": 0, "tone_hz": 400.0, "noise_hz": (10.0, 2e3)},
    "fast": {"speed": 1, "tone_hz": 2000.0, "noise_hz": (10.0, 1e4)},
}

# DC SWEEP
# The deck sweeps 0.2 to 2.8 V in 1 mV steps; the model reads the curve on exactly this grid.
SWEEP = numpy.round(numpy.linspace(0.2, 2.8, 2601), 6)
SWEEP_TOLERANCE = 1e-9

# HANDOVER STEP
# As benches/buffer_step.sp: the offset curve from 0.4 to 2.6 V loses its least-squares line, and the step
# is the largest change of the rest across any 200 mV window, which holds one pair's turn-on or turn-off.
STEP_RANGE = (0.4, 2.6)
STEP_WINDOW = 0.2

# DYNAMICS
# The AC deck's levels, in its loop's order. The model's lag at a level is a1 of 1/(1 + a1 s + a2 s^2)
# fitted to the response up to 1 MHz, the low-frequency group delay; a2 takes the bend above it. Up to 3 MHz it bends to follow the response near the handover, where a slow tail
# gives a1 of 235 ns at 0.6 V at ss_cold in the slow mode, and the held code 2 of the agree bench reads
# 2.56 mV against 0.25 mV with the fit up to 1 MHz.
DYNAMICS_LEVELS = numpy.round(numpy.linspace(0.3, 2.7, 33), 6)
FIT_TO_HZ = 1e6
FIT_FROM_POINTS = 10
STEP_UP = (100e-9, 2e-6)  # the step's rise and fall, from the deck's pulse
SLEW_WINDOW = 5e-9
SLEW_GRID = 0.25e-9

# TRANSIENT
# With 500 time points a period, the harmonics read within 0.01 uV of 2000 points a period at tt, and
# within 0.03 uV of 2000 points at reltol 1e-6 at ss_cold and in a mismatch sample at tt.
STEPS_A_PERIOD = 500
PERIODS = 2
GRID_POINTS = 4096
HARMONICS = (2, 3, 4, 5)
# Two periods of a settled pin repeat: what lies between the harmonics must stay below this.
SETTLED_LIMIT = 1e-6


class TransferError(ValueError):
    pass


# DC CURVE
def dc_curve(data):
    """VO and the pin from a DC record, checked to hold the whole sweep grid."""
    vo = data.time
    if vo.size != SWEEP.size or numpy.max(numpy.abs(vo - SWEEP)) > SWEEP_TOLERANCE:
        raise TransferError(f"{data.path}: the sweep holds {vo.size} points from {vo[0]:.6g} to {vo[-1]:.6g} V, "
                            f"not the {SWEEP.size} points from {SWEEP[0]} to {SWEEP[-1]} V in 1 mV")
    return SWEEP.copy(), numpy.array(data["v(out)"], dtype=float)


def _finite_curve(vo, out):
    vo = numpy.asarray(vo, dtype=float)
    out = numpy.asarray(out, dtype=float)
    if vo.ndim != 1 or vo.shape != out.shape or vo.size < 2:
        raise TransferError(f"the curve needs two matching rows of points, got shapes {vo.shape} and {out.shape}")
    if not (numpy.all(numpy.isfinite(vo)) and numpy.all(numpy.isfinite(out))):
        raise TransferError("the curve holds a value that is not finite")
    if numpy.any(numpy.diff(vo) <= 0):
        raise TransferError("VO does not rise along the curve")
    return vo, out


def offset_v(vo, out, level=MIDSCALE):
    """out - VO at VO = level, which must be a point of the curve."""
    vo, out = _finite_curve(vo, out)
    index = int(numpy.argmin(numpy.abs(vo - level)))
    if abs(vo[index] - level) > SWEEP_TOLERANCE:
        raise TransferError(f"the curve has no point at {level} V")
    return float(out[index] - vo[index])


def handover_step_mv(vo, out):
    """The largest change of the line-removed offset across a 200 mV window, in mV."""
    vo, out = _finite_curve(vo, out)
    inside = (vo >= STEP_RANGE[0] - SWEEP_TOLERANCE) & (vo <= STEP_RANGE[1] + SWEEP_TOLERANCE)
    level = vo[inside]
    if level.size < 3 or level[0] > STEP_RANGE[0] + 1e-6 or level[-1] < STEP_RANGE[1] - 1e-6:
        raise TransferError(f"the curve does not cover {STEP_RANGE[0]} to {STEP_RANGE[1]} V")
    spacing = numpy.diff(level)
    if numpy.ptp(spacing) > 1e-3 * spacing.mean():
        raise TransferError("the step measure needs a uniform sweep")
    window = int(round(STEP_WINDOW / spacing.mean()))
    if not 0 < window < level.size:
        raise TransferError("the 200 mV window does not fit the curve")
    rest = out[inside] - level
    slope, intercept = numpy.polyfit(level, rest, 1)
    residual = rest - (slope * level + intercept)
    return float(numpy.max(numpy.abs(residual[window:] - residual[:-window])) * 1e3)


# HARMONICS
# Harmonics are amplitudes referred to the fundamental's phase: H_k = X_k exp(-j k phi_1), so a static
# curve driven by a cosine gives real H_k of either sign.
def _referred(spectrum, bins):
    fundamental = spectrum[bins[1]]
    if abs(fundamental) == 0:
        raise TransferError("no fundamental")
    phase = numpy.angle(fundamental)
    return {order: complex(spectrum[index] * numpy.exp(-1j * order * phase)) for order, index in bins.items()}


def static_harmonics(vo, out, amplitude=AMPLITUDE, midscale=MIDSCALE):
    """Harmonics 1 to 5 of the curve driven by midscale + amplitude cos(wt): the static prediction S_k."""
    vo, out = _finite_curve(vo, out)
    if midscale - amplitude < vo[0] or midscale + amplitude > vo[-1]:
        raise TransferError(f"the curve from {vo[0]:.6g} to {vo[-1]:.6g} V does not hold the tone's swing")
    angle = 2 * numpy.pi * numpy.arange(GRID_POINTS) / GRID_POINTS
    pin = numpy.interp(midscale + amplitude * numpy.cos(angle), vo, out)
    spectrum = numpy.fft.rfft(pin) * 2 / GRID_POINTS
    referred = _referred(spectrum, {order: order for order in (1,) + HARMONICS})
    return {order: value.real for order, value in referred.items()}


def tone_harmonics(data, tone_hz):
    """Harmonics 1 to 5 of the pin over the two whole periods that end at the stop time."""
    period = 1 / tone_hz
    step = PERIODS * period / GRID_POINTS
    grid = data.stop_time - PERIODS * period + step * numpy.arange(GRID_POINTS)
    if data.time[0] > grid[0] + 1e-3 * step:
        raise TransferError(f"{data.path} starts at {data.time[0]:.9g} s, after the first point of the "
                            f"analysis grid at {grid[0]:.9g} s")
    pin = numpy.interp(grid, data.time, data["v(out)"])
    spectrum = numpy.fft.rfft(pin) * 2 / GRID_POINTS
    between = max(abs(spectrum[index]) for index in range(1, PERIODS * (max(HARMONICS) + 1)) if index % PERIODS)
    if between > SETTLED_LIMIT:
        raise TransferError(f"{data.path}: the two periods differ by {between * 1e6:.3g} uV between the "
                            "harmonics; the pin has not settled")
    return _referred(spectrum, {order: PERIODS * order for order in (1,) + HARMONICS})


# DYNAMICS
def ac_blocks(path, levels=DYNAMICS_LEVELS):
    """One (frequency, complex gain) pair a level from the AC deck's record, one table a level."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TransferError(f"cannot read {path}: {error.strerror or error}") from error
    blocks, rows = [], None
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        if line.split()[0] == "frequency":
            rows = []
            blocks.append(rows)
            continue
        if rows is None:
            raise TransferError(f"{path}, line {number}: numbers before the first names")
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise TransferError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise TransferError(f"{path}, line {number}: {len(values)} values, frequency and a gain needed")
        rows.append(values)
    if len(blocks) != len(levels):
        raise TransferError(f"{path}: {len(blocks)} levels, {len(levels)} needed")
    result = []
    for level, rows in zip(levels, blocks):
        data = numpy.array(rows)
        if data.shape[0] < FIT_FROM_POINTS or numpy.any(numpy.diff(data[:, 0]) <= 0):
            raise TransferError(f"{path}: the response at {level} V holds {data.shape[0]} rising frequencies")
        result.append((data[:, 0], data[:, 1] + 1j * data[:, 2]))
    return result


def fit_dynamics(frequency, gain, to_hz=FIT_TO_HZ):
    """a1 and a2 of H = H0 / (1 + a1 s + a2 s^2), from the response up to to_hz: 1/H is fitted linearly."""
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    inside = frequency <= to_hz
    if numpy.count_nonzero(inside) < FIT_FROM_POINTS:
        raise TransferError(f"fewer than {FIT_FROM_POINTS} points up to {to_hz:g} Hz")
    if numpy.any(gain[inside] == 0) or not numpy.all(numpy.isfinite(gain[inside])):
        raise TransferError("the response holds a zero or a value that is not finite")
    # s in 1/us keeps the columns of the fit near one another in size
    s = 2j * numpy.pi * frequency[inside] * 1e-6
    columns = numpy.stack([numpy.ones(s.size), s, s * s], axis=1)
    inverse = 1 / gain[inside]
    solution = numpy.linalg.lstsq(numpy.vstack([columns.real, columns.imag]),
                                  numpy.concatenate([inverse.real, inverse.imag]), rcond=None)[0]
    a1 = solution[1] / solution[0] * 1e-6
    a2 = solution[2] / solution[0] * 1e-12
    if not (a1 > 0 and a2 > 0):
        raise TransferError(f"the fit gives a1 = {a1:.3g} s and a2 = {a2:.3g} s^2, which are not both positive")
    return float(a1), float(a2)


def slew_rates(time, out, edges=STEP_UP, window=SLEW_WINDOW, grid=SLEW_GRID):
    """The largest rise after the first edge and the largest fall after the second, over any window, in V/s."""
    time = numpy.asarray(time, dtype=float)
    out = numpy.asarray(out, dtype=float)
    if time[0] > edges[0] or time[-1] < edges[1] + 20 * window:
        raise TransferError(f"the step record from {time[0]:.3g} to {time[-1]:.3g} s misses an edge")
    width = int(round(window / grid))

    def largest(start, stop, sign):
        points = numpy.arange(start, stop, grid)
        sampled = sign * numpy.interp(points, time, out)
        return float(numpy.max(sampled[width:] - sampled[:-width]) / window)

    rise = largest(edges[0], edges[1], 1)
    fall = largest(edges[1], time[-1], -1)
    if not (rise > 0 and fall > 0):
        raise TransferError(f"the step record rises at {rise:.3g} and falls at {fall:.3g} V/s")
    return rise, fall


def thd_dbc(harmonics):
    """Harmonics 2 to 5 against the fundamental, in dBc."""
    power = sum(abs(harmonics[order]) ** 2 for order in HARMONICS)
    return float(10 * numpy.log10(power / abs(harmonics[1]) ** 2 + 1e-300))


# RUNS
def printed_figure(path, name):
    """The value printed as 'name = number' in an ngspice log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TransferError(f"cannot read {path}: {error.strerror or error}") from error
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise TransferError(f"{path}: {len(found)} lines '{name} = number', one needed")
    try:
        value = float(found[0])
    except ValueError:
        raise TransferError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise TransferError(f"{path}: {name} = {found[0]} is not finite")
    return value


def _run(folder, deck, header, netlist, setup, output):
    """Write the deck into folder with setup after the includes, run ngspice, and return its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    runner.write_spiceinit(folder)
    (folder / output).unlink(missing_ok=True)
    (folder / deck.name).write_text(runner.command_deck(deck, header, netlist, setup))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    passed = runner.run_deck(folder, deck.name, None)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if not passed:
        raise TransferError(f"ngspice failed on {folder / deck.name} (see {deck.stem}.log)")
    return cpu


def _read(path, columns, stop_column=record.STOP_COLUMN):
    try:
        return record.read(path, columns, stop_column)
    except record.RecordError as error:
        raise TransferError(str(error)) from error


def mode_figures(folder, header, netlist, mode):
    """Run one mode's decks in folder; its figures and its runs."""
    settings = MODES[mode]
    low, high = settings["noise_hz"]
    dc_cpu = _run(folder, DC_DECK, header, netlist,
                  f".param speed={settings['speed']} noise_from_hz={low:g} noise_to_hz={high:g}", DC_RECORD)
    tone_cpu = _run(folder, TONE_DECK, header, netlist,
                    f".param speed={settings['speed']} tone_hz={settings['tone_hz']:g} "
                    f"amplitude={AMPLITUDE:.12g} steps={STEPS_A_PERIOD}", TONE_RECORD)
    ac_cpu = _run(folder, AC_DECK, header, netlist, f".param speed={settings['speed']}", STEP_RECORD)

    vo, out = dc_curve(_read(folder / DC_RECORD, ["v(out)"], stop_column=None))
    noise = printed_figure(folder / f"{DC_DECK.stem}.log", NOISE_FIGURE)
    if noise <= 0:
        raise TransferError(f"{folder}: noise density {noise} V/rtHz is not positive")
    static = static_harmonics(vo, out)
    tone = tone_harmonics(_read(folder / TONE_RECORD, ["v(out)"]), settings["tone_hz"])
    fits = [fit_dynamics(frequency, gain) for frequency, gain in ac_blocks(folder / AC_RECORD)]
    step = _read(folder / STEP_RECORD, ["v(out)"])
    rise, fall = slew_rates(step.time, step["v(out)"])
    figures = {
        "vo_v": vo.tolist(),
        "out_v": out.tolist(),
        "step_mv": handover_step_mv(vo, out),
        "vos_v": offset_v(vo, out),
        "tone_hz": settings["tone_hz"],
        "amplitude_v": AMPLITUDE,
        "levels_v": DYNAMICS_LEVELS.tolist(),
        "lag_s": [a1 for a1, _ in fits],
        "curvature_s2": [a2 for _, a2 in fits],
        "rise_v_per_s": rise,
        "fall_v_per_s": fall,
        "static_thd_dbc": thd_dbc(static),
        "tone_thd_dbc": thd_dbc(tone),
        "noise_v_per_rthz": noise,
    }
    runs = [
        {"name": f"{mode}/{DC_DECK.name}", "what": f"{mode} mode: DC sweep 0.2 to 2.8 V and noise {low:g} to {high:g} Hz",
         "cpu_s": dc_cpu},
        {"name": f"{mode}/{TONE_DECK.name}", "what": f"{mode} mode: {settings['tone_hz']:g} Hz tone, two periods",
         "cpu_s": tone_cpu},
        {"name": f"{mode}/{AC_DECK.name}", "what": f"{mode} mode: AC at {DYNAMICS_LEVELS.size} levels and a full-scale step",
         "cpu_s": ac_cpu},
    ]
    return figures, runs


def check_figures(figures):
    """Raise unless every scalar figure is there and finite."""
    for name in ("step_mv", "vos_v", "static_thd_dbc", "tone_thd_dbc", "noise_v_per_rthz", "rise_v_per_s",
                 "fall_v_per_s"):
        value = figures.get(name)
        if not isinstance(value, float) or not math.isfinite(value):
            raise TransferError(f"figure {name} is {value!r}, not a finite number")
    for name in ("lag_s", "curvature_s2"):
        values = figures.get(name)
        if not values or len(values) != len(figures["levels_v"]) or not all(math.isfinite(v) and v > 0 for v in values):
            raise TransferError(f"figure {name} needs one positive value a level")


def run(folder, header, netlist):
    """The buffer's transfer for the model in both modes, from its decks run in folder/slow and folder/fast."""
    result = {"modes": {}, "runs": []}
    for mode in MODES:
        figures, runs = mode_figures(Path(folder) / mode, header, netlist, mode)
        check_figures(figures)
        result["modes"][mode] = figures
        result["runs"].extend(runs)
    return result


def main():
    environment = runner.signoff_environment("buffer_transfer")
    if environment is None:
        return 2
    folder, header, netlist = environment
    try:
        result = run(Path(folder) / "buffer_transfer", header, netlist)
    except (OSError, ValueError) as error:
        print(f"buffer_transfer: {error}", file=sys.stderr)
        return 1
    for mode, figures in result["modes"].items():
        for name in ("step_mv", "vos_v", "static_thd_dbc", "tone_thd_dbc", "noise_v_per_rthz"):
            print(f"{mode}_{name} = {figures[name]:.6g}")
        for level, a1, a2 in zip(figures["levels_v"], figures["lag_s"], figures["curvature_s2"]):
            print(f"{mode}_lag_ns_{level:.2f} = {a1 * 1e9:.3f}  {mode}_fn_mhz_{level:.2f} = "
                  f"{1e-6 / (2 * math.pi * math.sqrt(a2)):.3f}")
        print(f"{mode}_rise_v_us = {figures['rise_v_per_s'] * 1e-6:.3f}")
        print(f"{mode}_fall_v_us = {figures['fall_v_per_s'] * 1e-6:.3f}")
    for entry in result["runs"]:
        print(f"cpu_s_{entry['name'].replace('/', '_').removesuffix('.sp')} = {entry['cpu_s']:.2f}")
    print(f"cpu_s = {sum(entry['cpu_s'] for entry in result['runs']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
