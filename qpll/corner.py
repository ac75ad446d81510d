"""What signoff hands a command bench"""

import os
from pathlib import Path


class Corner:
    """Header, netlist, run folder, supply and temperature of the corner that a bench runs at."""

    def __init__(self, bench):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SystemExit(f"{bench}: {missing} is not set; run it through signoff") from None
        except ValueError as garbled:
            raise SystemExit(f"{bench}: {garbled}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"{bench}: {path} is missing")
        self.name = os.environ.get("SIGNOFF_CORNER", "typ")
