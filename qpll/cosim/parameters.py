"""Model parameters of the logic bench"""

import csv
import dataclasses
import json
import re
import sys
from pathlib import Path

import numpy as np

from qpll.model.parameters import ParameterError, Parameters, Tuning

TYPICAL = Path(__file__).with_name("typ_parameters.json")
BANDS = 16
POINTS = (0.35, 0.4625, 0.575, 0.6875, 0.8)
BANK_LINE = re.compile(r"^\s*band\s+(\d+): (\d+\.\d+) to (\d+\.\d+) GHz$")
GENERATOR = "python3 -m qpll.cosim.parameters MODEL_FOLDER VCO_FOLDER OUTPUT RUN"


def bank_ends(log_text):
    """Frequency of every band at both window ends from the vco bench's log."""
    ends = {}
    for line in log_text.splitlines():
        match = BANK_LINE.match(line)
        if match:
            ends[int(match.group(1))] = (float(match.group(2)) * 1e9, float(match.group(3)) * 1e9)
    if sorted(ends) != list(range(BANDS)):
        raise ParameterError(f"the vco log gives window ends for bands {sorted(ends)}, not 0 to 15")
    return ends


def tuning_table(csv_text):
    """Five-point tuning curves by band from the vco bench's vco_tuning.csv."""
    curves = {}
    for row in csv.DictReader(csv_text.splitlines()):
        try:
            curves.setdefault(int(row["band"]), []).append(
                (float(row["vtune_v"]), float(row["frequency_hz"])))
        except (KeyError, TypeError, ValueError) as error:
            raise ParameterError(f"garbled tuning table row {row} ({error})") from error
    for band, points in curves.items():
        if [round(vtune, 4) for vtune, _ in points] != list(POINTS):
            raise ParameterError(f"band {band} of the tuning table is not tabled at {POINTS}")
    if not curves:
        raise ParameterError("the tuning table is empty")
    return {band: [frequency for _, frequency in points] for band, points in curves.items()}


def full_bank(ends, curves):
    """A five-point curve for all 16 bands.

    A band without its own curve takes the shape of the nearest tabled band, stretched between
    its own window ends.
    """
    bank = []
    for band in range(BANDS):
        if band in curves:
            bank.append(Tuning(band, list(POINTS), list(curves[band])))
            continue
        nearest = min(curves, key=lambda tabled: abs(tabled - band))
        shape = np.asarray(curves[nearest])
        shape = (shape - shape[0]) / (shape[-1] - shape[0])
        low, high = ends[band]
        bank.append(Tuning(band, list(POINTS), [float(low + s * (high - low)) for s in shape]))
    return bank


def generate(model_folder, vco_folder):
    """The logic bench's parameters from one corner's model and vco bench folders."""
    model_folder, vco_folder = Path(model_folder), Path(vco_folder)
    loop = Parameters.load(model_folder / "model_parameters.json")
    try:
        ends = bank_ends((vco_folder / "command.log").read_text())
        curves = tuning_table((vco_folder / "vco_tuning.csv").read_text())
    except OSError as error:
        raise ParameterError(f"cannot read the vco bench's results: {error}") from error
    return dataclasses.replace(loop, tuning=full_bank(ends, curves)).check()


def save(parameters, path, source):
    table = {"source": source, "generator": GENERATOR,
             "parameters": dataclasses.asdict(parameters.check())}
    Path(path).write_text(json.dumps(table, indent=1) + "\n")


def load(path=TYPICAL, folder=None):
    """Parameters of the file, checked by the model's own loader in folder (or beside path)."""
    path = Path(path)
    try:
        table = json.loads(path.read_text())
        inner = table["parameters"]
        source = table["source"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise ParameterError(f"cannot read the logic bench's parameters from {path}: {error}") from error
    folder = Path(folder) if folder else path.parent
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "logic_model_parameters.json"
    copy.write_text(json.dumps(inner))
    return Parameters.load(copy), source


def main(arguments):
    if len(arguments) != 4:
        print(f"usage: {GENERATOR}")
        return 2
    model_folder, vco_folder, output, run = arguments
    print(f"reading {model_folder} and {vco_folder}", flush=True)
    try:
        parameters = generate(model_folder, vco_folder)
    except ParameterError as failure:
        print(f"no parameters written: {failure}")
        return 1
    source = (f"{run}, schematic, typ: the model bench's model_parameters.json with all 16 bands "
              "from the vco bench's window ends and tuning table. Bands without a tuning table "
              "take the shape of the nearest tabled band. The converter table, reset pulse, "
              "sampler offset, trim step and restart offset are plan values.")
    save(parameters, output, source)
    print(f"wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
