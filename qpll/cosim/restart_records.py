"""Restart figures of the logic bench from a restart bench log"""

import json
import re
import sys
from pathlib import Path

from qpll.cosim.corner import OFFSETS, restart_envelope, restart_figures
from qpll.model.parameters import ParameterError
from qpll.restartbench import RANGE_NAMES, Spread

GENERATOR = "python3 -m qpll.cosim.restart_records LOG RUN"
NAMES = ("latency", "residual", "late", "early", "worst", "gap", "offset")
FIGURE_LINE = re.compile(r"^(\w+)_ps_(low|high) = (\S+)$", re.MULTILINE)


def spreads(log_text):
    """The Spread of each range end that a restart bench log printed (s)."""
    found = {}
    for name, end, value in FIGURE_LINE.findall(log_text):
        if name not in NAMES:
            continue
        if (name, end) in found:
            raise ParameterError(f"the restart log prints {name}_ps_{end} twice")
        try:
            found[name, end] = float(value) * 1e-12
        except ValueError as error:
            raise ParameterError(f"garbled {name}_ps_{end} {value!r}") from error
    result = []
    for frequency, end in sorted(RANGE_NAMES.items()):
        missing = [name for name in NAMES if (name, end) not in found]
        if missing:
            raise ParameterError(f"the restart log lacks {', '.join(missing)} at the {end} end")
        result.append(Spread(frequency, *(found[name, end] for name in NAMES)))
    return result


def generate(log_text, run):
    """restart_offsets.json's content for the typical corner, with its source."""
    source = (f"{run} (the restart bench at typ, schematic), 16 tap phases and first ratios 24 "
              "and 25 at 3.00 and 3.14 GHz, each end widened by half its phase gap, taken as one "
              "envelope over both ends")
    envelope = restart_envelope(spreads(log_text), source)
    return {
        "source": source,
        "generator": GENERATOR,
        "fields": {
            "latency_s": "middle of the latest and earliest first divider edge after a restart "
                         "less the converted reference edge less the count that the chain holds, "
                         "with the chain loaded with the full ratio (s)",
            "late_s": "latest first divider edge about that middle (s)",
            "early_s": "earliest first divider edge about that middle (s)",
            "f_vco_hz": "oscillator frequency at which the whole periods are taken off"},
        "f_vco_hz": envelope.f_vco,
        "corners": {"typ": {"latency_s": float(f"{envelope.latency:.6e}"),
                            "late_s": float(f"{envelope.late:.6e}"),
                            "early_s": float(f"{envelope.early:.6e}")}}}


def main(arguments):
    if len(arguments) != 2 or not arguments[1].strip():
        print(f"usage: {GENERATOR}, with LOG the restart bench's command.log at typ and RUN "
              "naming its run")
        return 2
    log, run = arguments
    print(f"reading the restart bench's figures in {log}", flush=True)
    draft = OFFSETS.with_suffix(".draft")
    try:
        table = generate(Path(log).read_text(errors="replace"), run)
        draft.write_text(json.dumps(table, indent=1) + "\n")
        read = restart_figures("typ", draft)
        print(f"  typ: {read.remainder() * 1e12:+.2f} ps beyond 4 VCO periods, "
              f"{read.late * 1e12:+.2f} and {read.early * 1e12:+.2f} ps about it", flush=True)
    except (OSError, ParameterError) as failure:
        draft.unlink(missing_ok=True)
        print(f"no restart figures written: {failure}")
        return 1
    draft.replace(OFFSETS)
    print(f"wrote {OFFSETS}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
