"""Known answers for the settle bench and its phase-domain block"""

import subprocess

import numpy as np
import pytest

from qpll import registers
from qpll.edges import MeasureError, crossings
from qpll.loopbench import N_TARGET, T_REF, Schedule
from qpll.model import blocks
from qpll.ngspice import KIT, ROOT, STDCELLS, run
from qpll.raw import read_raw
from qpll.settlebench import (COUNT_BITS, DIVIDER_ENABLE, F_TARGET, FIT_KICK, FIT_STEP, FIT_VOLTS,
                              MAX_STEP, REPLACED, Oscillator, band_move, check_count,
                              compare_model, fit_deck, first_pair, model_parameters, oscillator_edges, phase_shift,
                              settle_netlist, vtune_load)

CASES = ROOT / "tests/cases"


def cubic(vtune):
    x = vtune - 0.575
    return 3.07e9 + 170e6 * x - 60e6 * x**2 + 40e6 * x**3


def test_oscillator_fit_reproduces_a_known_cubic():
    print("fitting a known cubic through four points")
    volts = [0.52, 0.56, 0.60, 0.64]
    oscillator = Oscillator(8, volts, [cubic(v) for v in volts], 1.3e-12)
    for vtune in (0.53, 0.575, 0.63):
        assert oscillator.frequency(vtune) == pytest.approx(cubic(vtune), rel=1e-12)
    assert oscillator.gain(0.575) == pytest.approx(170e6, rel=1e-6)
    oscillator.check(0.58)


def test_oscillator_that_tunes_down_or_misses_the_preset_fails():
    print("refusing a falling curve and a preset outside the fitted window")
    volts = [0.52, 0.56, 0.60, 0.64]
    falling = Oscillator(8, volts, [cubic(1.15 - v) for v in volts], 1.3e-12)
    with pytest.raises(MeasureError):
        falling.check(0.58)
    rising = Oscillator(8, volts, [cubic(v) for v in volts], 1.3e-12)
    for preset in (0.50, 0.66):
        with pytest.raises(MeasureError):
            rising.check(preset)


def test_oscillator_with_missing_or_garbled_points_fails():
    print("refusing missing and garbled points")
    with pytest.raises(MeasureError):
        Oscillator(8, [0.4], [3.0e9], 1.3e-12)
    with pytest.raises(MeasureError):
        Oscillator(8, [0.4, 0.75], [3.0e9, float("nan")], 1.3e-12)
    with pytest.raises(MeasureError):
        Oscillator(8, [0.4, 0.75], [3.0e9], 1.3e-12)


def step_record(load, sign=1.0):
    """vtune and source current of a step through 1 kOhm into load, with a ripple current."""
    time = np.linspace(FIT_STEP - 2e-9, FIT_STEP + 4e-9, 60001)
    tau = 1e3 * load
    vtune = 0.55 + FIT_VOLTS * np.where(time > FIT_STEP, 1 - np.exp(-(time - FIT_STEP) / tau), 0)
    current = -load * np.gradient(vtune, time) + 1e-6 * np.sin(2 * np.pi * 6e9 * time)
    return time, vtune, sign * current


def test_vtune_load_of_a_known_capacitor():
    print("measuring 1.3 pF and 2.6 pF on vtune")
    for load in (1.3e-12, 2.6e-12):
        assert vtune_load(*step_record(load)) == pytest.approx(load, rel=0.01)


def test_vtune_load_with_a_swapped_current_or_no_samples_fails():
    print("refusing a swapped source current and a record that ends before the step")
    with pytest.raises(MeasureError):
        vtune_load(*step_record(1.3e-12, sign=-1.0))
    time, vtune, current = step_record(1.3e-12)
    early = time < FIT_STEP - 1.5e-9
    with pytest.raises(MeasureError):
        vtune_load(time[early], vtune[early], current[early])


def test_oscillator_edges_of_a_known_phase():
    print("whole cycles of a phase ramp at 3.07 GHz")
    time = np.linspace(0, 10e-9, 1001)
    edges = oscillator_edges(time, 0.25 + F_TARGET * time)
    assert edges[0] == pytest.approx(0.75 / F_TARGET, rel=1e-9)
    assert np.allclose(np.diff(edges), 1 / F_TARGET, rtol=1e-9)


def test_oscillator_edges_of_a_stalled_or_garbled_phase_fail():
    print("refusing a phase that stands still and one that holds NaN")
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        oscillator_edges(time, np.ones_like(time))
    phase = F_TARGET * time
    phase[5] = np.nan
    with pytest.raises(MeasureError):
        oscillator_edges(time, phase)


def test_settle_netlist_replaces_the_oscillator_and_divider():
    print("building the settling netlist from spice/pll.sp")
    oscillator = Oscillator(8, [0.4, 0.75], [3.02e9, 3.11e9], 1.3e-12)
    text = settle_netlist((ROOT / "spice/pll.sp").read_text(), oscillator, 1.2, 3.07e9, -5.0)
    names = [line.split()[0].lower() for line in text.splitlines() if line.strip()]
    assert not set(REPLACED) & set(names)
    assert "xphase" in names and "xo_div" in names
    lines = {line.split()[0].lower(): line.split() for line in text.splitlines() if line.strip()}
    assert lines["xrestart_flop"][1:5] == ["en_div", "dtc_out", "restart_request",
                                           "restart_request"]
    assert lines["xrestart_gate"][1:4] == ["phase_gated", "phase_out", "en_div"]
    assert lines["xo_div"][1:3] == ["div", "phase_gated"]
    assert "fnom=3.070000000e+09" in lines["xphase"] and "phase=-5.000000000000" in lines["xphase"]
    assert "xmload_ib7" in names and "xmload_ib8" not in names

    # the header carries the register pins after vss
    header = text.splitlines()[:2]
    assert header[0].split()[-1] == "vss"
    assert header[1].split()[1:] == registers.PINS

    # the count sits between the inputs and pll_core's first output
    logic = next(line for line in text.splitlines() if line.lower().startswith("alogic "))
    inputs, outputs = logic.split("] [")
    assert inputs.split()[-1] == "we"
    outputs = outputs.split()
    assert outputs[:COUNT_BITS] == [f"k{bit}_d" for bit in reversed(range(COUNT_BITS))]
    assert outputs[COUNT_BITS] == "rdata15"
    assert outputs[COUNT_BITS + 16] == "preset_high_d"
    assert "settle_logic.vvp" in text and "pll_core.vvp" not in text


def test_settle_netlist_without_the_divider_or_the_core_image_fails():
    print("refusing a top level that has lost a replaced block or still loads pll_logic")
    oscillator = Oscillator(8, [0.4, 0.75], [3.02e9, 3.11e9], 1.3e-12)
    pll_text = (ROOT / "spice/pll.sp").read_text()
    text = "\n".join(line for line in pll_text.splitlines() if not line.startswith("Xdiv3"))
    with pytest.raises(MeasureError):
        settle_netlist(text, oscillator, 1.2, 3.07e9, -5.0)
    with pytest.raises(MeasureError):
        settle_netlist(pll_text.replace("pll_core.vvp", "pll_logic.vvp"), oscillator, 1.2,
                       3.07e9, -5.0)


def test_phase_shift_moves_the_divider_edge_to_its_target():
    print("moving an edge 1 ns late to 50 ps and one 0.2 ns early to 0 ps, with a bent phase")
    time = np.linspace(0, 100e-9, 100001)
    phase = -5.0 + F_TARGET * time + 2e6 * time
    converted = 40e-9
    for lateness, target in ((1e-9, 50e-12), (-0.2e-9, 0.0)):
        divider = converted + lateness
        shift = phase_shift(time, phase, divider, converted + target)
        # the shifted phase reaches the old edge's phase at the target
        moved = np.interp(divider, time, phase) - shift
        assert np.interp(moved, phase, time) - converted == pytest.approx(target, abs=1e-15)
        assert np.sign(shift) == np.sign(lateness - target)


def test_phase_shift_of_a_garbled_or_short_record_fails():
    print("refusing a phase with NaN, a stalled phase and a target past the record")
    time = np.linspace(0, 10e-9, 1001)
    phase = F_TARGET * time
    broken = phase.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        phase_shift(time, broken, 5e-9, 5.05e-9)
    with pytest.raises(MeasureError):
        phase_shift(time, np.ones_like(time), 5e-9, 5.05e-9)
    with pytest.raises(MeasureError):
        phase_shift(time, phase, 5e-9, 11e-9)


def ramp(time, at):
    """A 20 ps edge from 0 to 1.2 V that passes 0.6 V at at."""
    return 1.2 * np.clip((time - at) / 20e-12 + 0.5, 0.0, 1.0)


def pair_record(release_cycle, divider_delay, first_compare, converter_delay=1.6e-9):
    """en_div, dtc_out and div of a release after edge release_cycle, with one divider pulse
    divider_delay after the converted edge of first_compare."""
    time = np.arange(0, Schedule.edge(first_compare) + 6e-9, 5e-12)
    converted = np.zeros_like(time)
    for edge in Schedule.edge(np.arange(first_compare + 2)) + converter_delay:
        converted += ramp(time, edge) - ramp(time, edge + T_REF / 2)
    en_div = ramp(time, Schedule.edge(release_cycle) + converter_delay + 0.1e-9)
    first = Schedule.edge(first_compare) + converter_delay + divider_delay
    div = ramp(time, first) - ramp(time, first + 0.3e-9)
    return {"time": time, "v(xpll.en_div)": en_div, "v(xpll.dtc_out)": converted,
            "v(xpll.div)": div}


def test_first_pair_of_a_known_release():
    print("reading the release, converted edge and first divider edge, early and late")
    schedule = Schedule(7)
    for delay in (-80e-12, 120e-12):
        vectors = pair_record(schedule.release, delay, schedule.first_compare)
        release, converted, divider = first_pair(vectors, 1.2, schedule)
        assert release == pytest.approx(Schedule.edge(schedule.release) + 1.7e-9, abs=3e-12)
        assert converted == pytest.approx(Schedule.edge(schedule.first_compare) + 1.6e-9,
                                          abs=3e-12)
        assert divider - converted == pytest.approx(delay, abs=3e-12)


def test_first_pair_with_a_late_release_or_no_release_fails():
    print("refusing a release one edge late, a divider edge before the release and no release")
    schedule = Schedule(7)
    with pytest.raises(MeasureError):
        first_pair(pair_record(schedule.release + 1, 0.0, schedule.first_compare + 1), 1.2,
                   schedule)
    vectors = pair_record(schedule.release, 0.0, schedule.first_compare)
    vectors["v(xpll.div)"] += ramp(vectors["time"], 1e-9) - ramp(vectors["time"], 1.3e-9)
    with pytest.raises(MeasureError):
        first_pair(vectors, 1.2, schedule)
    vectors = pair_record(schedule.release, 0.0, schedule.first_compare)
    vectors["v(xpll.en_div)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        first_pair(vectors, 1.2, schedule)


def test_phase_block_edges_follow_ratio_over_frequency(tmp_path):
    """The first edge comes FIRST + 16 + p + LATENCY cycles in, and edge k+1 comes (16 + p_k) / f
    after edge k, for a set ratio sequence with vtune held."""
    print("running the phase-domain block alone with vtune held")
    files = ["+timescale+1ps/1ps", str(CASES / "phase_divider_check.sv"),
             str(ROOT / "bench/behavioural/phase_divider.sv")]
    (tmp_path / "check.f").write_text("\n".join(files) + "\n")
    folder = tmp_path / "check"
    folder.mkdir()
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "check.vvp"), "-s",
                    "phase_divider_check", "-Pphase_divider_check.FIRST=10",
                    f"-Pphase_divider_check.LATENCY={registers.LATENCY}", "-c",
                    str(tmp_path / "check.f")], check=True)
    vtune, first = 0.55, 10
    frequency = cubic(vtune)
    count = " ".join(f"k{bit}_d" for bit in reversed(range(COUNT_BITS)))
    analog = " ".join(f"k{bit}" for bit in reversed(range(COUNT_BITS)))
    deck = f"""* Phase-domain block with vtune held
.lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {STDCELLS}
.include {ROOT / 'bench/behavioural/phase_vco.sp'}
.param vdd=1.2
Vvdd vdd 0 1.2
Vtune vtune 0 {vtune}
Xphase vtune pulse {' '.join(f'k{bit}' for bit in range(COUNT_BITS))} vdd 0 phase_vco
+ fnom=3.0e9 phase=-2.5 vcentre=0.575 f0=3.07e9 f1=170e6 f2=-60e6 f3=40e6 cload=1.3p
Xout div pulse vdd 0 sg13g2_buf_2
Cwire div 0 10f
Vrst rst_n 0 pwl(0 0 1n 0 1.1n 1.2)
Ven en_div 0 pwl(0 0 2n 0 2.1n 1.2)
Vclock clk_ref 0 pwl(0 0 3n 0 3.1n 1.2)
Ain [rst_n en_div div clk_ref] [rst_n_d en_div_d div_d clk_ref_d] to_logic
.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
Acheck [rst_n_d en_div_d div_d clk_ref_d] [{count}] check
.model check d_cosim simulation="ivlng" sim_args=["check.vvp"] delay=20p
Aout [{count}] [{analog}] from_logic
.model from_logic dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p)
.control
set filetype=binary
tran 1p 130n 0 {MAX_STEP:.3e}
write result.raw v(div)
.endc
.end
"""
    run(tmp_path, "check", deck)
    vectors = read_raw(folder / "result.raw")
    edges = crossings(vectors["time"], vectors["v(div)"], 0.6)

    # the first edge fires at the first division of 16 + 8 + LATENCY, one cell delay past it
    first_count = first + 16 + 8 + registers.LATENCY
    print(f"  first edge {edges[0] * frequency - 2.5:.3f} cycles in, count {first_count}")
    assert 0.0 < edges[0] * frequency - (first_count + 2.5) < 0.5
    ratios = [24, 25, 26, 26, 24, 25, 24, 26]
    expected = np.array([ratios[index % 8] for index in range(edges.size - 1)]) / frequency
    error = np.diff(edges) - expected
    print(f"  {edges.size} edges, worst interval error {np.max(np.abs(error)) * 1e12:.3f} ps")
    assert edges.size == 15
    assert np.max(np.abs(error)) < 0.6e-12

    # a count one short anywhere would move every later edge by a whole VCO period
    total = edges[-1] - edges[0]
    assert total * frequency == pytest.approx(sum(expected) * frequency, abs=0.01)


class FakeCorner:
    header = ROOT / "build/header.spice"
    netlist = ROOT / "build/cells.spice"
    vdd = 1.26


def test_fit_deck_enables_the_divider_after_the_operating_point():
    print("checking that only the divider enable starts low and rises before the kick")
    lines = fit_deck(FakeCorner(), 8, 0.75).splitlines()
    enables = {line.split()[0]: line for line in lines if line.startswith("Ven_")}
    assert set(enables) == {"Ven_bias", "Ven_vco", "Ven_buf", "Ven_div"}
    for name in ("Ven_bias", "Ven_vco", "Ven_buf"):
        assert enables[name].split()[-1] == "1.26"
    ramp = enables["Ven_div"].split("pwl(")[1].rstrip(")").split()
    times, levels = [float(t) for t in ramp[0::2]], [float(v) for v in ramp[1::2]]
    assert levels[0] == 0 and levels[-1] == pytest.approx(1.26)
    assert 0 < times[1] == pytest.approx(DIVIDER_ENABLE) and times[-1] < FIT_KICK


PUMP = blocks.Pump({"up": (np.array([0.35, 0.575, 0.8]), np.array([210e-6, 200e-6, 190e-6])),
                    "down": (np.array([0.35, 0.575, 0.8]), np.array([-180e-6, -190e-6, -200e-6])),
                    "off": (np.array([0.35, 0.575, 0.8]), np.array([1e-9, 2e-9, 3e-9])),
                    "filter": (np.array([0.35, 0.575, 0.8]), np.array([0.5e-9, 1e-9, 1.5e-9]))},
                   np.array([250e-6, 240e-6, 230e-6]), np.array([4e-12, 2e-12, 0.0]))
FILTER = {"r1": 8.2e3, "c1": 40e-12, "c2": 0.5e-12, "r3": 1e3, "vtune": 0.1e-12}


def test_model_parameters_take_the_bench_presets():
    print("building the model at a known pump, filter and oscillator fit")
    volts = [0.40, 0.50, 0.65, 0.75]
    oscillator = Oscillator(8, volts, [cubic(v) for v in volts], 1.2e-12)
    parameters = model_parameters(oscillator, PUMP, FILTER, 0.575, 1.5e-12, N_TARGET)
    assert parameters.icp == pytest.approx(240e-6)
    assert parameters.mismatch == pytest.approx(-2e-12 / (parameters.reset_pulse + 1e-12))
    assert parameters.leakage == pytest.approx(1e-9)
    assert parameters.c3 == pytest.approx(1.3e-12)
    assert parameters.tuning[0].band == 8 and parameters.tuning[0].vtune == volts
    assert parameters.tuning[0].gain_at(0.575) == pytest.approx(170e6, rel=1e-6)
    assert parameters.converter_step() == pytest.approx(1.5e-12)


def test_model_comparison_of_the_model_itself_and_of_a_wider_loop():
    print("comparing the model at the bench presets with its own steps, then with a wider loop")
    from qpll.model.steps import model_steps
    volts = [0.40, 0.50, 0.65, 0.75]
    oscillator = Oscillator(8, volts, [cubic(v) for v in volts], 1.2e-12)
    parameters = model_parameters(oscillator, PUMP, FILTER, 0.575, 1.5e-12, N_TARGET)
    gain = round(4 / (F_TARGET * 1.5e-12))
    steps = model_steps(parameters, gain_error=gain / 4 * 1.5e-12 * F_TARGET - 1)
    records = [(record.time, record.error) for record in (steps.phase, steps.frequency)]
    same = compare_model(parameters, *records, N_TARGET, gain, 1.5e-12)
    assert max(same.values()) < 0.5

    wider = [(time[0] + (time - time[0]) / 1.3, error) for time, error in records]
    faster = compare_model(parameters, *wider, N_TARGET, gain, 1.5e-12)
    for value in faster.values():
        assert value == pytest.approx(100 * (1 - 1 / 1.3), abs=2)


def test_model_comparison_with_a_garbled_record_fails():
    print("refusing a record with a missing cycle and one too short to fit")
    volts = [0.40, 0.50, 0.65, 0.75]
    oscillator = Oscillator(8, volts, [cubic(v) for v in volts], 1.2e-12)
    parameters = model_parameters(oscillator, PUMP, FILTER, 0.575, 1.5e-12, N_TARGET)
    time = 50e-9 + np.arange(100) * T_REF
    error = 50e-12 * np.exp(-time / 200e-9)
    broken = error.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        compare_model(parameters, (time, broken), (time, error), N_TARGET, 592, 1.5e-12)
    with pytest.raises(MeasureError):
        compare_model(parameters, (time, error), (time[:5], error[:5]), N_TARGET, 592,
                      1.5e-12)


def count_record(count, lag):
    """Phase and lead of a block whose first division ends at count, with the edge lag cycles
    past it."""
    time = np.linspace(0, 20e-9, 2001)
    phase = F_TARGET * time
    edge = (count + lag) / F_TARGET
    lead = phase - np.where(time < edge + 0.5 / F_TARGET, count, count + 24)
    return {"time": time, "phase": phase, "v(xpll.xphase.lead)": lead}, edge


def test_check_count_of_the_first_division():
    print("reading count 28 at edges 0.1 and 0.6 cycle past it, and refusing 24 and 32")
    for lag in (0.1, 0.6):
        vectors, edge = count_record(28, lag)
        check_count(vectors, edge, 28)
        for planned in (24, 32):
            with pytest.raises(MeasureError):
                check_count(vectors, edge, planned)


def test_check_count_of_a_garbled_record_fails():
    print("refusing a lead that holds NaN at the edge")
    vectors, edge = count_record(28, 0.3)
    vectors["v(xpll.xphase.lead)"][:] = np.nan
    with pytest.raises(MeasureError):
        check_count(vectors, edge, 28)


def test_band_move_toward_the_middle_of_the_range():
    print("moving from bands 28 MHz apart at 2.96 and 3.16 GHz, and refusing a falling bank")
    assert band_move(2.9627e9, 28.0e6) == 4
    assert band_move(3.1591e9, 28.0e6) == -3
    assert band_move(3.0700e9 + 13e6, 28.0e6) == 0
    with pytest.raises(MeasureError):
        band_move(3.0e9, -28.0e6)


def test_phase_block_edges_pass_after_the_restart(tmp_path):
    """Edges of the phase block reach div only after the first converted edge past the request."""
    print("running the settle netlist's restart flop and gate with set edges")
    oscillator = Oscillator(8, [0.4, 0.75], [3.02e9, 3.11e9], 1.3e-12)
    text = settle_netlist((ROOT / "spice/pll.sp").read_text(), oscillator, 1.2, 3.07e9, -5.0)
    gate = [line for line in text.splitlines()
            if line.split()[:1] and line.split()[0].lower() in ("xrestart_flop", "xrestart_gate",
                                                                  "xo_div")]
    assert len(gate) == 3
    deck = "\n".join([
        "* Restart flop and gate of the settle netlist",
        f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".include {STDCELLS}",
        "Vvdd vdd_div 0 1.2",
        "Vvss vss 0 0",
        # converted edges at 5, 13, 21 and 29 ns, the request at 8 ns
        "Vclock dtc_out 0 pulse(0 1.2 5n 100p 100p 2n 8n)",
        "Vrequest restart_request 0 pwl(0 0 8n 0 8.1n 1.2)",
        # phase block pulses every 7 ns from 3 ns
        "Vphase phase_out 0 pulse(0 1.2 3n 50p 50p 300p 7n)",
        *gate,
        "Cwire div 0 10f",
        ".control",
        "set filetype=binary",
        "tran 5p 30n",
        "write result.raw v(div) v(en_div)",
        ".endc",
        ".end",
    ]) + "\n"
    run(tmp_path, "gate", deck)
    vectors = read_raw(tmp_path / "gate" / "result.raw")
    release = crossings(vectors["time"], vectors["v(en_div)"], 0.6)
    edges = crossings(vectors["time"], vectors["v(div)"], 0.6)
    print(f"  release {release * 1e9} ns, divider edges {edges * 1e9} ns")
    assert release.size == 1 and 13e-9 < release[0] < 13.5e-9
    assert np.allclose(edges, [17e-9, 24e-9], atol=0.3e-9)
