import math

import pytest

from contra_mode import bench, kit
from contra_mode.runner import SimulationError
from conftest import CASES, ROOT

CELL = ROOT / "cells/bbamp.spice"
PSRR_DECK = (ROOT / "benches/psrr.sp").read_text()
NOISE_DECK = (ROOT / "benches/noise.sp").read_text()

FOLLOWER_SUPPLY_DECK = """\
bbamp supply gain of a unity-gain follower
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS {ibias}
Vin INP 0 {vcm}
xdut VDD VSS INP OUT OUT IBIAS bbamp
Cload OUT 0 1p

.control
tf v(out) vdd
print transfer_function
.endc
.end
"""

# The divider is an E source, so the feedback adds no noise. It is referred to vcm to keep OUT at vcm.
GAIN_OF_TEN_NOISE_DECK = """\
bbamp output noise in a non-inverting gain of 10
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS {ibias}
Vin INP 0 dc {vcm} ac 1
Vreference reference 0 {vcm}
xdut VDD VSS INP INN OUT IBIAS bbamp
Cload OUT 0 1p
Efeedback INN reference OUT reference 0.1

.control
unset sqrnoise
noise v(out) vin lin 1 1k 1k
setplot noise1
let output_nv = onoise_spectrum*1e9
print output_nv
.endc
.end
"""


def run(name, folder, cell=CELL, deck_text=None, corner="tt"):
    return bench.run(name, kit.corner(corner), folder, cell=cell, deck_text=deck_text)


def with_gate_source(folder, device, pin):
    lines = CELL.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [device]]
    assert len(found) == 1
    fields = lines[found[0]].split()
    assert fields[2] == pin
    fields[2] = "gate_shifted"
    lines[found[0]] = " ".join(fields)
    lines.insert(found[0], f"Vgate_shift {pin} gate_shifted 2m")
    path = folder / f"bbamp_{device.lower()}_shifted.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# PSRR BENCH
# psrr_db = 20 log10 |Adm/Avdd| with Adm = 1e4: Avdd = 10 gives 60 dB, Avdd = -0.5 gives 20 log10(2e4) = 86.02 dB
@pytest.mark.parametrize("case,ratio,expected_db", [("supply_gain_10.spice", 1e-3, 60.0),
                                                    ("supply_gain_negative.spice", -5e-5, 86.02)])
def test_psrr_solve_on_linear_amplifier(needs_ngspice, tmp_path, case, ratio, expected_db):
    figures = run("psrr", tmp_path / "psrr", cell=CASES / case)
    assert figures["psrr_db"] == pytest.approx(expected_db, abs=0.1)
    assert figures["psrr_inv"] == pytest.approx(ratio, rel=0.01)
    assert abs(figures["psrr_inv_imag"]) < 1e-3 * abs(ratio)


def test_psrr_against_follower_transfer_function(needs_ngspice, tmp_path):
    figures = run("psrr", tmp_path / "psrr")
    follower = run("follower_supply", tmp_path / "follower", deck_text=FOLLOWER_SUPPLY_DECK)

    # The follower gives vout/vdd = Avdd/(1 + Adm), which is Avdd/Adm to within 0.1 dB at this gain
    transfer = follower["transfer_function"]
    assert figures["psrr_db"] == pytest.approx(-20 * math.log10(abs(transfer)), abs=0.5)
    assert math.copysign(1, figures["psrr_inv"]) == math.copysign(1, transfer)


# NOISE BENCH
# sqrt(4 k T R) at 27 C (300.15 K): 4 * 1.380649e-23 * 300.15 * 10e3 = 1.6576e-16 V^2/Hz, so 12.875 nV/rtHz
# for 10 kOhm. 40 kOhm gives twice that, 25.750 nV/rtHz. The follower gain 1e6/(1 + 1e6) is divided out.
@pytest.mark.parametrize("case,expected_nv", [("input_resistor_10k.spice", 12.875),
                                              ("input_resistor_40k.spice", 25.750)])
def test_noise_of_input_resistor(needs_ngspice, tmp_path, case, expected_nv):
    assert kit.corner("tt").temp == 27
    figures = run("noise", tmp_path / "noise", cell=CASES / case)
    assert figures["vn_1khz"] == pytest.approx(expected_nv, rel=1e-3)


def test_noise_against_gain_of_ten(needs_ngspice, tmp_path):
    figures = run("noise", tmp_path / "noise")
    gain_of_ten = run("noise_gain_of_ten", tmp_path / "gain_of_ten", deck_text=GAIN_OF_TEN_NOISE_DECK)
    assert figures["vn_1khz"] == pytest.approx(gain_of_ten["output_nv"] / 10, rel=0.1)


# DC BENCH OFFSET
# The source puts the gate 2 mV below its pin. On XM2 the pair sees INP - 2 mV, so the follower output
# settles 2 mV lower and vos_mv = v(out) - v(inp) moves by -2 mV. On XM1 the loop holds the gate where it
# was, so INN = OUT sits 2 mV higher and vos_mv moves by +2 mV.
@pytest.mark.parametrize("device,pin,shift_mv", [("XM2", "INP", -2.0), ("XM1", "INN", 2.0)])
def test_offset_follows_gate_source(needs_ngspice, tmp_path, device, pin, shift_mv):
    nominal = run("dc", tmp_path / "nominal")
    shifted = run("dc", tmp_path / "shifted", cell=with_gate_source(tmp_path, device, pin))
    assert shifted["vos_mv"] - nominal["vos_mv"] == pytest.approx(shift_mv, abs=0.1)


# MISSING FIGURES
@pytest.mark.parametrize("name,text,figure", [("psrr", PSRR_DECK, "psrr_db"), ("noise", NOISE_DECK, "vn_1khz")])
def test_bench_without_print_fails(needs_ngspice, tmp_path, name, text, figure):
    lines = text.splitlines()
    kept = [line for line in lines if not line.startswith("print ")]
    assert len(kept) == len(lines) - 1
    with pytest.raises(SimulationError, match=figure):
        run(name, tmp_path / name, deck_text="\n".join(kept) + "\n")


def test_psrr_misspelt_figure_fails(needs_ngspice, tmp_path):
    line = "print psrr_inv psrr_inv_imag psrr_db\n"
    assert line in PSRR_DECK
    with pytest.raises(SimulationError, match="psrr_dbb"):
        run("psrr", tmp_path / "psrr", deck_text=PSRR_DECK.replace(line, "print psrr_inv psrr_inv_imag psrr_dbb\n"))


# An amplifier without a supply term has Avdd = 0, and db(0) is an ngspice error rather than a number
def test_psrr_without_supply_gain_fails(needs_ngspice, tmp_path):
    with pytest.raises(SimulationError, match="db"):
        run("psrr", tmp_path / "psrr", cell=CASES / "linear_1e4.spice")
