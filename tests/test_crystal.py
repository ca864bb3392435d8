"""Tests of the crystal model"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from hadris import crystal
from hadris.measure import MeasureError
from hadris.spice import run

ROOT = Path(__file__).resolve().parents[1]

# Hand calculation from L_M = 2.865 mH, C_M = 6 fF, R_M = 60 ohm:
# L_M C_M = 1.719e-17 s^2, sqrt = 4.14608e-9 s, f_0 = 1 / (2 pi 4.14608e-9 s) = 38.3868 MHz,
# Q = 2 pi f_0 L_M / R_M = 2 pi 38.3868e6 2.865e-3 / 60 = 11517
HAND_F0 = 38.3868e6
HAND_Q = 11517


def test_committed_model_is_generated():
    print("comparing benches/crystal.sp with the generator")
    committed = (ROOT / "benches/crystal.sp").read_text()
    assert committed == crystal.model_file(), \
        "benches/crystal.sp is stale: run 'python3 -m hadris.crystal benches/crystal.sp'"


def test_command_writes_model(tmp_path):
    print("running python3 -m hadris.crystal into a scratch folder")
    path = tmp_path / "benches/crystal.sp"
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-m", "hadris.crystal", str(path)],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode == 0, result.stderr
    text = path.read_text()
    assert text == crystal.model_file()
    head = text.splitlines()[:3]
    assert any("python3 -m hadris.crystal benches/crystal.sp" in line for line in head)
    assert any("src/hadris/crystal.py" in line for line in head)
    assert any("Do not edit" in line for line in head)


def test_command_without_path_fails(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-m", "hadris.crystal"], cwd=tmp_path,
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert list(tmp_path.iterdir()) == []


def test_series_resonance_by_hand():
    f0 = crystal.series_resonance()
    print(f"f_0 = {f0:.1f} Hz against {HAND_F0:.1f} Hz by hand")
    assert f0 == pytest.approx(HAND_F0, rel=2e-6)
    assert crystal.series_resonance(4 * crystal.MOTIONAL_INDUCTANCE) == pytest.approx(f0 / 2)
    assert crystal.series_resonance(capacitance=4 * crystal.MOTIONAL_CAPACITANCE) == pytest.approx(f0 / 2)


def test_quality_factor_by_hand():
    q = crystal.quality_factor()
    print(f"Q = {q:.1f} against {HAND_Q} by hand")
    assert q == pytest.approx(HAND_Q, abs=0.5)
    other = 1 / (2 * math.pi * HAND_F0 * crystal.MOTIONAL_CAPACITANCE * crystal.MOTIONAL_RESISTANCE)
    assert q == pytest.approx(other, rel=2e-6)
    assert crystal.quality_factor(resistance=120.0) == pytest.approx(q / 2)


def test_load_resonance_by_hand():
    # C_0 + 8 pF in series with 8 pF is 6 pF, so f = f_0 sqrt(1 + 6 fF / 6 pF)
    loaded = crystal.load_resonance(8e-12, 8e-12)
    print(f"loaded resonance {loaded:.1f} Hz")
    assert loaded == pytest.approx(HAND_F0 * math.sqrt(1.001), rel=2e-6)
    assert (loaded / crystal.series_resonance() - 1) * 1e6 == pytest.approx(499.875, abs=0.001)


def test_load_resonance_unequal_loads_in_both_orders():
    # 4 pF in series with 12 pF is 3 pF, plus C_0 gives 5 pF
    expected = crystal.series_resonance() * math.sqrt(1 + 6e-15 / 5e-12)
    assert crystal.load_resonance(4e-12, 12e-12) == pytest.approx(expected, rel=1e-12)
    assert crystal.load_resonance(12e-12, 4e-12) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("load", [(0.0, 8e-12), (8e-12, 0.0), (-8e-12, 8e-12), (float("nan"), 8e-12),
                                  (8e-12, "8p")])
def test_load_resonance_rejects_bad_load(load):
    with pytest.raises(MeasureError):
        crystal.load_resonance(*load)


def test_shifted_resonance_by_hand():
    # C_0 + CL2 = 10 pF, so f_01 = f_0 sqrt(1 + 6 fF / 10 pF) = f_0 (1 + 299.955 ppm)
    shifted = crystal.shifted_resonance(cl2=8e-12)
    shift_ppm = (shifted / crystal.series_resonance() - 1) * 1e6
    print(f"f_01 with CL2 = 8 pF is {shifted:.1f} Hz, f_0 + {shift_ppm:.3f} ppm")
    assert shifted == pytest.approx(HAND_F0 * math.sqrt(1.0006), rel=2e-6)
    assert shift_ppm == pytest.approx(299.955, abs=0.001)


def test_shifted_and_load_resonance_differ():
    # 8 pF on each node: about +300 ppm during injection and +500 ppm in steady oscillation
    f0 = crystal.series_resonance()
    injection = (crystal.shifted_resonance(cl2=8e-12) / f0 - 1) * 1e6
    steady = (crystal.load_resonance(8e-12, 8e-12) / f0 - 1) * 1e6
    print(f"shift {injection:.1f} ppm during injection, {steady:.1f} ppm in steady oscillation")
    assert steady - injection == pytest.approx(199.92, abs=0.01)


@pytest.mark.parametrize("arguments", [
    {"cl2": 0.0}, {"cl2": -8e-12}, {"cl2": float("nan")}, {"cl2": "8p"}, {"cl2": 8e-12, "c0": 0.0},
    {"cl2": 8e-12, "cm": -6e-15}, {"cl2": 8e-12, "f0": 0.0}, {"cl2": 8e-12, "f0": float("inf")},
])
def test_shifted_resonance_rejects_bad_values(arguments):
    with pytest.raises(MeasureError):
        crystal.shifted_resonance(**arguments)


def test_shifted_resonance_takes_cl2_by_name_only():
    with pytest.raises(TypeError):
        crystal.shifted_resonance(8e-12)


def ac_shifted_resonance(folder, cl1, cl2):
    """Return the zero-phase frequency of the crystal and CL2 seen from xo in ngspice

    The impedance is that of the branch into the crystal, so CL1, which the
    source drives beside it, stays out as it does under the injection buffer.
    """
    # Sweep 0.05 ppm steps from +50 ppm to +1000 ppm, below the crystal's own
    # anti-resonance at +1500 ppm, where the phase crosses zero again. The
    # 1 Gohm bleed gives xi a DC path and moves the crossing by far under 1 ppm.
    f0 = crystal.series_resonance()
    low, high = f0 * (1 + 50e-6), f0 * (1 + 1000e-6)
    deck = "\n".join([
        "Crystal driven at xo, CL1 on xo and CL2 on xi",
        crystal.subcircuit(),
        "vdrive xo 0 dc 0 ac 1",
        "vsense xo into 0",
        "xcrystal into xi crystal",
        f"cl1 xo 0 {crystal.spice_number(cl1)}",
        f"cl2 xi 0 {crystal.spice_number(cl2)}",
        "rbleed xi 0 1g",
        f".ac lin 19001 {low:.3f} {high:.3f}",
        ".control",
        "run",
        "let reactance = imag(v(xo) / i(vsense))",
        "meas ac f_01 when reactance=0 rise=1",
        ".endc",
        ".end",
    ]) + "\n"
    figures = run(deck, folder, name="shifted_ac.sp", expect=["f_01"])
    return figures["f_01"]


@pytest.mark.parametrize("cl2", [4e-12, 8e-12, 14e-12])
def test_shifted_resonance_against_ac(tmp_path, cl2):
    print(f"running the AC sweep with CL2 = {cl2 * 1e12:.0f} pF")
    f0 = crystal.series_resonance()
    found = ac_shifted_resonance(tmp_path, 8e-12, cl2)
    expected = crystal.shifted_resonance(cl2=cl2)
    error_ppm = (found / expected - 1) * 1e6
    print(f"zero phase at f_0 + {(found / f0 - 1) * 1e6:.2f} ppm in ngspice, "
          f"f_0 + {(expected / f0 - 1) * 1e6:.2f} ppm by equation (5), {error_ppm:+.2f} ppm apart")
    assert abs(error_ppm) < 20


@pytest.mark.parametrize("cl1, cl2", [(4e-12, 12e-12), (12e-12, 4e-12)])
def test_shifted_resonance_uses_the_xi_side(tmp_path, cl1, cl2):
    # The two loads give 500 ppm and 214 ppm, so the wrong side misses by 286 ppm
    print(f"running the AC sweep with CL1 = {cl1 * 1e12:.0f} pF on xo and CL2 = {cl2 * 1e12:.0f} pF on xi")
    found = ac_shifted_resonance(tmp_path, cl1, cl2)
    right = (found / crystal.shifted_resonance(cl2=cl2) - 1) * 1e6
    wrong = (found / crystal.shifted_resonance(cl2=cl1) - 1) * 1e6
    print(f"ngspice lies {right:+.2f} ppm from equation (5) with CL2 and {wrong:+.2f} ppm with CL1")
    assert abs(right) < 20
    assert abs(wrong) > 200


@pytest.mark.parametrize("value, text", [
    (2.865e-3, "2.865m"), (6e-15, "6f"), (60.0, "60"), (2e-12, "2p"),
    (0.2e-9, "200p"), (1e-9, "1n"), (4e-6, "4u"), (0.0, "0"), (4.7e3, "4.7k"), (2e6, "2meg"),
    (1e9, "1g"), (2.8654321e-3, "2.8654321m"),
])
def test_spice_number(value, text):
    assert crystal.spice_number(value) == text


def test_subcircuit_text():
    lines = crystal.subcircuit().splitlines()
    cards = [line for line in lines if not line.startswith("*")]
    assert cards == [
        ".subckt crystal a b",
        "lm a m1 2.865m",
        "rm m1 m2 60",
        "cm m2 b 6f",
        "c0 a b 2p",
        ".ends crystal",
    ]


def test_subcircuit_series_resonance_in_ngspice(tmp_path):
    # Sweep 4 Hz steps over +-104 ppm, so that a wrong element puts the peak on an edge
    f0 = crystal.series_resonance()
    low, high = f0 * (1 - 104e-6), f0 * (1 + 104e-6)
    deck = "\n".join([
        "Crystal alone, AC admittance",
        crystal.subcircuit(),
        "Vdrive a 0 dc 0 ac 1",
        "Xcrystal a 0 crystal",
        f".ac lin 2001 {low:.1f} {high:.1f}",
        ".control",
        "run",
        "let admittance = mag(i(vdrive))",
        "meas ac fseries max_at admittance",
        ".endc",
        ".end",
    ]) + "\n"
    print("running the AC sweep of the crystal alone")
    figures = run(deck, tmp_path, name="crystal_ac.sp", expect=["fseries"])
    found = figures["fseries"]
    error_ppm = (found / f0 - 1) * 1e6
    print(f"series resonance {found:.0f} Hz in ngspice, {f0:.0f} Hz from L_M and C_M, {error_ppm:+.2f} ppm")
    assert low + 100 < found < high - 100, "the peak lies on the edge of the sweep"
    assert abs(error_ppm) < 20


def test_growth_rate_by_hand():
    # (290 ohm - 60 ohm) / (2 x 2.865 mH) = 40 139.6 per s
    alpha = crystal.growth_rate(290.0)
    print(f"alpha = {alpha:.1f} per s for R_n = 290 ohm")
    assert alpha == pytest.approx(40139.6, rel=1e-5)
    assert crystal.growth_rate(60.0) == 0.0
    assert crystal.growth_rate(30.0) < 0


def test_startup_time_by_hand():
    # ln(0.9 x 1 mA / 1 nA) = ln(900 000) = 13.7102, over 40 139.6 per s is 341.56 us
    time = crystal.startup_time(290.0, 1e-3)
    print(f"T = {time * 1e6:.2f} us for R_n = 290 ohm and I_ss = 1 mA")
    assert time == pytest.approx(341.56e-6, rel=1e-4)


def test_startup_time_equals_printed_form_with_normalised_margin():
    # The printed form Q / (pi f_0) / alpha' ln(...) with alpha' = (|R_n| - R_M) / R_M
    negative_resistance, steady = 284.5, 1.02e-3
    margin = (negative_resistance - crystal.MOTIONAL_RESISTANCE) / crystal.MOTIONAL_RESISTANCE
    printed = (crystal.quality_factor() / (math.pi * crystal.series_resonance()) / margin
               * math.log(0.9 * steady / crystal.INITIAL_CURRENT))
    coded = crystal.startup_time(negative_resistance, steady)
    print(f"printed form {printed * 1e6:.3f} us, code {coded * 1e6:.3f} us")
    assert coded == pytest.approx(printed, rel=1e-9)


def test_startup_time_grows_as_the_margin_shrinks():
    # Unequal R_n in both orders: the smaller margin takes longer
    strong, weak = crystal.startup_time(300.0, 1e-3), crystal.startup_time(200.0, 1e-3)
    assert weak / strong == pytest.approx(240.0 / 140.0, rel=1e-12)


@pytest.mark.parametrize("negative_resistance, steady, initial", [
    (60.0, 1e-3, 1e-9), (59.9, 1e-3, 1e-9), (-290.0, 1e-3, 1e-9), (float("nan"), 1e-3, 1e-9),
    (290.0, 0.0, 1e-9), (290.0, -1e-3, 1e-9), (290.0, 1e-3, 0.0), (290.0, 1e-9, 1e-9),
    (290.0, float("inf"), 1e-9), (290.0, "1m", 1e-9), (None, 1e-3, 1e-9),
])
def test_startup_time_rejects_what_does_not_start(negative_resistance, steady, initial):
    with pytest.raises(MeasureError):
        crystal.startup_time(negative_resistance, steady, initial)


def test_kicked_subcircuit_sets_one_nanoampere():
    # A pulse of L_M I_0 / 1 ns = 2.865 mV with 0.1 ns edges and a 0.9 ns top
    lines = [line for line in crystal.kicked_subcircuit().splitlines() if not line.startswith("*")]
    assert lines[0] == ".subckt crystal_kicked a b"
    assert "vkick m1 m2 pulse(0 2.865m 10n 100p 100p 900p)" in lines
    with pytest.raises(MeasureError):
        crystal.kicked_subcircuit(0.0)
