# ============================================================================
# test_model.py - model fits and bandwidths, known answers
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from easylight import ExtractionError
from easylight import model
from easylight.model_bench import BenchError, compose, mismatch_header

CASES = Path(__file__).resolve().parent / "cases"

# pytest.approx is always given rel with abs=0, because its default absolute
# slack of 1e-12 would pass any figure in seconds or amperes.


def first_order(frequency, corner):
    return 1.0 / (1.0 + 1j * frequency / corner)


def grid(start=1e6, stop=50e9, points=801):
    return np.geomspace(start, stop, points)


def pole_pair_bandwidth(f_natural, damping):
    """Closed form of the -3 dB frequency of a pole pair."""
    a = 1 - 2 * damping ** 2
    return f_natural * np.sqrt(a + np.sqrt(a * a + 1))


# ---------------------------------------------------------------- responses

def test_response_file_reads_real_and_imaginary(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency h_re h_im\n1e6 3.0 -4.0\n2e6 0.0 2.0\n")
    frequency, response = model.load_response(path)
    assert frequency.tolist() == [1e6, 2e6]
    assert response.tolist() == [3 - 4j, 2j]


@pytest.mark.parametrize("name", ["model_two_columns.txt", "model_frequency_repeats.txt",
                                  "model_garbled.txt", "empty.txt", "missing.txt"])
def test_bad_response_files_fail(name):
    with pytest.raises(ExtractionError):
        model.load_response(CASES / name)


def test_product_multiplies_blocks():
    f = grid()
    _, total = model.product([(f, np.full(f.size, 2.0 + 0j)), (f, first_order(f, 1e9))])
    assert total == pytest.approx(2 * first_order(f, 1e9), rel=1e-12, abs=0)


def test_product_refuses_two_grids():
    with pytest.raises(ExtractionError):
        model.product([(grid(), np.ones(801)), (grid(points=401), np.ones(401))])


# ---------------------------------------------------------------- bandwidth

@pytest.mark.parametrize("corner", [0.5e9, 7e9])
def test_bandwidth_of_one_pole(corner):
    # 3 dB below the value at 100 MHz, not the half-power point of the pole
    f = grid()
    below = 3 + 10 * np.log10(1 + (1e8 / corner) ** 2)
    expected = corner * np.sqrt(10 ** (below / 10) - 1)
    assert model.bandwidth(f, np.abs(first_order(f, corner))) == pytest.approx(expected, rel=1e-3, abs=0)
    assert expected == pytest.approx({0.5e9: 518.4e6, 7e9: 6.984e9}[corner], rel=1e-3, abs=0)


def test_bandwidth_takes_the_last_fall_after_peaking():
    f = grid()
    response = np.abs(model.pole_pair_response(f, 8e9, 0.4))
    assert model.bandwidth(f, response) == pytest.approx(pole_pair_bandwidth(8e9, 0.4), rel=2e-3, abs=0)


def test_bandwidth_needs_a_fall():
    f = grid(stop=1e9)
    with pytest.raises(ExtractionError):
        model.bandwidth(f, np.abs(first_order(f, 10e9)))


def test_bandwidth_refuses_zero_magnitude():
    f = grid()
    magnitude = np.abs(first_order(f, 1e9))
    magnitude[10] = 0
    with pytest.raises(ExtractionError):
        model.bandwidth(f, magnitude)


def test_step_bandwidth_of_a_sampled_pole():
    step, corner = 2e-12, 3e9
    t = step * np.arange(20000)
    v = np.where(t >= 1e-9, 1 - np.exp(-2 * np.pi * corner * np.clip(t - 1e-9, 0, None)), 0.0)
    assert model.step_bandwidth(t, v) == pytest.approx(corner, rel=1e-2, abs=0)


def test_step_bandwidth_refuses_uneven_sampling():
    t = np.cumsum(np.r_[0, np.full(99, 1e-12), np.full(100, 2e-12)])
    with pytest.raises(ExtractionError):
        model.step_bandwidth(t, np.tanh(t / 1e-10))


def test_step_bandwidth_refuses_a_flat_record():
    t = 1e-12 * np.arange(100)
    with pytest.raises(ExtractionError):
        model.step_bandwidth(t, np.ones(100))


# ---------------------------------------------------------------- pole pair

@pytest.mark.parametrize("f_natural, damping", [(8e9, 0.55), (6e9, 1.3), (12e9, 0.35)])
def test_pole_pair_fit_recovers_its_poles(f_natural, damping):
    f = grid()
    fit = model.fit_pole_pair(f, 2000 * model.pole_pair_response(f, f_natural, damping))
    assert fit.f_natural == pytest.approx(f_natural, rel=1e-2, abs=0)
    assert fit.damping == pytest.approx(damping, rel=1e-2, abs=0)
    assert fit.zt == pytest.approx(2000, rel=1e-3, abs=0)
    assert fit.rms_error_db < 0.01


def test_pole_pair_of_the_bandwidth_closed_form():
    f = grid(points=4001)
    response = np.abs(model.pole_pair_response(f, 8e9, 0.55))
    assert model.bandwidth(f, response) == pytest.approx(pole_pair_bandwidth(8e9, 0.55), rel=1e-3, abs=0)
    assert pole_pair_bandwidth(8e9, 0.55) == pytest.approx(9.700e9, rel=1e-3, abs=0)


# ---------------------------------------------------------------- limiting

@pytest.mark.parametrize("high, low", [(0.2, 0.3), (0.3, 0.2)])
def test_limits_of_an_uneven_tanh(high, low):
    current = np.linspace(0, 2e-3, 201)
    x = 2000 * (current - 1.05e-3)
    volts = np.where(x >= 0, high * np.tanh(x / high), low * np.tanh(x / low))
    centre, v_high, v_low = model.fit_limits(current, volts, 2000)
    assert centre == pytest.approx(1.05e-3, rel=1e-3, abs=0)
    assert v_high == pytest.approx(high, rel=1e-2, abs=0)
    assert v_low == pytest.approx(low, rel=1e-2, abs=0)


def test_limits_refuse_a_swapped_sign():
    current = np.linspace(0, 2e-3, 201)
    with pytest.raises(ExtractionError):
        model.fit_limits(current, -0.2 * np.tanh(2000 * (current - 1e-3) / 0.2), 2000)


def test_limits_need_a_crossing():
    current = np.linspace(0, 2e-3, 201)
    with pytest.raises(ExtractionError):
        model.fit_limits(current, 0.1 + current, 2000)


# ---------------------------------------------------------------- offset

@pytest.mark.parametrize("sign", [1, -1])
def test_offset_takes_the_end_further_from_zero(sign):
    samples = sign * np.array([1.0, 2.0, 3.0])
    assert model.offset_bound(samples) == pytest.approx(sign * 5.0, rel=1e-12, abs=0)
    assert model.offset_bound(samples[::-1]) == pytest.approx(sign * 5.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("samples", [[1.0], [1.0, np.nan, 2.0]])
def test_offset_refuses_too_few_or_bad_samples(samples):
    with pytest.raises(ExtractionError):
        model.offset_bound(samples)


# ---------------------------------------------------------------- decks

HEADER = """* run at tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4
.temp 27
"""


def test_mismatch_header_switches_sections_and_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = mismatch_header(header, 17)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "hbt_typ_mismatch" in text
    assert "dio_tt\n" in text and "dio_tt_mismatch" not in text
    assert "seed=17 " in text and "seed=1 " not in text


def test_mismatch_header_needs_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nothing\n.temp 27\n")
    with pytest.raises(BenchError):
        mismatch_header(header, 3)


def test_compose_puts_corner_and_cells_after_the_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include netlist/channel.sp\nr1 a 0 1k\n.end\n")
    lines = compose(deck, "/run/header.spice", "/run/cells.spice", {"iavg": "2e-4"}).splitlines()
    assert lines[0] == "* title"
    assert lines[1:4] == [".include /run/header.spice", ".param iavg=2e-4", ".include /run/cells.spice"]
    assert lines[4].endswith("/netlist/channel.sp") and lines[4].split()[1].startswith("/")


# ---------------------------------------------------------------- input range

def synthetic_transfer(positive, negative):
    current = np.linspace(0, 2e-3, 2001)
    net = current - 1e-3
    volts = 0.2 * np.tanh(2000 * net / 0.2)
    node = 0.8 + np.where(net > positive, 0.5 * (net - positive) / 1e-3, 0.0) \
               - np.where(net < -negative, 0.9 * (-negative - net) / 1e-3, 0.0)
    return current, volts, node


@pytest.mark.parametrize("positive, negative", [(0.7e-3, 0.4e-3), (0.4e-3, 0.7e-3)])
def test_input_range_of_a_known_stage(positive, negative):
    found = model.input_range(*synthetic_transfer(positive, negative))
    assert found.centre == pytest.approx(1e-3, rel=1e-3, abs=0)
    assert found.positive == pytest.approx(positive + 0.02e-3, rel=2e-2, abs=0)
    assert found.negative == pytest.approx(negative + 0.011e-3, rel=2e-2, abs=0)
    assert found.node_high == pytest.approx(0.5 * (1e-3 - positive) / 1e-3, rel=1e-3, abs=0)
    assert found.node_low == pytest.approx(0.9 * (1e-3 - negative) / 1e-3, rel=1e-3, abs=0)


def test_input_range_needs_the_node_to_move():
    current, volts, _ = synthetic_transfer(0.7e-3, 0.4e-3)
    with pytest.raises(ExtractionError):
        model.input_range(current, volts, np.full(current.size, 0.8))


def test_rising_part_starts_at_the_last_minimum():
    current = np.r_[1.0, 0.5, 0.0, 0.0, np.linspace(0.1, 2.0, 20)]
    found, (volts,) = model.rising_part(current, np.arange(current.size, dtype=float))
    assert found[0] == 0.0 and volts[0] == 3.0 and found.size == 21 and volts.size == 21


def test_rising_part_refuses_a_falling_end():
    with pytest.raises(ExtractionError):
        model.rising_part(np.r_[0.0, np.linspace(0.1, 2.0, 20), 1.0], np.zeros(22))
