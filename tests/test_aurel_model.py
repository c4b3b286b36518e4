import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import aurel_model as model  # noqa: E402
import model_bench  # noqa: E402

PERIOD = 10e-6


def clocks(share_a=0.49, share_b=0.49, periods=4, points=20000):
    """p1 high for share_a of each period from its start, p2 for share_b after a gap."""
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    phase = (time % PERIOD) / PERIOD
    gap = (1 - share_a - share_b) / 2
    p1 = np.where(phase < share_a, 1.8, 0.0)
    p2 = np.where((phase >= share_a + gap) & (phase < share_a + gap + share_b), 1.8, 0.0)
    return time, p1, p2


# chopped error

def test_chopped_error_known_sum():
    terms = model.chopped_error(10e-3, -6e-3, 0.49, 0.49, 0.1e-3)
    # 0.49*10 - 0.49*6 + 0.02*2 + 2*0.1 mV
    assert terms["predicted"] == pytest.approx(2.2e-3, abs=1e-9)
    assert terms["residual"] == pytest.approx(0.2e-3)
    assert terms["unchopped"] == pytest.approx(2e-3)


def test_chopped_error_unequal_shares_both_orders():
    forward = model.chopped_error(10e-3, -6e-3, 0.6, 0.38, 0.0)
    swapped = model.chopped_error(-6e-3, 10e-3, 0.6, 0.38, 0.0)
    assert forward["predicted"] == pytest.approx(3.76e-3, abs=1e-9)
    assert swapped["predicted"] == pytest.approx(0.24e-3, abs=1e-9)
    assert forward["duty"] == pytest.approx(0.11 * 16e-3)
    assert swapped["duty"] == pytest.approx(-0.11 * 16e-3)


@pytest.mark.parametrize("arguments", [
    (float("nan"), 0.0, 0.49, 0.49, 0.0),
    (1e-3, 0.0, 0.7, 0.4, 0.0),
    (1e-3, 0.0, 0.0, 0.98, 0.0),
])
def test_chopped_error_refuses_bad_input(arguments):
    with pytest.raises(model.ModelError):
        model.chopped_error(*arguments)


# clocks and the chopping residual

def test_phase_shares_of_known_clocks():
    time, p1, p2 = clocks(0.6, 0.38)
    share_a, share_b, dead = model.phase_shares(time, p1, p2, 1.8, 0, 4 * PERIOD)
    assert share_a == pytest.approx(0.6, abs=1e-3)
    assert share_b == pytest.approx(0.38, abs=1e-3)
    assert dead == pytest.approx(0.02, abs=2e-3)


def test_ideal_chopper_leaves_no_residual():
    chopped = model.chopper_answer(-3.5e-3, 3.9e-3, 0.6, 0.38)
    assert chopped == pytest.approx(0.6 * -3.5e-3 + 0.38 * 3.9e-3 + 0.02 * 0.2e-3)
    assert model.chopper_residual(chopped, -3.5e-3, 3.9e-3, 0.6, 0.38) == pytest.approx(0.0, abs=1e-12)


def test_residual_with_equal_shares_is_against_the_mean():
    assert model.chopper_residual(2.09e-3, 0.82e-3, 0.80e-3, 0.49, 0.49) == pytest.approx(1.28e-3)


def test_residual_reaches_the_output_through_the_divider():
    terms = model.chopped_error(1.5e-3, 1.5e-3, 0.49, 0.49, 1.3e-3)
    assert terms["residual"] == pytest.approx(model.DIVIDER_GAIN * 1.3e-3)
    assert terms["predicted"] == pytest.approx(1.5e-3 + 2.6e-3)


def test_overlapping_clocks_fail():
    time, p1, p2 = clocks()
    with pytest.raises(model.ModelError):
        model.phase_shares(time, p1, p1, 1.8, 0, 4 * PERIOD)


def test_window_past_the_waveform_fails():
    time, p1, p2 = clocks(periods=2)
    with pytest.raises(model.ModelError):
        model.check_window(time, 0, 4 * PERIOD)


def test_garbled_waveform_fails():
    time, p1, p2 = clocks()
    p1[100] = np.nan
    with pytest.raises(model.ModelError):
        model.phase_shares(time, p1, p2, 1.8, 0, 4 * PERIOD)


# ripple

def first_order(corner_hz):
    frequency = np.geomspace(10, 100e6, 2000)
    return frequency, 2.0 / (1 + 1j * frequency / corner_hz)


def test_ripple_of_a_first_order_loop():
    frequency, response = first_order(15e3)
    tau = 1 / (2 * np.pi * 15e3)
    expected = 16e-3 * np.tanh(PERIOD / (4 * tau))
    assert model.ripple_pp(10e-3, -6e-3, frequency, response) == pytest.approx(expected, rel=1e-2)
    assert model.ripple_pp(-6e-3, 10e-3, frequency, response) == pytest.approx(expected, rel=1e-2)


def test_ripple_refuses_falling_frequencies():
    frequency, response = first_order(15e3)
    with pytest.raises(model.ModelError):
        model.ripple_pp(1e-3, 0, frequency[::-1], response)


# noise

def test_flicker_fit_recovers_both_parts():
    frequency = np.geomspace(10, 100e3, 200)
    density = np.sqrt(4e-12 / frequency + 1e-14)
    flicker, white = model.flicker_fit(frequency, density, 1e3)
    assert flicker == pytest.approx(4e-12, rel=1e-6)
    assert white == pytest.approx(1e-14, rel=1e-6)


def test_moved_flicker_far_below_the_clock():
    # 7 zeta(3) / pi^2 of K / f_chop, the sum over odd harmonics of both sidebands
    density = model.moved_flicker(np.array([1.0]), 1e-12)
    assert density[0] == pytest.approx(7 * 1.2020569 / np.pi ** 2 * 1e-12 / 100e3, rel=1e-3)


def test_white_noise_through_a_flat_gain_of_two():
    frequency = np.geomspace(10, 200e3, 400)
    input_density = np.full_like(frequency, 100e-9)
    result = model.output_noise(frequency, input_density, 2 * input_density)
    expected = 200e-9 * np.sqrt(100e3 - 10 - 10)
    assert result["rms"] == pytest.approx(expected, rel=1e-3)
    assert result["flicker"] == pytest.approx(0.0, abs=1e-20)


def test_flicker_is_moved_out_of_the_loop_band():
    frequency = np.geomspace(10, 200e3, 400)
    input_density = np.sqrt(1e-10 / frequency + 1e-14)
    gain = 2 / np.abs(1 + 1j * frequency / 15e3)
    result = model.output_noise(frequency, input_density, input_density * gain)
    grid = result["frequency"]
    loop = 4 / (1 + (grid / 15e3) ** 2)
    unchopped = np.sqrt(np.sum(((1e-10 / grid + 1e-14) * loop)[:-1] * np.diff(grid)))
    white_only = np.sqrt(np.sum((1e-14 * loop)[:-1] * np.diff(grid)))
    assert white_only < result["rms"] < white_only * 1.1
    assert unchopped > 2 * white_only


def test_noise_run_short_of_the_band_fails():
    frequency = np.geomspace(100, 200e3, 400)
    density = np.full_like(frequency, 1e-7)
    with pytest.raises(model.ModelError):
        model.output_noise(frequency, density, density)


def test_thermal_density_of_the_divider():
    assert model.thermal_density(250e3, 27) == pytest.approx(4.1435e-15, rel=1e-3)


# netlist and raw reading

NETLIST = """* toy cells
.subckt aurel_ea VIN VSS a b
X0 a n1 VSS sky130_fd_pr__res_high_po_0p35 l=105
XM1 a b VSS VSS sky130_fd_pr__nfet_01v8 w=1
+ l=1
.ends aurel_ea
.subckt aurel_bias VIN VSS
XR9 VIN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=210
.ends aurel_bias
.subckt aurel_fb VOUT FB
XR1 VOUT FB VSS sky130_fd_pr__res_xhigh_po w=5.73
+ l=141.76  $ segment
.ends aurel_fb
"""


def test_kit_resistors_only_in_the_noise_cells():
    found = model_bench.kit_resistors(model_bench.logical_lines(NETLIST))
    assert [(first, second, key) for _, first, second, key in found] == [
        ("a", "n1", "sky130_fd_pr__res_high_po_0p35 l=105"),
        ("VOUT", "FB", "sky130_fd_pr__res_xhigh_po w=5.73 l=141.76")]


def test_raw_row_at_a_time(tmp_path):
    raw = tmp_path / "start.raw"
    raw.write_text("Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                   "Values:\n0\t0\n\t0.1\n1\t1e-6\n\t0.7\n2\t2e-6\n\t0.9\n")
    assert model_bench.read_raw_row(raw, 1e-6) == (["time", "v(a)"], [1e-6, 0.7])
    with pytest.raises(SystemExit):
        model_bench.read_raw_row(raw, 1.5e-6)


def test_garbled_wrdata_fails(tmp_path):
    data = tmp_path / "noise.txt"
    data.write_text("1 2 3\n4 5 6\n7 8 9\n")
    with pytest.raises(SystemExit):
        model_bench.columns(data, 2)
