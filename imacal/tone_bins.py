import argparse
import json
import re
import sys
import zipfile
from pathlib import Path

import numpy as np

from imacal import codes, segment, tone

# The fast mode's band ends at 10 kHz, the fifth harmonic of the 2 kHz tone.
BAND_HARMONICS = 5
HARMONIC_NAMES = ("DC", "tone", "H2", "H3", "H4", "H5")
FRAMES = "frames.npz"
COLUMNS = ("frame", "pin", "vo", "ideal_pin")
SIGNALS = {"pin": "v(out)", "vo": "v(xcore.vo)"}
SOURCE = "transistors: the schematic, with the buffer and bias extracted"
# ngspice's own reltol, which the tone deck does not set
DECK_RELTOL = 1e-3


class BinError(ValueError):
    pass


# BINS

def error_bins(measured, ideal, frames_per_period=codes.FRAMES_PER_TONE):
    """In-band bins of measured less ideal, two frame-mean records of whole tone periods.

    Returns the complex amplitudes in volts peak at DC and harmonics 1 to 5, each the phase of a cosine from
    the records' first frame, and the complex amplitudes of the other in-band bins (none for one period).
    """
    measured = _frames(measured, "measured")
    ideal = _frames(ideal, "ideal")
    if measured.size != ideal.size:
        raise BinError(f"measured holds {measured.size} frames, ideal {ideal.size}")
    periods, left = divmod(measured.size, frames_per_period)
    if not periods or left:
        raise BinError(f"{measured.size} frames are not a whole number of {frames_per_period}-frame tone periods")
    spectrum = np.fft.rfft(measured - ideal) / measured.size
    amplitudes = np.concatenate([spectrum[:1], 2 * spectrum[1:]])
    harmonics = amplitudes[np.arange(BAND_HARMONICS + 1) * periods]
    band = np.arange(1, BAND_HARMONICS * periods + 1)
    rest = amplitudes[band[band % periods != 0]]
    return harmonics, rest


def rest_rms(rest):
    """RMS in volts of the in-band bins that are no harmonic."""
    return float(np.sqrt(np.sum(np.abs(rest) ** 2) / 2))


def _frames(values, name):
    data = np.asarray(values, dtype=float)
    if data.ndim != 1 or not data.size:
        raise BinError(f"{name} must be a one-dimensional record of frames, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BinError(f"{name} holds NaN or infinity")
    return data


def bin_rows(harmonics):
    """One row a bin: its name, real and imaginary parts, amplitude in uV peak and phase in degrees."""
    return [{"bin": index, "name": HARMONIC_NAMES[index], "real_uv": float(value.real * 1e6),
             "imag_uv": float(value.imag * 1e6), "amplitude_uv": float(abs(value) * 1e6),
             "phase_deg": float(np.degrees(np.angle(value)))} for index, value in enumerate(harmonics)]


# FRAME RECORDS

def save_frames(path, frames, pin, vo, ideal_pin):
    np.savez(path, frame=np.asarray(frames), pin=np.asarray(pin), vo=np.asarray(vo), ideal_pin=np.asarray(ideal_pin))


def read_frames(path, columns=COLUMNS):
    """The named columns of a frame record, all of one length."""
    try:
        with np.load(path, allow_pickle=False) as data:
            missing = [name for name in columns if name not in data.files]
            if missing:
                raise BinError(f"{path}: no column {', '.join(missing)} (has {', '.join(data.files)})")
            found = {name: np.asarray(data[name]) for name in columns}
    except (OSError, EOFError, ValueError, zipfile.BadZipFile) as error:
        raise BinError(f"{path}: not a frame record ({error})") from None
    lengths = {name: values.shape for name, values in found.items()}
    if len(set(lengths.values())) != 1:
        raise BinError(f"{path}: columns of unequal length: {lengths}")
    return found


def record_bins(path, column):
    """error_bins of a frame record's column against its ideal pin, with its frame indices."""
    found = read_frames(path, ("frame", column, "ideal_pin"))
    return found["frame"], error_bins(found[column], found["ideal_pin"])


def compare(first, second, column="pin"):
    """Text of two records' bins of one column side by side, with their difference per bin."""
    first_frames, (first_bins, first_rest) = record_bins(first, column)
    second_frames, (second_bins, second_rest) = record_bins(second, column)
    if not np.array_equal(first_frames, second_frames):
        raise BinError(f"{first} and {second} hold other frames, so their codes differ")
    lines = [f"{column} less the ideal pin, uV peak and degrees (cosine from frame {int(first_frames[0])})",
             f"| bin | {Path(first).name} | {Path(second).name} | difference |", "|---|---|---|---|"]
    for name, one, other in zip(HARMONIC_NAMES, first_bins, second_bins):
        lines.append(f"| {name} | {_polar(one)} | {_polar(other)} | {_polar(one - other)} |")
    if first_rest.size:
        lines.append(f"| rest of the band, rms | {rest_rms(first_rest) * 1e6:.2f} | {rest_rms(second_rest) * 1e6:.2f} "
                     f"| {rest_rms(first_rest - second_rest) * 1e6:.2f} |")
    return "\n".join(lines)


def _polar(value):
    return f"{abs(value) * 1e6:.2f} at {np.degrees(np.angle(value)):+.1f}"


# REPORT OF A RUN

def logged_figures(path):
    """The `name = number` lines that the bench printed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BinError(f"{path}: {error}") from None
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE)
            if _number(value)}


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def deck_tolerances(folder, count):
    """The xtrtol and reltol that every segment's deck sets, from the .options line that sets xtrtol."""
    found = set()
    for part in segment.plan(count):
        path = tone.segment_folder(folder, part) / "tone.sp"
        if not path.exists():
            continue
        lines = [line for line in path.read_text().splitlines() if re.match(r"\.options\b.*\bxtrtol=", line)]
        if len(lines) != 1:
            raise BinError(f"{path}: {len(lines)} .options lines set xtrtol, one expected")
        values = dict(re.findall(r"(\w+)=(\S+)", lines[0]))
        found.add((float(values["xtrtol"]), float(values.get("reltol", DECK_RELTOL))))
    if len(found) != 1:
        raise BinError(f"{folder}: the segments' decks set {len(found)} sets of tolerances, one expected")
    return found.pop()


def measure(folder):
    """Figures, bins and frame record of a make tone run's folder, from its log and its segments' records."""
    folder = Path(folder)
    logged = logged_figures(folder / "command.log")
    count = len(list(folder.glob("segment[0-9]*")))
    if not count:
        raise BinError(f"{folder}: no segment folders")
    if "trtol" not in logged:
        raise BinError(f"{folder}: the bench printed no trtol, so the run took the deck's own tolerance")
    trtol, reltol = deck_tolerances(folder, count)
    if trtol != logged["trtol"] or reltol != logged.get("reltol", DECK_RELTOL):
        raise BinError(f"{folder}: the decks set xtrtol={trtol:g} reltol={reltol:g}, the bench printed others")
    ran = int(logged["check_segments"]) if "check_segments" in logged else None
    missing = [name for name in ("cpu_s", "wall_s", "reruns") + (("sndr_db", "ideal_sqnr_db") if ran is None else ())
               if name not in logged]
    if missing:
        raise BinError(f"{folder}: the bench printed no {', '.join(missing)}")
    means = {}
    errors = 0
    for name, column in SIGNALS.items():
        means[name], errors = tone.kept_means(folder, count, column, ran=ran)
    first = segment.plan(count)[0].first_kept
    ideal = tone.ideal_pin(first_kept=first, kept=means["pin"].size)
    frames = first + np.arange(ideal.size)
    figures = {"source": SOURCE, "trtol": trtol, "reltol": reltol, "reltol_is_the_deck_own": "reltol" not in logged,
               "cpu_s": logged["cpu_s"], "wall_s": logged["wall_s"], "reruns": int(logged["reruns"]),
               "code_errors": errors, "first_frame": int(first), "frames": int(ideal.size),
               "segments": count if ran is None else ran, "of_segments": count}
    if ran is None:
        figures.update({name: logged[name] for name in ("sndr_db", "ideal_sqnr_db")})
        pin, rest = error_bins(means["pin"], ideal)
        vo, vo_rest = error_bins(means["vo"], ideal)
        figures["bins"] = {"pin": bin_rows(pin), "vo": bin_rows(vo), "buffer": bin_rows(pin - vo)}
        figures["rest_of_band"] = {"bins": int(rest.size), "pin_rms_uv": rest_rms(rest) * 1e6 if rest.size else None,
                                   "vo_rms_uv": rest_rms(vo_rest) * 1e6 if rest.size else None}
    else:
        # a check run holds no whole period, so it gives the frames' error alone
        figures["check"] = {name: {"mean_uv": float(np.mean(values - ideal) * 1e6),
                                   "rms_uv": float(np.sqrt(np.mean((values - ideal) ** 2)) * 1e6)}
                            for name, values in means.items()}
    return figures, (frames, means["pin"], means["vo"], ideal)


def report_text(figures, corner):
    last = figures["first_frame"] + figures["frames"] - 1
    reltol = f"{figures['reltol']:g}" + (", ngspice's own, as the deck sets none" if figures["reltol_is_the_deck_own"] else "")
    lines = ["whole-circuit tone, fast mode, 2 kHz at -1 dBFS",
             f"figures from the {figures['source']}",
             f"corner = {corner}", f"trtol = {figures['trtol']:g}", f"reltol = {reltol}",
             f"cpu_s = {figures['cpu_s']:.0f}", f"wall_s = {figures['wall_s']:.0f}", f"reruns = {figures['reruns']}",
             f"code_errors = {figures['code_errors']}",
             f"frames = {figures['frames']}, {figures['first_frame']} to {last}, from {figures['segments']} of "
             f"{figures['of_segments']} segments"]
    if "check" in figures:
        lines += ["", "A check run of the first segments alone: no whole tone period, so no SNDR and no bins.",
                  "Error of the frame means against the ideal pin of the same codes:", "",
                  "| series | mean, uV | rms, uV |", "|---|---|---|"]
        lines += [f"| {name} | {values['mean_uv']:.1f} | {values['rms_uv']:.1f} |"
                  for name, values in figures["check"].items()]
        return "\n".join(lines) + "\n"
    lines += [f"sndr_db = {figures['sndr_db']:.2f}", f"ideal_sqnr_db = {figures['ideal_sqnr_db']:.2f}", "",
              "In-band error of the frame means against the ideal pin of the same codes (the bit-true codes' ideal "
              "DCT output held half a frame), in uV peak at the phase of a cosine from frame "
              f"{figures['first_frame']}, in degrees. VO is held like the pin, so the buffer's share is pin less VO; a delay "
              "reads at the tone bin in quadrature with the tone.", "",
              "| bin | | pin, uV | pin, deg | VO, uV | VO, deg | buffer, uV | buffer, deg |", "|---|---|---|---|---|---|---|---|"]
    for pin, vo, buffer in zip(*(figures["bins"][name] for name in ("pin", "vo", "buffer"))):
        lines.append(f"| {pin['bin']} | {pin['name']} | " + " | ".join(
            f"{row['amplitude_uv']:.2f} | {row['phase_deg']:+.1f}" for row in (pin, vo, buffer)) + " |")
    rest = figures["rest_of_band"]
    if rest["bins"]:
        lines += ["", f"rest of the band, {rest['bins']} bins: pin {rest['pin_rms_uv']:.2f} uV rms, "
                      f"VO {rest['vo_rms_uv']:.2f} uV rms"]
    else:
        lines += ["", f"rest of the band: none. With {figures['frames']} frames of one tone period, bin k is "
                      f"harmonic k, and bins 1 to {BAND_HARMONICS} fill the band, so it holds no other bin."]
    return "\n".join(lines) + "\n"


def write_report(folder, corner):
    figures, frames = measure(folder)
    figures["corner"] = corner
    text = report_text(figures, corner)
    (Path(folder) / "report.txt").write_text(text)
    (Path(folder) / "report.json").write_text(json.dumps(figures, indent=1) + "\n")
    save_frames(Path(folder) / FRAMES, *frames)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="In-band error bins of the whole-circuit tone's frame means.")
    actions = parser.add_subparsers(dest="action", required=True)
    report = actions.add_parser("report", help="write report.txt, report.json and frames.npz in a make tone folder")
    report.add_argument("folder")
    report.add_argument("--corner", required=True)
    side = actions.add_parser("compare", help="two frame records' bins side by side, with their difference")
    side.add_argument("first")
    side.add_argument("second")
    side.add_argument("--column", default="pin", choices=sorted(SIGNALS))
    arguments = parser.parse_args(argv)
    try:
        if arguments.action == "report":
            print(write_report(arguments.folder, arguments.corner), end="")
        else:
            print(compare(arguments.first, arguments.second, arguments.column))
    except (OSError, ValueError) as error:
        print(f"tone_bins: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
