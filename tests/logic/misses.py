"""Judge a logic testbench log against the listed misses"""

import sys
from pathlib import Path

MISSES = Path(__file__).with_name("misses.txt")


class LogError(Exception):
    pass


def listed(bench, path=MISSES):
    """Checks of one testbench that fail and are listed as misses, with their reasons."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split("\t")
        if len(fields) != 3 or not all(field.strip() for field in fields):
            raise LogError(f"{path}:{number}: want bench, check and reason separated by tabs")
        if fields[0] == bench:
            found[fields[1]] = fields[2]
    return found


def check_name(line):
    """The check of a FAIL line, less the measured value in parentheses at its end."""
    name = line.strip()[len("FAIL"):].strip()
    if name.endswith(")") and " (" in name:
        name = name[:name.rindex(" (")]
    return name


def judge(bench, text, misses):
    """Failed checks that are not listed, after the listed ones are printed."""
    counts = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[1] == "passed," and words[3] == "failed":
            if not (words[0].isdigit() and words[2].isdigit()):
                raise LogError(f"garbled count line: {line}")
            counts.append((int(words[0]), int(words[2])))
    if not counts:
        raise LogError("the log has no count line, so the testbench did not finish")
    failed = [check_name(line) for line in text.splitlines() if line.strip().startswith("FAIL")]
    if counts[-1][1] != len(failed):
        raise LogError(f"the count line says {counts[-1][1]} failed, the log holds "
                       f"{len(failed)} FAIL lines")
    for name in failed:
        if name in misses:
            print(f"listed miss of {bench}: {name} ({misses[name]})")
    for name in sorted(set(misses) - set(failed)):
        print(f"listed miss of {bench} passed this time: {name}")
    return [name for name in failed if name not in misses]


def main(bench, log):
    try:
        unlisted = judge(bench, Path(log).read_text(errors="replace"), listed(bench))
    except (OSError, LogError) as error:
        print(f"{bench}: {error}")
        return 1
    for name in unlisted:
        print(f"{bench}: unlisted failure: {name}")
    return 1 if unlisted else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]) if len(sys.argv) == 3 else "usage: misses.py BENCH LOG")
