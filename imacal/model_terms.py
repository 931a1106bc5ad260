import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from imacal import model, spectrum

# TERMS APART
# The model of one sndr run's parameters in the fast mode, with no error term, each term alone and all of
# them; the harmonics in uV peak at the -1 dBFS tone.
MODE = "fast"
TONE_V = 10 ** (model.TONE_DBFS / 20) * (model.VREFP - model.VCM)
ORDERS = (2, 3, 4, 5)
FIGURE = re.compile(rf"^sndr_{MODE}_db = (\S+)\s*$", re.MULTILINE)


class TermsError(ValueError):
    pass


# SAMPLES OF A RUN
def samples(folder):
    """Each run folder under folder with its parameters and its printed fast-mode SNDR, worst first."""
    found = []
    for parameters in sorted(Path(folder).rglob("parameters.json")):
        log = parameters.parent / "command.log"
        try:
            match = FIGURE.search(log.read_text())
        except OSError as error:
            raise TermsError(f"{log}: {error.strerror or error}") from None
        if match is None:
            raise TermsError(f"{log}: no sndr_{MODE}_db line, so the run did not finish")
        found.append((float(match.group(1)), parameters.parent))
    if not found:
        raise TermsError(f"{folder}: no run folder with parameters.json")
    return sorted(found, key=lambda item: item[0])


# MODEL RUNS
def term_sets():
    """Name and terms of each run: none, each alone, all."""
    return [("none", ())] + [(term, (term,)) for term in model.TERMS] + [("all", model.TERMS)]


def harmonics_uv(pin):
    """H2 to H5 of the model's record in uV peak."""
    return {order: TONE_V * 10 ** (level / 20) * 1e6 for order, level in spectrum.model_harmonics_dbc(pin, ORDERS).items()}


def run(parameters, folder):
    """One row a term set: its SNDR and harmonics."""
    rows = []
    for name, terms in term_sets():
        text = model.parameter_text(parameters["charge"], parameters["buffer"], MODE, terms=terms)
        record = model.run_tone(Path(folder) / name, text, MODE)
        if record["out_of_range"]:
            raise TermsError(f"{name}: the model left its tables in {record['out_of_range']} look-ups")
        pin = record["pin"][-spectrum.MODEL_FRAMES:]
        rows.append({"terms": name, "sndr_db": model.tone_sndr_db(record), "harmonics_uv": harmonics_uv(pin)})
    return rows


def table(rows):
    lines = ["| terms on | sndr_db | " + " | ".join(f"H{order} uV" for order in ORDERS) + " |",
             "|---|---|" + "---|" * len(ORDERS)]
    for row in rows:
        lines.append(f"| {row['terms']} | {row['sndr_db']:.2f} | "
                     + " | ".join(f"{row['harmonics_uv'][order]:.1f}" for order in ORDERS) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's error terms apart, for the worst sample of a sndr run.")
    parser.add_argument("folder", help="the sndr bench's run folder, which holds a folder a sample")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, help="a folder for the model runs and terms.json")
    parser.add_argument("--samples", type=int, required=True, help="the runs that the folder must hold")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        found = samples(arguments.folder)
        if len(found) != arguments.samples:
            raise TermsError(f"{arguments.folder}: {len(found)} runs with parameters, {arguments.samples} expected")
        sndr, worst = found[0]
        parameters = json.loads((worst / "parameters.json").read_text())
        rows = run(parameters, out)
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"model_terms: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    (out / "terms.json").write_text(json.dumps({"corner": arguments.corner, "mode": MODE, "worst": str(worst),
                                                "samples": [[value, str(path)] for value, path in found],
                                                "rows": rows}, indent=1) + "\n")
    print(f"model at {arguments.corner}, {MODE} mode: {len(found)} runs, fast-mode SNDR "
          f"{found[0][0]:.2f} to {found[-1][0]:.2f} dB; the worst is {worst}")
    print(f"each run: the model with the worst run's parameters, without noise unless the noise term is on")
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
