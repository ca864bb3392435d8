"""Crystal model of the oscillator"""

import argparse
import math
import sys
from pathlib import Path

from .measure import MeasureError, is_number, positive

# Motional values of Table 1 (section I) of "A Fast Startup 38.4-MHz Crystal
# Oscillator Achieving 99-nJ Startup Energy With Adaptive Chirping"
MOTIONAL_INDUCTANCE = 2.865e-3
MOTIONAL_CAPACITANCE = 6e-15
MOTIONAL_RESISTANCE = 60.0
SHUNT_CAPACITANCE = 2e-12

# Motional current at the start of every start-up run, set by a pulse
# whose area over L_M gives the current. Its edges of 0.1 ns and top of
# 0.9 ns give an area of height times 1 ns.
INITIAL_CURRENT = 1e-9
KICK_DELAY = 10e-9
KICK_EDGE = 0.1e-9
KICK_AREA_TIME = 1e-9

COMMAND = "python3 -m hadris.crystal benches/crystal.sp"
SOURCE = "src/hadris/crystal.py"

PREFIXES = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""), (1e3, "k"),
            (1e6, "meg"), (1e9, "g")]


def series_resonance(inductance=MOTIONAL_INDUCTANCE, capacitance=MOTIONAL_CAPACITANCE):
    """Return the series resonance f_0 of the motional branch in Hz"""
    return 1.0 / (2.0 * math.pi * math.sqrt(inductance * capacitance))


def quality_factor(inductance=MOTIONAL_INDUCTANCE, capacitance=MOTIONAL_CAPACITANCE,
                   resistance=MOTIONAL_RESISTANCE):
    """Return the quality factor of the motional branch at f_0"""
    return 2.0 * math.pi * series_resonance(inductance, capacitance) * inductance / resistance


def load_resonance(cl1, cl2, inductance=MOTIONAL_INDUCTANCE, capacitance=MOTIONAL_CAPACITANCE,
                   shunt=SHUNT_CAPACITANCE):
    """Return the frequency of steady oscillation in a Pierce load in Hz

    The motional branch sees C_0 in parallel with CL1 and CL2 in series
    through ground, so the lossless loop resonates at
    f_0 sqrt(1 + C_M / (C_0 + CL1 CL2 / (CL1 + CL2))). During injection the
    buffer forces xo and the crystal sees shifted_resonance instead.
    """
    positive(cl1, "cl1")
    positive(cl2, "cl2")
    across = shunt + cl1 * cl2 / (cl1 + cl2)
    return series_resonance(inductance, capacitance) * math.sqrt(1.0 + capacitance / across)


def shifted_resonance(*, cl2, c0=SHUNT_CAPACITANCE, cm=MOTIONAL_CAPACITANCE, f0=None):
    """Return f_01 of equation (5), the resonance that a source driving xo sees, in Hz

    The source forces xo, so CL1 drops out and the crystal in series with
    the whole capacitance of xi to ground (cl2) has zero reactance at
    f_0 sqrt(1 + C_M / (C_0 + CL2)). Section III of the fast start-up paper
    gives the equation and its appendix derives it with R_M taken as zero.
    """
    for name, value in (("cl2", cl2), ("c0", c0), ("cm", cm)):
        positive(value, name)
    f0 = positive(series_resonance() if f0 is None else f0, "f0")
    return f0 * math.sqrt(1.0 + cm / (c0 + cl2))


def growth_rate(negative_resistance, resistance=MOTIONAL_RESISTANCE, inductance=MOTIONAL_INDUCTANCE):
    """Return alpha of equation (2), the growth rate of the motional current in 1/s

    negative_resistance is -Re(Z) seen by the motional branch, as amp_negres
    prints it in rn_ohm. It is not made absolute, so a lossy amplifier
    (a negative figure) does not pass for a strong one.
    """
    for name, value in (("negative_resistance", negative_resistance), ("resistance", resistance),
                        ("inductance", inductance)):
        if not is_number(value):
            raise MeasureError(f"{name} is not a finite number: {value!r}")
    if inductance <= 0 or resistance < 0:
        raise MeasureError(f"the motional branch needs L_M > 0 and R_M >= 0, got {inductance} and {resistance}")
    return (negative_resistance - resistance) / (2.0 * inductance)


def startup_time(negative_resistance, steady, initial=INITIAL_CURRENT, resistance=MOTIONAL_RESISTANCE,
                 inductance=MOTIONAL_INDUCTANCE):
    """Return the start-up time of equation (3) in s, T = ln(0.9 I_ss / I_0) / alpha

    Printed in section I of the fast start-up paper, equation (3) multiplies
    Q / (pi f_0) by 1 / alpha, which has the unit s^2. It is dimensionally
    consistent when its alpha is read as the normalised margin
    (|R_n| - R_M) / R_M, and then it equals ln(0.9 I_ss / I_0) / alpha with
    alpha of equation (2), which this function uses.
    """
    alpha = growth_rate(negative_resistance, resistance, inductance)
    if alpha <= 0:
        raise MeasureError(f"R_n of {negative_resistance:.1f} ohm does not exceed R_M of {resistance:.1f} ohm, "
                           "so the oscillation does not start")
    for name, value in (("steady", steady), ("initial", initial)):
        positive(value, name)
    if 0.9 * steady <= initial:
        raise MeasureError(f"0.9 I_ss of {0.9 * steady:g} A does not exceed I_0 of {initial:g} A")
    return math.log(0.9 * steady / initial) / alpha


def spice_number(value):
    """Write a value with an SI suffix that ngspice reads, such as 2.865m or 6f"""
    if value == 0:
        return "0"
    scale, suffix = PREFIXES[0]
    for candidate, letter in PREFIXES:
        if abs(value) >= candidate:
            scale, suffix = candidate, letter
    return f"{value / scale:.12g}{suffix}"


def subcircuit():
    """Return the SPICE subcircuit of the crystal, with terminals a and b"""
    lines = [
        f"* f_0 = {series_resonance() / 1e6:.4f} MHz, Q = {quality_factor():.0f}",
        ".subckt crystal a b",
        f"lm a m1 {spice_number(MOTIONAL_INDUCTANCE)}",
        f"rm m1 m2 {spice_number(MOTIONAL_RESISTANCE)}",
        f"cm m2 b {spice_number(MOTIONAL_CAPACITANCE)}",
        f"c0 a b {spice_number(SHUNT_CAPACITANCE)}",
        ".ends crystal",
    ]
    return "\n".join(lines) + "\n"


def kicked_subcircuit(current=INITIAL_CURRENT):
    """Return the crystal with a pulse in series with its motional branch, as subcircuit crystal_kicked

    A pulse of area L_M I_0 across the inductor sets the motional current to
    I_0 after the operating point, which is how every start-up run begins.
    """
    positive(current, "the initial current")
    height = MOTIONAL_INDUCTANCE * current / KICK_AREA_TIME
    rise = KICK_EDGE
    width = KICK_AREA_TIME - rise
    lines = [
        f"* motional current {spice_number(current)}A from a pulse at {spice_number(KICK_DELAY)}s",
        ".subckt crystal_kicked a b",
        f"lm a m1 {spice_number(MOTIONAL_INDUCTANCE)}",
        f"vkick m1 m2 pulse(0 {spice_number(height)} {spice_number(KICK_DELAY)} {spice_number(rise)} "
        f"{spice_number(rise)} {spice_number(width)})",
        f"rm m2 m3 {spice_number(MOTIONAL_RESISTANCE)}",
        f"cm m3 b {spice_number(MOTIONAL_CAPACITANCE)}",
        f"c0 a b {spice_number(SHUNT_CAPACITANCE)}",
        ".ends crystal_kicked",
    ]
    return "\n".join(lines) + "\n"


def model_file():
    """Return the text of benches/crystal.sp"""
    header = [
        "* Butterworth-Van Dyke crystal model, 38.4 MHz",
        f"* Generated by '{COMMAND}' from {SOURCE}.",
        "* Do not edit this file by hand. Change the generator and run the command again.",
        "*",
        "* Motional values from Table 1 of \"A Fast Startup 38.4-MHz Crystal Oscillator",
        "* Achieving 99-nJ Startup Energy With Adaptive Chirping\" (section I).",
        "",
    ]
    return "\n".join(header) + "\n" + subcircuit() + "\n" + kicked_subcircuit() + "\n" + parameters()


def parameters():
    """Return .param lines of the crystal's values, for decks that need the numbers"""
    values = {
        "crystal_f0": series_resonance(),
        "crystal_lm": MOTIONAL_INDUCTANCE,
        "crystal_cm": MOTIONAL_CAPACITANCE,
        "crystal_rm": MOTIONAL_RESISTANCE,
        "crystal_c0": SHUNT_CAPACITANCE,
    }
    lines = ["* Values for decks"]
    lines += [f".param {name}={spice_number(value)}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def write_model(path):
    """Write the crystal model to a file and return its path"""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(model_file())
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadris.crystal",
                                     description="Write the crystal model as a SPICE subcircuit")
    parser.add_argument("path", help="file to write, normally benches/crystal.sp")
    arguments = parser.parse_args(argv)
    path = write_model(arguments.path)
    print(f"wrote {path}: f_0 = {series_resonance() / 1e6:.4f} MHz, Q = {quality_factor():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
