import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from imacal import record, runner

BENCHES = runner.ROOT / "benches"
TIMEOUT = 1800
# After the phase gating and the level shifters' keepers changed, the operating points of model_step (tt,
# mismatch sample 1) and model_glitch (sample 3) failed with gmin 1e-11 too; a shunt of 1e12 Ohm at every node,
# as the agree deck has, converges both. It leaks 1.5 pA from VG, 3 aC a slow frame.
RETRIES = (runner.RETRY_OPTIONS[0], ".options rshunt=1e12")

# FRAME TIMING
SLOT_S = 48.828125e-9
MODES = {
    "slow": {"speed": 0, "frame_slots": 40, "ph2_slots": 20, "band_hz": 2e3},
    "fast": {"speed": 1, "frame_slots": 8, "ph2_slots": 4, "band_hz": 1e4},
}
NOISE_START_HZ = 10.0
BOLTZMANN = 1.380649e-23
VCM, VREFP, VREFN = 1.5, 2.7, 0.3

# OTA TABLE
TABLE_VO = np.round(np.linspace(0.2, 2.8, 131), 6)
GAIN_POINTS = (0.3, 1.5, 2.7)
GAIN_SPAN_V = 0.05
TABLE_GAP_V = 0.01
OTA_COLUMNS = ("v(vo)", "v(vg)", "v(vcm)")

# STEP DECK
# Codes of the frames of model_step.sp, whose run starts in phase 2 of frame 0, three slots before its end.
# q_inj comes from the frame where no unit changes: a deck draws each unit's mismatch in the order of its
# instances, so the step deck's units are not the array deck's, and the charge of a frame where units
# change would carry the difference.
STEP_CODES = (0, 0, 8)
STEP_FIRST_END_S = 3 * SLOT_S
STEP_CHARGE_FRAME = 1
STEP_BIG_FRAME = 2
STEP_COLUMNS = ("v(xcore.vo)", "v(xcore.vg)", "v(ph2src)", "v(xcore.xswitches.p2top)")
STEP_FAST_PH2_FIRST_SLOT = 4
READ_BEFORE_END_S = 1e-9

# GLITCH DECK
# Nine arrays, one held at each code's level through frame 1, from phase 2 of frame 0 as in the step deck,
# and a tenth that steps from 1.5 V by one level at the start of frame 1.
GLITCH_CODES = tuple(range(9))
GLITCH_LEVELS = tuple(round(VREFN + code * (VREFP - VREFN) / 8, 6) for code in GLITCH_CODES)
GLITCH_STEP_FROM = 1.5
GLITCH_NAMES = tuple(f"{level:.1f}".replace(".", "v") for level in GLITCH_LEVELS)
GLITCH_COLUMNS = tuple(f"v(vo{name})" for name in GLITCH_NAMES) + ("v(vostep)",)
GLITCH_VG_COLUMNS = tuple(f"v(vg{name})" for name in GLITCH_NAMES)
GLITCH_FRAME_START_S = 3 * SLOT_S
SLEW_WINDOW_S = 5e-9
SLEW_GRID_S = 0.25e-9


class ChargeTransferError(ValueError):
    pass


# PRINTED FIGURES
def printed(path, names):
    """Values printed as 'name = number' in a deck's log, by name; each must be there and finite."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ChargeTransferError(f"cannot read {path}: {error.strerror or error}") from error
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise ChargeTransferError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ChargeTransferError(f"{path}: no figure {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise ChargeTransferError(f"{path}: {name} is not finite")
    return found


def header_temperature(header):
    """The .temp of signoff's header, in degrees C."""
    match = re.search(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ChargeTransferError(f"{header}: no .temp line")
    return float(match.group(1))


# OTA AT DC
def ota_table(data, grid=TABLE_VO):
    """VG - VCM on the grid of VO from a record of the DC loop, whose VO rises with time."""
    vo = data["v(vo)"]
    offset = data["v(vg)"] - data["v(vcm)"]
    if vo.min() > grid[0] or vo.max() < grid[-1]:
        raise ChargeTransferError(f"{data.path}: VO spans {vo.min():.3f} to {vo.max():.3f} V, "
                                  f"short of {grid[0]} to {grid[-1]} V")
    inside = (vo >= grid[0] - 2 * TABLE_GAP_V) & (vo <= grid[-1] + 2 * TABLE_GAP_V)
    steps = np.diff(vo[inside])
    if np.any(steps <= 0):
        raise ChargeTransferError(f"{data.path}: VO does not rise steadily between {grid[0]} and {grid[-1]} V")
    if steps.max() > TABLE_GAP_V:
        raise ChargeTransferError(f"{data.path}: VO jumps by {steps.max() * 1e3:.1f} mV between points")
    return np.interp(grid, vo[inside], offset[inside])


def ota_gain(data, point, span=GAIN_SPAN_V):
    """A = -dVO/dVG at VO = point, from a straight line through the record within span of it."""
    vo = data["v(vo)"]
    offset = data["v(vg)"] - data["v(vcm)"]
    near = np.abs(vo - point) <= span
    if np.count_nonzero(near) < 3:
        raise ChargeTransferError(f"{data.path}: fewer than 3 points within {span} V of VO = {point} V")
    slope = np.polyfit(vo[near], offset[near], 1)[0]
    if not slope < 0:
        raise ChargeTransferError(f"{data.path}: VG - VCM does not fall as VO rises near {point} V")
    return -1 / slope


# CHARGE BALANCE AT VG
def injected_charge(cu, cf, cp, previous, present, references):
    """q_inj of frame n from (VG, VO) at the ends of phase 2 of frames n - 1 and n.

    references holds each unit's reference in frame n. A positive charge lowers VO.
    """
    cu = np.asarray(cu, dtype=float)
    references = np.asarray(references, dtype=float)
    if cu.shape != references.shape:
        raise ChargeTransferError(f"{cu.size} units against {references.size} references")
    (vg_before, vo_before), (vg, vo) = previous, present
    return float((cf + cu.sum()) * (vg - vo) + cp * vg - cf * (vg_before - vo_before)
                 - np.sum(cu * (VCM - references)) - cp * vg_before)


def code_references(code, units=8):
    """Each unit's reference for a thermometer code, unit 0 first."""
    return np.where(np.arange(units) < code, VREFP, VREFN)


def frame_ends(data, frame_s, frames, first_end_s, before_s=READ_BEFORE_END_S):
    """(VG, VO) just before the end of phase 2 of each frame, the first ending at first_end_s."""
    times = first_end_s + np.arange(frames) * frame_s - before_s
    if times[-1] > data.time[-1]:
        raise ChargeTransferError(f"{data.path}: record ends before frame {frames - 1} does")
    vg = np.interp(times, data.time, data["v(xcore.vg)"])
    vo = np.interp(times, data.time, data["v(xcore.vo)"])
    return list(zip(vg, vo))


# STEP TIMING
def rising_crossing(time, values, level, start, stop):
    """The first time in [start, stop] at which values rise through level, interpolated."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 2:
        raise ChargeTransferError(f"no points between {start:.4g} and {stop:.4g} s")
    segment = values[inside]
    rising = np.flatnonzero((segment[:-1] < level) & (segment[1:] >= level))
    if rising.size == 0:
        raise ChargeTransferError(f"no rising crossing of {level:.4g} between {start:.4g} and {stop:.4g} s")
    first, second = inside[rising[0]], inside[rising[0] + 1]
    share = (level - values[first]) / (values[second] - values[first])
    return float(time[first] + share * (time[second] - time[first]))


def slew_rate(time, values, start, stop, window=SLEW_WINDOW_S, grid=SLEW_GRID_S):
    """The largest rise of values over any window within [start, stop], divided by the window."""
    if stop - start < window:
        raise ChargeTransferError(f"{stop - start:.3g} s is shorter than the slew window")
    points = np.arange(start, stop + grid / 2, grid)
    sampled = np.interp(points, time, values)
    width = int(round(window / grid))
    return float(np.max(sampled[width:] - sampled[:-width]) / window)


def step_figures(data, cu, cf, cp):
    """Slew rate, q_inj and the phase-2 delay from the record of model_step.sp."""
    frame_s = 8 * SLOT_S
    ends = frame_ends(data, frame_s, len(STEP_CODES), STEP_FIRST_END_S)
    charges = [injected_charge(cu, cf, cp, ends[frame - 1], ends[frame], code_references(STEP_CODES[frame]))
               for frame in range(1, len(STEP_CODES))]

    # PHASE-2 DELAY
    # VO starts to move as the top-plate switches close, taken at half of AVDD on their phase.
    stop = STEP_FIRST_END_S + STEP_BIG_FRAME * frame_s
    start = stop - (8 - STEP_FAST_PH2_FIRST_SLOT + 1) * SLOT_S
    logic = data["v(ph2src)"]
    switch = data["v(xcore.xswitches.p2top)"]
    inside = (data.time >= start) & (data.time <= stop)
    edge = rising_crossing(data.time, logic, 0.5 * logic[inside].max(), start, stop)
    closed = rising_crossing(data.time, switch, 0.5 * switch[inside].max(), start, stop)
    settled = rising_crossing(data.time, switch, 0.9 * switch[inside].max(), start, stop)

    # SLEW
    # From the time the switches are fully on, past the charge shared as they close.
    slew = slew_rate(data.time, data["v(xcore.vo)"], settled, stop - READ_BEFORE_END_S)
    return {
        "slew_v_per_s": slew,
        "q_inj_c": charges[STEP_CHARGE_FRAME - 1],
        "charges_c": charges,
        "delay_s": closed - edge,
    }


# FRAME PATH
def glitch_and_jump(data, ph2_s, tau_s, frame_s=8 * SLOT_S, start_s=GLITCH_FRAME_START_S):
    """VO's offset in the hold at each held level, and the share of a step by which VO jumps at PH2's start.

    A held frame's glitches are its area against the staircase, VO[n-1] until PH2 starts and VO[n] after,
    over the hold of T - PH2. The step frame's mean over PH2, less the held 1.5 V frame's, is that of
    v = VO[n] - (1 - jump)(VO[n] - VO[n-1]) exp(-t / tau), which gives the jump.
    """
    hold_s = frame_s - ph2_s
    edges = np.array([start_s, start_s + hold_s, start_s + frame_s])
    if data.time[-1] < edges[-1] - 0.02 * SLOT_S:
        raise ChargeTransferError(f"{data.path}: record ends at {data.time[-1]:.4g} s, before frame 1 does")
    edges[-1] = min(edges[-1], data.time[-1])

    def pieces(column):
        vo = data[column]
        before = float(np.interp(start_s - READ_BEFORE_END_S, data.time, vo))
        after = float(np.interp(edges[-1] - READ_BEFORE_END_S, data.time, vo))
        means = record_means(data.time, vo, edges)
        return before, after, means

    offsets = []
    for column in GLITCH_COLUMNS[:-1]:
        before, after, (hold, ph2) = pieces(column)
        area = (hold - before) * hold_s + (ph2 - after) * (edges[-1] - edges[1])
        offsets.append(area / hold_s)

    before, after, (_, ph2) = pieces(GLITCH_COLUMNS[-1])
    _, held_after, (_, held_ph2) = pieces(GLITCH_COLUMNS[GLITCH_LEVELS.index(GLITCH_STEP_FROM)])
    step = after - before
    if abs(step) < 0.01:
        raise ChargeTransferError(f"{data.path}: the step frame moves VO by {step * 1e3:.2f} mV, not a level's share")
    length = edges[-1] - edges[1]
    lag = (after - (ph2 - (held_ph2 - held_after))) * length
    jump = 1 - lag / (step * tau_s * (1 - math.exp(-length / tau_s)))
    return offsets, float(jump)


def held_charges(data, cu, cf, cp, frame_s=8 * SLOT_S, start_s=GLITCH_FRAME_START_S):
    """The charge that reaches VG in the held frame at each code's level, as q_inj of the charge balance.

    It holds whatever the balance leaves out at that level: the switches' injection and their junctions,
    which change with VO, and the references' error.
    """
    end_s = min(start_s + frame_s, data.time[-1] + READ_BEFORE_END_S)
    charges = []
    for code, vo_column, vg_column in zip(GLITCH_CODES, GLITCH_COLUMNS, GLITCH_VG_COLUMNS):
        previous, present = [tuple(float(np.interp(moment - READ_BEFORE_END_S, data.time, data[column]))
                                   for column in (vg_column, vo_column)) for moment in (start_s, end_s)]
        charges.append(injected_charge(cu, cf, cp, previous, present, code_references(code)))
    return charges


def record_means(time, values, edges):
    """Means of a piecewise-linear record between successive edges."""
    edges = np.asarray(edges, dtype=float)
    grid = np.union1d(time[(time > edges[0]) & (time < edges[-1])], edges)
    sampled = np.interp(grid, time, values)
    area = np.concatenate([[0.0], np.cumsum(np.diff(grid) * 0.5 * (sampled[1:] + sampled[:-1]))])
    at = np.interp(edges, grid, area)
    return np.diff(at) / np.diff(edges)


# NOISE
def sampled_ktc_density(cu_sum, temperature_c, frame_rate_hz):
    """In-band density at VO of the units' kT/C, sampled once in each phase of every frame.

    Each frame carries a charge of variance 2 kT sum(Cu) to VG, which moves VO in band by the charge over
    sum(Cu); a white sequence of variance s^2 at the frame rate fs has the one-sided density s sqrt(2/fs).
    """
    variance = 2 * BOLTZMANN * (temperature_c + 273.15) / cu_sum
    return math.sqrt(variance * 2 / frame_rate_hz)


# RUNS
class Decks:
    """Writes each deck into folder, runs ngspice on it and keeps its CPU time."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.runs = []
        self.folder.mkdir(parents=True, exist_ok=True)
        runner.write_spiceinit(self.folder)

    def run(self, deck, name, what, setup="", record_name=None, columns=()):
        """Run one deck; the path of the log of the run that passed."""
        path = self.folder / f"{name}.sp"
        path.write_text(runner.command_deck(BENCHES / deck, self.header, self.netlist, setup))
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        attempt = path.name
        passed = self.attempt(attempt, record_name, columns)

        # A transient that stops early runs again with gmin, then with a shunt, at the deck's own tolerances.
        if not passed and record_name:
            for number, options in enumerate(RETRIES, start=1):
                attempt = runner.retry_deck(self.folder, path.name, number, RETRIES)
                passed = self.attempt(attempt, record_name, columns)
                if passed:
                    what = f"{what}; run again with {options}"
                    break
        if not passed:
            raise RuntimeError(f"{name}: ngspice failed (see {self.folder / Path(attempt).stem}.log)")
        self.runs.append({"name": name, "what": what,
                          "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before})
        return self.folder / f"{Path(attempt).stem}.log"

    def attempt(self, deck, record_name, columns):
        try:
            passed = runner.run_deck(self.folder, deck, TIMEOUT)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"{deck}: ngspice ran past {TIMEOUT} s") from None
        return passed and (record_name is None or runner.record_is_whole(self.folder / record_name, columns))

    def record(self, name, columns):
        return record.read(self.folder / name, columns)


def run(folder, header, netlist):
    """Block runs at signoff's corner and sample; the parameters of the charge-transfer model."""
    decks = Decks(folder, header, netlist)
    temperature = header_temperature(header)

    # ARRAY
    unit_names = [f"cu{unit}" for unit in range(8)]
    log = decks.run("model_array.sp", "model_array", "AC at 10 kHz of the switch array: units, CF, parasitic at VG")
    array = printed(log, unit_names + ["cf_f", "cvg_total_f", "cvg_vo_f"])
    cu = [array[name] for name in unit_names]
    cf = array["cf_f"]
    array_parasitic = array["cvg_total_f"] - array["cvg_vo_f"]

    # OTA AT DC
    log = decks.run("model_ota_dc.sp", "model_ota_dc",
                    "OTA with bias and buffer, DC loop ramped in both modes; input capacitance; bias currents")
    bias = printed(log, ["ib_ota_slow_a", "ib_ota_fast_a", "cin_ota_f"])
    cp = array_parasitic + bias["cin_ota_f"]

    modes = {}
    for mode, timing in MODES.items():
        data = decks.record(f"ota_dc_{mode}.txt", OTA_COLUMNS)
        offset = ota_table(data)
        modes[mode] = {
            "ota_vo_v": TABLE_VO.tolist(),
            "ota_vg_v": offset.tolist(),
            "ota_gain_db": {f"{point:.1f}": 20 * math.log10(ota_gain(data, point)) for point in GAIN_POINTS},
            "vos_v": float(np.interp(1.5, TABLE_VO, offset)),
        }

        # LINEAR SETTLING
        # The linear time constant of the phase-2 loop with the phase margin printed beside it.
        log = decks.run("ota_loop.sp", f"ota_loop_{mode}", f"phase-2 loop gain, {mode} mode",
                        setup=f".param speed={timing['speed']}")
        loop = printed(log, ["ugf_mhz", "pm_deg"])
        modes[mode]["tau_s"] = 1 / (2 * math.pi * loop["ugf_mhz"] * 1e6)
        decks.runs[-1]["what"] += f": {loop['ugf_mhz']:.2f} MHz at {loop['pm_deg']:.1f} degrees"

    # NOISE
    log = decks.run("model_noise.sp", "model_noise", "noise at VO of the OTA in its phase-2 loop, both modes",
                    setup=f".param array_parasitic={array_parasitic:.6e}")
    noise = printed(log, ["ota_noise_slow_v", "ota_noise_fast_v"])
    for mode, timing in MODES.items():
        ota = noise[f"ota_noise_{mode}_v"] / math.sqrt(timing["band_hz"] - NOISE_START_HZ)
        units = sampled_ktc_density(sum(cu), temperature, 1 / (timing["frame_slots"] * SLOT_S))
        modes[mode]["noise_v_per_rthz"] = math.hypot(ota, units)

    # STEP
    decks.run("model_step.sp", "model_step",
              "whole core in the fast mode, from phase 2 of frame 0 through frames of codes 0 and 8",
              record_name="step_record.txt", columns=STEP_COLUMNS)
    step = step_figures(decks.record("step_record.txt", STEP_COLUMNS), cu, cf, cp)
    for mode, timing in MODES.items():
        # slew scaled by the OTA's bias current
        ratio = bias[f"ib_ota_{mode}_a"] / bias["ib_ota_fast_a"]
        modes[mode]["slew_v_per_s"] = step["slew_v_per_s"] * ratio
        modes[mode]["q_inj_c"] = step["q_inj_c"]
        modes[mode]["ph2_s"] = timing["ph2_slots"] * SLOT_S - step["delay_s"]

    # FRAME PATH
    decks.run("model_glitch.sp", "model_glitch",
              "switch array, OTA and buffer held at each code's level for a fast frame, and a one-level step",
              record_name="glitch_record.txt", columns=GLITCH_COLUMNS + GLITCH_VG_COLUMNS)
    glitch = decks.record("glitch_record.txt", GLITCH_COLUMNS + GLITCH_VG_COLUMNS)
    offsets, jump = glitch_and_jump(glitch, modes["fast"]["ph2_s"], modes["fast"]["tau_s"])
    charges = held_charges(glitch, cu, cf, cp)
    for mode in MODES:
        # the fast frame's hold offset and held charges stand for the slow mode's too
        modes[mode]["glitch_vo_v"] = list(GLITCH_LEVELS)
        modes[mode]["glitch_v"] = offsets
        modes[mode]["charge_c"] = charges
        modes[mode]["jump"] = jump

    result = {"cu_f": cu, "cf_f": cf, "cp_f": cp, "modes": modes, "runs": decks.runs}
    check_finite(result)
    return result


def check_finite(value, name="result"):
    if isinstance(value, dict):
        for key, item in value.items():
            if key != "runs":
                check_finite(item, f"{name}.{key}")
    elif isinstance(value, (list, tuple)):
        for index, item in enumerate(value):
            check_finite(item, f"{name}[{index}]")
    elif not math.isfinite(value):
        raise ChargeTransferError(f"{name} is not finite")


def lines(result):
    """The result as 'name = value' lines, the OTA tables by their length."""
    out = [f"cu{unit}_f = {value:.6e}" for unit, value in enumerate(result["cu_f"])]
    out += [f"cf_f = {result['cf_f']:.6e}", f"cp_f = {result['cp_f']:.6e}"]
    for mode, figures in result["modes"].items():
        for key, value in figures.items():
            if key == "ota_gain_db":
                out += [f"{mode}_ota_gain_db_{point.replace('.', 'v')} = {gain:.2f}" for point, gain in value.items()]
            elif key == "ota_vg_v":
                out.append(f"{mode}_ota_points = {len(value)}")
            elif key == "glitch_v":
                out += [f"{mode}_glitch_mv_{level:.1f} = {1e3 * offset:.4f}"
                        for level, offset in zip(figures["glitch_vo_v"], value)]
            elif key == "charge_c":
                out += [f"{mode}_charge_fc_{level:.1f} = {1e15 * charge:.4f}"
                        for level, charge in zip(figures["glitch_vo_v"], value)]
            elif key not in ("ota_vo_v", "glitch_vo_v"):
                out.append(f"{mode}_{key} = {value:.6e}")
    out += [f"{run['name']}_cpu_s = {run['cpu_s']:.1f}" for run in result["runs"]]
    out.append(f"cpu_s = {sum(run['cpu_s'] for run in result['runs']):.1f}")
    return out


def main():
    found = runner.signoff_environment("charge_transfer")
    if found is None:
        return 2
    folder, header, netlist = found
    try:
        result = run(Path(folder) / "charge_transfer", header, netlist)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"charge_transfer: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
