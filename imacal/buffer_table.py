import argparse
import json
import sys
import tempfile
from pathlib import Path

import numpy as np

from imacal import codes, model, record, segment, tone

# TABLE
# VO at the model's sub-steps and the pin's frame means of the tone's kept frames, from a whole-circuit
# tone run, with the fast-mode buffer parameters of a sndr run beside it.
MODE = "fast"
SUBSTEPS = model.SUBSTEPS[MODE]
GENERATOR = "imacal/buffer_table.py"
BAND_BINS = tone.BAND_BINS


class TableError(ValueError):
    pass


def table_name(corner, tolerance):
    return f"buffer_table_{corner}_trtol{tolerance:g}"


# CUT FROM A TONE RUN
def substep_means(data, frames, column="v(xcore.vo)", substeps=SUBSTEPS):
    """Mean of a column over each of the substeps equal parts of every frame, one row a frame."""
    fraction = np.arange(substeps + 1) / substeps
    edges = frames.starts[:, None] + fraction[None, :] * (frames.ends - frames.starts)[:, None]
    means = codes.interval_means(data.time, data[column], edges[:, :-1].ravel(), edges[:, 1:].ravel())
    return means.reshape(len(frames), substeps)


def segment_tables(data, part, program=segment.TONE_PROGRAM):
    """Absolute frames, VO at the sub-steps and pin frame means of one segment's kept frames."""
    frames = codes.frame_codes(data)
    if len(frames) < part.frames:
        raise TableError(f"{data.path}: {len(frames)} whole frames, {part.frames} needed")
    if codes.code_errors(frames.codes, program, part.first_frame):
        raise TableError(f"{data.path}: the codes differ from the bit-true run")
    kept = slice(part.lead_in, part.frames)
    vo = substep_means(data, frames)[kept]
    pin = codes.pin_frame_mean(data, frames)[kept]
    start = float(np.interp(frames.starts[part.lead_in], data.time, data["v(out)"]))
    return part.first_kept + np.arange(part.kept), vo, pin, start


def cut(tone_folder, count):
    """The table of the kept frames of a tone run of count segments: VO, pin and the pin at the first kept frame."""
    pieces = []
    for part in segment.plan(count):
        path = tone.segment_folder(tone_folder, part)
        parts = [(part, path / tone.RECORD, record.STOP_COLUMN)]
        if (path / tone.REST).is_dir():
            head, rest = segment.split(part, tone.whole_frames(path / tone.RECORD))
            parts = [(head, path / tone.RECORD, None)] + ([(rest, path / tone.REST / tone.RECORD, record.STOP_COLUMN)]
                                                          if rest.kept else [])
        for piece, name, stop in parts:
            if piece.kept:
                pieces.append(segment_tables(record.read(name, tone.COLUMNS, stop_column=stop), piece))
    indices = np.concatenate([piece[0] for piece in pieces])
    order = np.argsort(indices)
    expected = segment.FIRST_KEPT + np.arange(segment.KEPT_FRAMES)
    if not np.array_equal(indices[order], expected):
        raise TableError(f"the segments hold frames {indices.min()} to {indices.max()}, not each kept frame once")
    vo = np.concatenate([piece[1] for piece in pieces])[order]
    pin = np.concatenate([piece[2] for piece in pieces])[order]
    first = min(pieces, key=lambda piece: piece[0][0])
    return vo, pin, first[3]


def block_parameters(parameters_path, mode=MODE):
    """The charge-transfer and buffer parameters of one mode from a sndr run's parameters.json."""
    try:
        found = json.loads(Path(parameters_path).read_text())
        charge, buffer = found["charge"], found["buffer"]
        return {"charge": dict(charge, modes={mode: charge["modes"][mode]}),
                "buffer": dict(buffer, modes={mode: buffer["modes"][mode]})}
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{parameters_path}: no block parameters for the {mode} mode ({error})") from error


def write(folder, name, vo, pin, start, parameters, corner, tolerance, source):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(folder / f"{name}.npz", vo=vo.astype(np.float32), pin=pin.astype(np.float32),
                        start=np.array(start, dtype=np.float64), first_frame=segment.FIRST_KEPT,
                        corner=corner, tolerance=float(tolerance), generator=GENERATOR, source=str(source))
    (folder / f"{name}.json").write_text(json.dumps({"corner": corner, "tolerance": tolerance, "mode": MODE,
                                                     "generator": GENERATOR, "parameters": parameters}) + "\n")


def load(path):
    """A table and the block parameters beside it."""
    path = Path(path)
    try:
        with np.load(path) as data:
            table = {key: data[key] for key in data.files}
        beside = json.loads(path.with_suffix(".json").read_text())
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: cannot read the table or its parameters ({error})") from error
    vo, pin = np.asarray(table.get("vo")), np.asarray(table.get("pin"))
    if vo.ndim != 2 or pin.shape != (vo.shape[0],) or vo.shape[1] != SUBSTEPS:
        raise TableError(f"{path}: VO of shape {vo.shape} and pin of shape {pin.shape}, "
                         f"frames of {SUBSTEPS} sub-steps and one pin a frame needed")
    if not (np.all(np.isfinite(vo)) and np.all(np.isfinite(pin))):
        raise TableError(f"{path}: a value is not finite")
    if "parameters" not in beside:
        raise TableError(f"{path.with_suffix('.json')}: no block parameters")
    return table, beside["parameters"]


# THE MODEL'S BUFFER
def drive(vo, parameters, start, folder):
    """Frame means of the model's own buffer driven by VO at its sub-steps, from the pin at the start."""
    vo = np.asarray(vo, dtype=float)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = model.parameter_text(parameters["charge"], parameters["buffer"], MODE, noise=False)
    (folder / "buffer_parameters.txt").write_text(text)
    rows = [f"{vo.shape[0]} {float(start):.12e}"] + [" ".join(f"{value:.9e}" for value in row) for row in vo]
    (folder / "buffer_vo.txt").write_text("\n".join(rows) + "\n")
    model.simulate(model.BUFFER_VVP, folder, ["+parameters=buffer_parameters.txt", "+vo_table=buffer_vo.txt",
                                              "+out=buffer_pin.txt"], timeout=300)
    lines = (folder / "buffer_pin.txt").read_text().splitlines()
    if not lines or not lines[-1].startswith("# frames "):
        raise TableError(f"{folder / 'buffer_pin.txt'}: no closing line, so the run did not finish")
    closing = lines[-1].split()
    if int(closing[4]):
        raise TableError(f"the model's buffer left its tables in {closing[4]} look-ups")
    means = np.array([float(line) for line in lines[:-1]])
    if means.size != vo.shape[0]:
        raise TableError(f"the model's buffer wrote {means.size} frames, {vo.shape[0]} given")
    return means


# COMPARISON
def bins(pin):
    """Complex amplitudes of bins 1 to 5 of one period of frame means, in volts peak."""
    pin = np.asarray(pin, dtype=float)
    return np.fft.rfft(pin)[1:BAND_BINS + 1] * 2 / pin.size


def compare(modelled, measured):
    """SNDR of each record and the largest in-band bin difference, in volts."""
    difference = np.abs(bins(modelled) - bins(measured))
    return tone.tone_sndr(modelled), tone.tone_sndr(measured), difference


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cut the buffer's table from a whole-circuit tone run.")
    parser.add_argument("--tone", required=True, help="the tone run's folder, which holds segment*/")
    parser.add_argument("--segments", type=int, default=None, help="segment count; by default the folders found")
    parser.add_argument("--parameters", required=True, help="parameters.json of a sndr run at the same corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--tolerance", type=float, required=True, help="the tone run's trtol")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "tests" / "cases"))
    arguments = parser.parse_args(argv)
    count = arguments.segments or len(list(Path(arguments.tone).glob("segment*")))
    try:
        vo, pin, start = cut(arguments.tone, count)
        parameters = block_parameters(arguments.parameters)
        name = table_name(arguments.corner, arguments.tolerance)
        write(arguments.out, name, vo, pin, start, parameters, arguments.corner, arguments.tolerance, arguments.tone)
        with tempfile.TemporaryDirectory() as folder:
            modelled = drive(vo, parameters, start, folder)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"buffer_table: {error}", file=sys.stderr)
        return 1
    model_sndr, pin_sndr, difference = compare(modelled, pin)
    print(f"wrote {name}.npz and {name}.json in {arguments.out}")
    print(f"pin_sndr_db = {pin_sndr:.3f}")
    print(f"model_buffer_sndr_db = {model_sndr:.3f}")
    for order, value in enumerate(difference, start=1):
        print(f"bin{order}_difference_uv = {value * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
