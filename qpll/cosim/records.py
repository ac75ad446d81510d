"""Block figures of the logic bench from sign-off records"""

import json
import re
import sys
from pathlib import Path

from qpll.cosim.corner import FIGURES, TRIM_CODES, block_figures
from qpll.edges import MeasureError
from qpll.model.blocks import converter_table
from qpll.model.parameters import ParameterError

CORNERS = ("typ", "slow", "fast")
GENERATOR = "python3 -m qpll.cosim.records RECORDS RUN (make block-figures)"
RESET_LINE = re.compile(r"^reset_pulse_ps = (\S+)$", re.MULTILINE)
THRESHOLD_LINE = re.compile(r"^threshold at trim (\d+): (\S+) ps$", re.MULTILINE)


def _rounded(value):
    """value to seven significant digits, as the benches print them"""
    return float(f"{value:.6e}")


def reset_pulse(log_text):
    """The detector's reset pulse (s) that the detector_pump bench printed."""
    found = RESET_LINE.findall(log_text)
    if len(found) != 1:
        raise ParameterError(f"the detector_pump log prints reset_pulse_ps {len(found)} times, "
                             "not once")
    try:
        return _rounded(float(found[0]) * 1e-12)
    except ValueError as error:
        raise ParameterError(f"garbled reset pulse {found[0]!r}") from error


def sampler_thresholds(log_text):
    """Sampler threshold (s) at each trim code that the sampler_trim bench printed."""
    if "trim search failed" in log_text:
        raise ParameterError("the sampler_trim bench reports a failed search")
    thresholds = {}
    for code, value in THRESHOLD_LINE.findall(log_text):
        try:
            thresholds[int(code)] = _rounded(float(value) * 1e-12)
        except ValueError as error:
            raise ParameterError(f"garbled threshold {value!r} at trim {code}") from error
    if sorted(thresholds) != list(TRIM_CODES):
        raise ParameterError(f"the sampler_trim log gives thresholds at codes "
                             f"{sorted(thresholds)}, not {TRIM_CODES}")
    return thresholds


def corner_figures(records, corner_name):
    """The converter table, reset pulse and sampler thresholds of one corner's records."""
    records = Path(records)
    try:
        table = (records / "dtc" / corner_name / "dtc_table.txt").read_text()
        detector = (records / "detector_pump" / corner_name / "run.log").read_text(errors="replace")
        sampler = (records / "sampler_trim" / corner_name / "run.log").read_text(errors="replace")
    except OSError as error:
        raise ParameterError(f"no records at {corner_name}: {error}") from error
    try:
        delays = converter_table(table)
    except MeasureError as error:
        raise ParameterError(f"dtc table at {corner_name}: {error}") from error
    return {"converter_s": [_rounded(delay) for delay in delays],
            "reset_pulse_s": reset_pulse(detector),
            "sampler_thresholds_s": {str(code): value
                                     for code, value in sampler_thresholds(sampler).items()}}


def generate(records, run, corners=CORNERS):
    """Block figures of every corner, with their source."""
    found = {name: corner_figures(records, name) for name in corners}
    figures = {
        "source": (f"{run}, schematic: the dtc bench's delay of every code with the converter's "
                   "driver and load (dtc_table.txt), the detector_pump bench's reset pulse "
                   "(reset_pulse_ps, both pump switches on, zero offset at 0.6 V) and the "
                   "sampler_trim bench's thresholds at trim codes 0, 32 and 63"),
        "generator": GENERATOR, "corners": found}
    return figures


def main(arguments):
    if len(arguments) != 2 or not arguments[1].strip():
        print(f"usage: {GENERATOR}, with RUN naming the sign-off run of the records")
        return 2
    records, run = arguments
    print(f"reading the dtc, detector_pump and sampler_trim records in {records}", flush=True)
    # check every corner through the cosimulation's own reader before the files are replaced
    draft = FIGURES.with_suffix(".draft")
    try:
        figures = generate(records, run)
        draft.write_text(json.dumps(figures, indent=1) + "\n")
        for name in CORNERS:
            read = block_figures(name, draft)
            print(f"  {name}: converter {read.converter[0] * 1e12:.1f} to "
                  f"{read.converter[-1] * 1e12:.1f} ps, reset pulse {read.reset_pulse * 1e12:.1f} "
                  f"ps, sampler offset {read.sampler_offset * 1e12:+.2f} ps, "
                  f"{read.trim_step * 1e12:.3f} ps a trim code", flush=True)
    except ParameterError as failure:
        draft.unlink(missing_ok=True)
        print(f"no block figures written: {failure}")
        return 1
    draft.replace(FIGURES)
    print(f"wrote {FIGURES}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
