import math

import pytest

from contra_mode import bench, kit
from conftest import CASES, ROOT

CM_DECK = (ROOT / "benches/cm.sp").read_text()


def with_servo(frequency):
    assert ".param fservo=1m\n" in CM_DECK
    return CM_DECK.replace(".param fservo=1m\n", f".param fservo={frequency}\n")


def run(name, case, tmp_path, deck_text=None, tag=""):
    return bench.run(name, kit.corner("tt"), tmp_path / f"{name}{tag}", cell=CASES / case, deck_text=deck_text)


# CM BENCH
@pytest.mark.parametrize("case,expected", [("linear_1e4.spice", 1e-4), ("linear_1e6.spice", 1e-6),
                                           ("linear_negative.spice", -2e-4)])
def test_cm_solve_on_linear_amplifier(needs_ngspice, tmp_path, case, expected):
    figures = run("cm", case, tmp_path)
    assert figures["cmrr_inv"] == pytest.approx(expected, rel=0.01)
    assert abs(figures["cmrr_inv_imag"]) < 1e-3 * abs(expected)
    assert figures["cmrr_db"] == pytest.approx(-20 * math.log10(abs(expected)), abs=0.1)


@pytest.mark.parametrize("case", ["linear_1e4.spice", "linear_1e6.spice", "output_resistance.spice"])
def test_cm_servo_corners_agree(needs_ngspice, tmp_path, case):
    slow = run("cm", case, tmp_path, with_servo("1m"), "1m")
    fast = run("cm", case, tmp_path, with_servo("10m"), "10m")
    assert abs(slow["cmrr_inv"] - fast["cmrr_inv"]) < 1e-6
    assert abs(slow["cmrr_inv_imag"] - fast["cmrr_inv_imag"]) < 1e-6


def test_cm_output_resistance_leaves_ratio(needs_ngspice, tmp_path):
    figures = run("cm", "output_resistance.spice", tmp_path)
    assert figures["cmrr_inv"] == pytest.approx(1e-4, rel=0.01)
    assert abs(figures["cmrr_inv_imag"]) < 1e-6


# LOOP BENCH
def two_pole_by_hand(gain=1000.0, first=1e3, second=1e6):
    magnitude = lambda f: gain / math.sqrt(1 + (f / first) ** 2) / math.sqrt(1 + (f / second) ** 2)
    low, high = first, second * 10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossing = math.sqrt(low * high)
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    return crossing, margin


def test_loop_one_pole(needs_ngspice, tmp_path):
    figures = run("loop", "one_pole.spice", tmp_path)
    assert figures["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["ugb_mhz"] == pytest.approx(1.0, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(90.0, abs=0.5)


def test_loop_two_poles_against_hand_calculation(needs_ngspice, tmp_path):
    crossing, margin = two_pole_by_hand()
    figures = run("loop", "two_poles.spice", tmp_path)
    assert figures["ugb_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert 45 < margin < 60


def test_loop_probe_sees_input_loading(needs_ngspice, tmp_path):
    figures = run("loop", "loaded_input.spice", tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(500), abs=0.01)


# DC BENCH
def test_operating_point_figures(needs_ngspice, tmp_path):
    figures = run("dc", "operating_point.spice", tmp_path)
    assert figures["idd"] == pytest.approx(11.0, rel=1e-3)
    assert figures["vos_mv"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["balance_mv"] == pytest.approx(10.0, abs=1e-6)
