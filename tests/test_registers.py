"""Register writes of the transistor benches"""

import pytest

from qpll import registers


def test_fraction_words_of_known_ratios():
    assert registers.fraction_words(24.56) == (24, 9395241)
    assert registers.fraction_words(25.0) == (25, 0)
    assert registers.fraction_words(24.999999999) == (25, 0)


def test_fraction_words_refuse_ratios_outside_the_range():
    for n in (23.99, 25.13):
        with pytest.raises(ValueError):
            registers.fraction_words(n)


def test_preset_writes_stop_first_and_start_last_with_the_skips():
    writes = registers.preset_writes(24.75, 11, 540, 0, waits=(("settle_wait", 0),))
    assert writes[0] == ("control", registers.SKIP_SEARCH | registers.SKIP_LMS)
    assert writes[-1] == ("control", registers.SKIP_SEARCH | registers.SKIP_LMS | registers.RUN)
    assert dict(writes[1:-1]) == {"divider": 24 | 4 << 8, "frac_low": 0x0000,
                                  "frac_high": 0xc0, "band": 11, "gain": 540,
                                  "trims": 2 | 32 << 8, "bias_wait": 0, "settle_wait": 0}


def test_preset_writes_count_does_not_depend_on_the_values():
    # a value at its reset value is written too, so the sequencer's timing stays put
    assert len(registers.preset_writes(24.56, 8, 521, 63)) == \
        len(registers.preset_writes(24.7, 3, 600, 0))


def test_preset_writes_refuse_values_out_of_range():
    for band, gain in ((16, 500), (8, 1024), (-1, 500)):
        with pytest.raises(ValueError):
            registers.preset_writes(24.5, band, gain, 0)
    with pytest.raises(ValueError):
        registers.preset_writes(24.5, 8, 500, 0, trim=64)


def edge(cycle):
    return 4e-9 + cycle * 8e-9


def test_source_text_puts_each_write_on_the_pins_around_its_edge():
    text = registers.source_text([(1, "band", 0x5), (2, "gain", 0x201), (6, "control", 3)],
                                 edge, 4e-9)
    rows = [line.split() for line in text.splitlines() if not line.startswith("*")]
    times = [float(row[0]) for row in rows]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert times[1:] == pytest.approx([8e-9, 16e-9, 24e-9, 48e-9, 56e-9])
    address = lambda row: int("".join(bit[0] for bit in row[1:5]), 2)
    data = lambda row: int("".join(bit[0] for bit in row[5:21]), 2)
    enable = lambda row: row[21]
    assert [(address(row), data(row), enable(row)) for row in rows[1:]] == [
        (4, 5, "1s"), (5, 0x201, "1s"), (0, 0, "0s"), (0, 3, "1s"), (0, 0, "0s")]


def test_source_text_refuses_unordered_or_unknown_writes():
    for writes in ([(2, "band", 1), (1, "gain", 2)], [(1, "band", 1), (1, "gain", 2)],
                   [(0, "band", 1)], [(1, "nothing", 1)], [(1, "gain", 70000)], []):
        with pytest.raises(ValueError):
            registers.source_text(writes, edge, 4e-9)


def test_pins_match_the_top_level():
    text = (registers.ROOT / "spice/pll.sp").read_text()
    header = []
    for line in text.splitlines():
        if line.startswith(".subckt pll "):
            header = line.split()[2:]
        elif header and line.startswith("+"):
            header += line[1:].split()
        elif header:
            break
    assert header[-len(registers.PINS):] == registers.PINS


def test_converter_code_rounds_like_the_accumulator():
    # gain 549 from a cleared residue: 549 / 4 = 137.25 rounds to 137; 714 / 4 = 178.5 to 179
    assert registers.converter_code(549) == 137
    assert registers.converter_code(714) == 179
    # half the period left gives half the code, and a full gain saturates at 255
    assert registers.converter_code(548, 1 << 23) == 69
    assert registers.converter_code(544, 1 << 23) == 68
    assert registers.converter_code(1023) == 255
    with pytest.raises(ValueError):
        registers.converter_code(1024)
    with pytest.raises(ValueError):
        registers.converter_code(500, 1 << 24)
