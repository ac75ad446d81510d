"""Noise transfers, integration and the jitter of a model record"""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from qpll.model import linear, noise
from qpll.model.parameters import ParameterError, Parameters

RATE = 125e6
KVCO = 160e6
N = 24.0


def loop():
    return noise.Loop(Parameters(), KVCO, N)


# integration of densities
def test_flat_density_integrates_to_its_rms():
    grid = noise.band_grid()
    rms = noise.integrated_rms(grid, np.full(grid.size, 1e-30))
    print(f"flat 1e-30 s^2/Hz over 10 kHz to 100 MHz: {rms * 1e12:.4f} ps")
    assert rms == pytest.approx(math.sqrt(1e-30 * (1e8 - 1e4)), rel=1e-6)
    doubled = noise.integrated_rms(grid, np.full(grid.size, 4e-30))
    assert doubled == pytest.approx(2 * rms, rel=1e-6)


def test_falling_density_integrates_to_its_rms():
    grid = noise.band_grid()
    density = 1e-20 * (1e6 / grid) ** 2
    expected = math.sqrt(1e-20 * 1e12 * (1 / 1e4 - 1 / 1e8))
    assert noise.integrated_rms(grid, density) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("frequency, density", [
    ([1e4, 1e5], [1e-30]),
    ([1e4, 1e5], [1e-30, float("nan")]),
    ([1e5, 1e4], [1e-30, 1e-30]),
    ([1e4, 1e5], [1e-30, -1e-30]),
])
def test_garbled_density_fails(frequency, density):
    with pytest.raises(ParameterError):
        noise.integrated_rms(frequency, density)


# jitter of a sampled record
def test_tone_in_band_keeps_its_rms():
    samples = np.arange(2**15)
    for amplitude in (1e-12, 2e-12):
        record = amplitude * np.sin(2 * math.pi * 1e6 * samples / RATE)
        rms = noise.record_rms(record, RATE)
        print(f"1 MHz tone of {amplitude * 1e12:.0f} ps: {rms * 1e12:.4f} ps rms")
        assert rms == pytest.approx(amplitude / math.sqrt(2), rel=0.02)


def test_tone_below_band_is_dropped():
    samples = np.arange(2**15)
    record = 1e-12 * np.sin(2 * math.pi * 2e3 * samples / RATE)
    assert noise.record_rms(record, RATE) < 0.05e-12


def test_white_record_keeps_its_variance():
    generator = np.random.default_rng(7)
    record = 0.3e-12 * generator.standard_normal(2**15)
    assert noise.record_rms(record, RATE) == pytest.approx(0.3e-12, rel=0.03)


@pytest.mark.parametrize("record", [np.zeros(10), np.array([0.0] * 100 + [float("nan")])])
def test_garbled_record_fails(record):
    with pytest.raises(ParameterError):
        noise.record_rms(record, RATE)


def test_frequency_pulse_leaves_a_time_step():
    frequency = np.full(4000, N * RATE)
    frequency[2000] += 1e6
    deviation = noise.output_deviation(frequency, RATE, N)
    step = deviation[2100] - deviation[1900]
    # one period 1 MHz fast adds 1e6 / RATE cycles, each 1 / (N RATE) long, as an advance
    assert step == pytest.approx(1e6 / RATE / (N * RATE), rel=0.02)
    assert abs(np.mean(deviation)) < 1e-3 * abs(step)


# transfers
def test_pump_node_matches_the_filter_impedance():
    model = loop()
    for frequency in (1e3, 1e6, 1e8):
        at_vtune = model.filter_node(frequency, "vtune", {"cp": 1.0})
        assert at_vtune == pytest.approx(linear.impedance(model.parameters, frequency), rel=1e-9)


def test_r1_noise_shares_its_charge_at_low_frequency():
    model = loop()
    p = model.parameters
    at_vtune = model.filter_node(1.0, "vtune", {"cp": -1.0, "plate": 1.0})
    # the plate rises by i R1 over cp, and the caps keep their total charge
    expected = -p.r1 * p.c1 / (p.c1 + p.c2 + p.c3)
    print(f"R1 current to vtune at 1 Hz: {at_vtune.real:.1f} Ohm against {expected:.1f}")
    assert at_vtune.real == pytest.approx(expected, rel=1e-3)
    r3 = model.filter_node(1.0, "vtune", {"cp": -1.0, "vtune": 1.0})
    assert r3.real == pytest.approx(p.r3 * (p.c1 + p.c2) / (p.c1 + p.c2 + p.c3), rel=1e-3)


def test_unknown_resistor_fails():
    with pytest.raises(ParameterError):
        loop().resistor(1e6, "r2")


def test_reference_floor_passes_inside_the_loop():
    model = loop()
    expected = 2 * 1e-15 / (2 * math.pi * 125e6) ** 2
    assert model.reference_density(1e3) == pytest.approx(expected, rel=0.01)
    assert model.reference_density(1e8) < 0.01 * expected


def test_pump_noise_refers_through_the_charge_gain():
    model = loop()
    p = model.parameters
    white = 1e-23
    full = model.pump_density(1e3, white, white, 1.0)
    assert full == pytest.approx(white / (p.icp * p.f_ref) ** 2, rel=0.01)
    assert model.pump_density(1e3, white, white, 0.5) == pytest.approx(full / 2, rel=1e-9)
    slow = model.pump_density(1e3, 2 * white, white, 0.5)
    assert slow == pytest.approx(full / 2 + full / 4, rel=1e-9)
    with pytest.raises(ParameterError):
        model.pump_density(1e3, white, white, 0.0)


def test_edge_jitter_density_inside_the_loop():
    model = loop()
    assert model.edge_density(1e3, 1e-13) == pytest.approx(2e-26 / 125e6, rel=0.01)


def test_oscillator_noise_passes_outside_the_loop():
    model = loop()
    phase = 1e-12
    assert model.oscillator_density(1e8, phase) == pytest.approx(
        phase / (2 * math.pi * N * 125e6) ** 2, rel=0.01)
    assert model.oscillator_density(1e4, phase) < 1e-3 * model.oscillator_density(1e8, phase)


def test_oscillator_phase_density_from_sensitivity():
    density = noise.oscillator_phase_density(1e6, 1e3)
    assert density == pytest.approx(2 * 1e6 / (2 * math.pi * 1e6) ** 2, rel=1e-9)
    assert noise.single_sideband(2e-10) == pytest.approx(-100.0)


def test_kt_over_c_edge_jitter():
    sigma = noise.kt_over_c_jitter(1e-12, 1e3, 0.5, 27.0)
    assert sigma == pytest.approx(math.sqrt(noise.BOLTZMANN * 300.15 / 1e-12) * 1e-9 / 0.5,
                                  rel=1e-9)
    with pytest.raises(ParameterError):
        noise.kt_over_c_jitter(0.0, 1e3, 0.5, 27.0)


def test_power_sum():
    assert noise.power_sum([3.0, 4.0]) == pytest.approx(5.0)
    assert noise.power_sum([4.0, 3.0]) == pytest.approx(5.0)
    with pytest.raises(ParameterError):
        noise.power_sum([3.0, float("nan")])


def test_worst_ratio_in_either_order():
    results = [(1.0e-12, 24.5), (3.0e-12, 24.002)]
    assert noise.worst(results)[1] == 24.002
    assert noise.worst(results[::-1])[1] == 24.002
    with pytest.raises(ParameterError):
        noise.worst([])


def test_deterministic_jitter_of_a_modulated_run():
    def fake(parameters, cycles, n, gain_error):
        samples = np.arange(cycles)
        # 0.5 ps at 1 MHz on the output time, as the oscillator frequency
        time = 0.5e-12 * np.sin(2 * math.pi * 1e6 * samples / RATE)
        cycles_run = np.concatenate([[0.0], np.cumsum(np.full(cycles, n))]) + np.concatenate(
            [[0.0], time * n * RATE])
        return SimpleNamespace(frequency=np.diff(cycles_run) * RATE,
                               error=np.full(cycles, -2e-12))
    jitter, offset = noise.deterministic_jitter(Parameters(), N, simulate=fake)
    print(f"modulated run: {jitter * 1e12:.4f} ps, offset {offset * 1e12:.2f} ps")
    assert jitter == pytest.approx(0.5e-12 / math.sqrt(2), rel=0.02)
    assert offset == pytest.approx(2e-12)


# converter table of the model bench's own sweep
def table_text(delays_ps):
    return " code              delay_ps\n" + "".join(
        f" {code:.10e}  {delay:.10e}\n" for code, delay in enumerate(delays_ps))


def test_converter_table_reads_every_code():
    from qpll.model.bench import converter_table
    delays = converter_table(table_text(450.0 + 3.1 * np.arange(256)))
    assert delays.size == 256
    assert delays[255] - delays[0] == pytest.approx(255 * 3.1e-12, rel=1e-9)


@pytest.mark.parametrize("delays_ps", [450.0 + 3.1 * np.arange(255), [450.0] * 255 + [-1.0],
                                       [450.0] * 255 + [float("nan")]])
def test_garbled_converter_table_fails(delays_ps):
    from qpll.edges import MeasureError
    from qpll.model.bench import converter_table
    with pytest.raises(MeasureError):
        converter_table(table_text(delays_ps))
    with pytest.raises(MeasureError):
        converter_table("")


def test_jitter_runs_only_at_slow():
    from qpll.model.bench import jitter_at_slow
    assert jitter_at_slow(SimpleNamespace(name="typ"), Parameters(), None) is None
