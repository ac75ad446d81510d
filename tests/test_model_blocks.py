"""Known answers for the model bench's block measurements"""

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from qpll import vcobench
from qpll.edges import MeasureError
from qpll.model import blocks

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def test_filter_roles_from_the_netlist():
    roles = blocks.filter_devices((ROOT / "spice/loopfilter.sp").read_text())
    assert [name for name, _, _ in roles["r1"]] == ["XR1"]
    assert [name for name, _, _ in roles["r3"]] == ["XR3"]
    assert sum(model == "cap_cmim" for _, model, _ in roles["c1"]) == 8
    assert [name for name, _, _ in roles["c2"]] == ["XC2", "XCwCp"]
    assert [name for name, _, _ in roles["vtune"]] == ["XCwVtune"]
    assert roles["r1"][0][2] == "w=2u l=63.2u"
    with pytest.raises(MeasureError):
        blocks.filter_devices((CASES / "loopfilter_no_r3.sp").read_text())
    with pytest.raises(MeasureError):
        blocks.filter_devices("* nothing\n")


def test_filter_values_from_the_log():
    log = "\n".join(["resistor r1_xr1 8.2e3", "resistor r3_xr3 1.0e3", "capacitor c1_xc1a 2e-11",
                     "capacitor c1_xc1b 2e-11", "capacitor c2_xc2 5e-13", "capacitor vtune_xcw 1e-14"])
    tags = (["r1_xr1", "r3_xr3"], ["c1_xc1a", "c1_xc1b", "c2_xc2", "vtune_xcw"])
    values = blocks.filter_values(log, *tags)
    assert values["r1"] == 8.2e3 and values["r3"] == 1e3
    assert values["c1"] == pytest.approx(40e-12) and values["c2"] == 5e-13 and values["vtune"] == 1e-14
    with pytest.raises(MeasureError):
        blocks.filter_values(log.replace("resistor r3_xr3 1.0e3", ""), *tags)
    with pytest.raises(MeasureError):
        blocks.filter_values(log.replace("1.0e3", "nan"), *tags)


def pump_vectors(up, down, off, switches=(0.0, 0.0, 0.0)):
    """Outputs held at the three points, each pump at a constant current from 0 to 4 ns."""
    time = np.linspace(0, blocks.HOLD_TIME, 401)
    vectors = {"time": time}
    index = 0
    for currents in (up, down, off, switches):
        for vtune, current in zip(blocks.PUMP_POINTS, currents):
            # the sense source's current flows from the pump into the held capacitor
            vectors[f"i(vsense{index})"] = np.full_like(time, current)
            vectors[f"v(hold{index})"] = np.full_like(time, vtune)
            index += 1
    return vectors


def test_pump_currents_at_the_lock_voltage():
    for up, down in (((210e-6, 205e-6, 195e-6), (-190e-6, -200e-6, -206e-6)),
                     ((190e-6, 200e-6, 206e-6), (-210e-6, -205e-6, -195e-6))):
        currents = blocks.pump_currents(pump_vectors(up, down, (1e-9, -2e-9, -1e-9),
                                                     (0.1e-9, 0.5e-9, 0.9e-9)))
        got_up, got_down, leakage = blocks.dc_figures(currents, 0.575)
        assert got_up == pytest.approx(up[1], rel=2e-3)
        assert got_down == pytest.approx(-down[1], rel=2e-3)
        assert leakage == pytest.approx(-1.5e-9, rel=1e-3)
    with pytest.raises(MeasureError):
        blocks.dc_figures(blocks.pump_currents(pump_vectors((-1e-6,) * 3, (-2e-4,) * 3, (0,) * 3)), 0.5)


def detector_vectors(offset, gain, zero, vdd=1.2):
    """One detector run: edges offset apart in the last cycle, and a charge gain (e - zero) in one
    triangle on the sense current at each point."""
    time = np.arange(0, 25e-9, 5e-12)
    vectors = {"time": time}
    edge = blocks.DETECTOR_FIRST + (blocks.DETECTOR_CYCLES - 1) * blocks.DETECTOR_PERIOD
    for index in range(len(blocks.PUMP_POINTS)):
        for name, moment in (("ref", edge), ("div", edge + offset)):
            # a 3 ns pulse with a rising edge of 40 ps in each cycle
            period = blocks.DETECTOR_PERIOD
            since = (time - moment + period / 2) % period - period / 2
            vectors[f"v({name}{index})"] = vdd * np.clip(since / 40e-12 + 0.5, 0, 1) * (since < 3e-9)
        charge = gain[index] * (offset - zero[index])
        pulse = np.clip(1 - np.abs(time - edge - 0.2e-9) / 0.1e-9, 0, None)
        vectors[f"i(vsense{index})"] = charge / 0.1e-9 * pulse
        vectors[f"v(cp{index})"] = np.full_like(time, blocks.PUMP_POINTS[index])
    return vectors


def test_detector_charges_give_the_gain_and_zero():
    gain, zero = (250e-6, 230e-6, 245e-6), (3e-12, -2e-12, 0.5e-12)
    offsets = (-40e-12, -20e-12, 0.0, 20e-12, 40e-12)
    runs = [detector_vectors(offset, gain, zero) for offset in offsets]
    errors, charges = blocks.detector_charges(runs, 1.2)
    assert errors[1] == pytest.approx(offsets, abs=0.05e-12)
    assert charges[0, 0] == pytest.approx(250e-6 * -43e-12, rel=1e-3)
    found = blocks.pump_lines(errors, charges)
    assert found[0] == pytest.approx(gain, rel=1e-3)
    assert found[1] == pytest.approx(zero, abs=0.05e-12)

    # a run cut short or without its divider edge fails
    short = {name: vector[:3000] for name, vector in runs[0].items()}
    with pytest.raises(MeasureError):
        blocks.detector_charges([short] + runs[1:], 1.2)
    flat = dict(runs[1], **{"v(div2)": np.zeros_like(runs[1]["time"])})
    with pytest.raises(MeasureError):
        blocks.detector_charges([flat], 1.2)
    with pytest.raises(MeasureError):
        blocks.detector_charges([], 1.2)


def test_charge_line_slope_and_zero_in_either_order():
    errors = np.array([-40, -20, -10, 0, 10, 20, 40]) * 1e-12
    for gain, zero in ((250e-6, 3e-12), (200e-6, -6e-12)):
        charges = gain * (errors - zero)
        assert blocks.charge_line(errors, charges) == pytest.approx((gain, zero), rel=1e-9)
        assert blocks.charge_line(errors[::-1], charges[::-1]) == pytest.approx((gain, zero), rel=1e-9)


def test_charge_line_refuses_bad_points():
    errors = np.array([-20, 0, 20]) * 1e-12
    with pytest.raises(MeasureError):
        blocks.charge_line(errors, -250e-6 * errors)
    with pytest.raises(MeasureError):
        blocks.charge_line(errors + 30e-12, 250e-6 * errors)
    with pytest.raises(MeasureError):
        blocks.charge_line(errors[:2], 250e-6 * errors[:2])
    with pytest.raises(MeasureError):
        blocks.charge_line(errors, np.array([1e-15, np.nan, 2e-15]))
    with pytest.raises(MeasureError):
        blocks.charge_line(errors, 250e-6 * errors[:2])


def test_pump_figures_put_the_model_zero_on_the_measured_one():
    currents = blocks.pump_currents(pump_vectors((200e-6,) * 3, (-200e-6,) * 3, (1e-9,) * 3,
                                                 (0.1e-9, 0.5e-9, 0.9e-9)))
    for gain, zero in (((260e-6, 240e-6, 220e-6), (4e-12, 2e-12, -6e-12)),
                       ((220e-6, 240e-6, 260e-6), (-6e-12, 2e-12, 4e-12))):
        pump = blocks.Pump(currents, np.array(gain), np.array(zero))
        up, down, leakage = blocks.pump_figures(pump, 0.4625, reset_pulse=100e-12)
        mean, error = (gain[0] + gain[1]) / 2, (zero[0] + zero[1]) / 2
        assert (up + down) / 2 == pytest.approx(mean, rel=1e-9)
        # the model's charge at error e past the later edge: up (e + reset) - down reset
        later = max(error, 0.0)
        charge = up * (later + 100e-12) - down * (later - error + 100e-12)
        assert charge == pytest.approx(0.0, abs=1e-22)
        assert leakage == pytest.approx(0.3e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        blocks.pump_figures(blocks.Pump(currents, np.array(gain), np.full(3, 400e-12)), 0.5)
    with pytest.raises(MeasureError):
        blocks.pump_figures(blocks.Pump(currents, -np.array(gain), np.array(zero)), 0.5)


def charge_vectors(load, step, drift):
    """A tuning source through 1 kOhm into load, with a start-up current drawn on top."""
    time = np.arange(0, blocks.CHARGE_STOP + 1e-12, 2e-12)
    source = 0.575 + step * np.clip((time - blocks.CHARGE_SETTLE) / blocks.CHARGE_RAMP, 0, 1)
    vtune = np.empty_like(time)
    vtune[0] = 0.575
    for k in range(1, time.size):
        vtune[k] = vtune[k - 1] + (source[k] - vtune[k - 1]) * (time[k] - time[k - 1]) / (1e3 * load)
    current = (source - vtune) / 1e3 + drift * np.exp(-time / 3e-9)
    # ngspice gives a source's current into its positive node
    return {"time": time, "v(vtune)": vtune, "i(vtune)": -current}


def test_varactor_load_from_two_runs():
    for load in (1.0e-12, 2.5e-12):
        stepped = charge_vectors(load, blocks.CHARGE_STEP, 8e-6)
        held = charge_vectors(load, 0.0, 8e-6)
        assert blocks.varactor_load(stepped, held) == pytest.approx(load, rel=0.02)
    with pytest.raises(MeasureError):
        blocks.varactor_load(held, held)
    short = {name: vector[:1000] for name, vector in stepped.items()}
    with pytest.raises(MeasureError):
        blocks.varactor_load(short, held)


def test_charge_deck_steps_the_vco_bench_deck():
    corner = SimpleNamespace(header="h.spice", netlist="n.spice", vdd=1.2)
    text = vcobench.deck(corner, [vcobench.Point(8, 0.575, 25.0, 1.2)])
    stepped = blocks.charge_deck(text, 0.575, 0.02)
    assert "pwl(0 0.57500 5.0000e-09 0.57500 5.5000e-09 0.59500)" in stepped
    assert "1.2000e-08 0" in stepped and "i(vtune)" in stepped
    with pytest.raises(MeasureError):
        blocks.charge_deck(text.replace("Vtune vtune_source", "Vt vtune_source"), 0.575, 0.02)


def test_band_guess_for_banks_tuning_either_way():
    def bank(band, up):
        # 1 / f^2 linear in the code, as a binary capacitor bank gives
        return (2.75e9**-2 - band * 0.012 * 2.75e9**-2) ** -0.5 if up else \
               (3.45e9**-2 + band * 0.026 * 3.45e9**-2) ** -0.5

    for up in (True, False):
        for anchors in ((3, 12), (12, 3)):
            found = {band: bank(band, up) for band in anchors}
            for band in (2, 6, 9, 14):
                assert blocks.band_guess(found, bank(band, up)) == pytest.approx(band, abs=1e-6)
    with pytest.raises(MeasureError):
        blocks.band_guess({3: 3e9, 4: 3e9}, 3.1e9)


def test_preset_voltages_from_the_log():
    found = blocks.preset_voltages((CASES / "model_preset.log").read_text())
    assert found["c1"] == pytest.approx(0.563889)
    assert found["vlow"] == pytest.approx(0.484519) and found["vhigh"] == pytest.approx(0.650726)
    assert found["vtune"] == pytest.approx(0.563902)


def line(c1=0.56, cp=0.56, vtune=0.56, low=0.48, high=0.65):
    return f"preset c1 {c1} cp {cp} vtune {vtune} vlow {low} vhigh {high}\n"


@pytest.mark.parametrize("text", [
    "", (CASES / "model_preset_garbled.log").read_text(), line() + line(),
    line(c1=0.70), line(c1=0.45), line(low=0.65, high=0.48), line(vtune=0.57),
    line(cp="nan")])
def test_preset_voltages_missing_garbled_or_outside_fail(text):
    with pytest.raises(MeasureError):
        blocks.preset_voltages(text)


def test_preset_deck_holds_both_switches_on_from_the_bias_block():
    corner = SimpleNamespace(header="corner.spice", netlist="cells.spice", vdd=1.14)
    deck = blocks.preset_deck(corner)
    assert ".include corner.spice" in deck and ".include cells.spice" in deck
    assert "Xpreset_low preset_low high vdd 0 sg13g2_buf_2" in deck
    assert "Xpreset_high preset_high high vdd 0 sg13g2_buf_2" in deck
    assert "Xfilter cp vtune vlow vhigh preset_low preset_high 0 loopfilter" in deck
    assert "0 bias" in deck and "Vhigh high 0 1.14" in deck
    assert "Vvlow" not in deck and "Vvhigh" not in deck
