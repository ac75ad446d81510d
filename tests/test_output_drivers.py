"""Cells of the four buffers in every deck that holds the oscillator"""

from pathlib import Path

import pytest

from qpll import settlebench, vcobench

ROOT = Path(__file__).resolve().parents[1]
CELLS = {"xbuf_i": "cml_driver", "xbuf_q": "cml_driver", "xbuf_tap": "cml_buffer",
         "xbuf_dummy": "cml_buffer"}


class FakeCorner:
    header = ROOT / "build/header.spice"
    netlist = ROOT / "build/cells.spice"
    vdd = 1.2
    temp = 27


def buffer_cells(text):
    """Cell of each buffer instance, keyed by its lower-case name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in CELLS:
            if words[0].lower() in found:
                raise ValueError(f"{words[0]} appears twice")
            found[words[0].lower()] = words[-1]
    return found


def test_reader_catches_a_swapped_or_doubled_cell():
    print("checking the reader on a swapped and a doubled line")
    text = "Xbuf_i a b c d en ib vdd 0 cml_buffer\nXbuf_tap a b c d en ib vdd 0 cml_driver\n"
    assert buffer_cells(text) != {"xbuf_i": "cml_driver", "xbuf_tap": "cml_buffer"}
    with pytest.raises(ValueError):
        buffer_cells(text + "Xbuf_i a b c d en ib vdd 0 cml_driver\n")


@pytest.mark.parametrize("name", ["pll.sp", "vco bench", "settle bench"])
def test_outputs_use_the_driver_and_the_divider_side_the_buffer(name):
    print(f"checking the buffer cells of the {name} deck")
    if name == "pll.sp":
        text = (ROOT / "spice/pll.sp").read_text()
    elif name == "vco bench":
        text = vcobench.deck(FakeCorner(), [vcobench.Point(8, 0.6, 27, 1.2)])
    else:
        text = settlebench.fit_deck(FakeCorner(), 8, 0.75)
    assert buffer_cells(text) == CELLS
