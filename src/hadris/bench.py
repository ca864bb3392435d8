"""Bench runner for the cell decks"""

import argparse
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import crystal, spice
from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build/netlist"
RUNS = ROOT / "build/bench"


@dataclass(frozen=True)
class Corner:
    """Models, temperature, supply and bench reference current of a corner"""
    mos: str
    cap: str
    res: str
    hbt: str
    temp: float
    vdd: float
    iref: float


# Corners of the specification. iref is the ideal reference current that a
# bench sinks from the amplifier's ib, about one eighth of its source current.
# The sign-off deck benches/amp.sp takes its reference from a kit rppd
# instead, and tests/test_reference.py holds the two within 2.5%.
CORNERS = {
    "tt": Corner("mos_tt", "cap_typ", "res_typ", "hbt_typ", 27.0, 1.20, 10.0e-6),
    "ss_cold": Corner("mos_ss", "cap_wcs", "res_wcs", "hbt_wcs", -40.0, 1.08, 7.0e-6),
    "ff_hot": Corner("mos_ff", "cap_bcs", "res_bcs", "hbt_bcs", 85.0, 1.32, 13.1e-6),
}


@dataclass(frozen=True)
class Bench:
    """A deck body under benches/, the figures it must print and its default parameters"""
    cell: str
    figures: tuple
    crystal: bool = False
    params: tuple = ()
    hbt: bool = False


OP_DEVICES = ("mn", "men", "mp", "mr", "moff", "mrb", "mrf1", "mrf2", "dn", "dp")

BENCH_TABLE = {
    "amp_op": Bench("xo_amp", (
        "v_xi", "v_xo", "v_pg", "v_ib", "v_nf", "v_rf", "idd_ua",
        *(f"i_{device}_ua" for device in OP_DEVICES),
        "mp_vsd", "mp_vds_model", "mp_vdsat", "mr_vsd", "mr_vds_model", "mr_vdsat",
        "mn_gm_ms", "mp_gm_ms", "mn_gds_us", "mp_gds_us", "mr_gm_ms",
        "r_mrb_kohm", "r_mrf_kohm")),
    "amp_negres": Bench("xo_amp", (
        "rn_ohm", "safety", "c_xi_pf", "c_xo_pf", "c_xi_all_pf", "c_xo_all_pf", "c_mutual_pf",
        "gm_ms", "g_xi_us", "g_xo_us", "c_zero_pf", "f_zero_mhz"), params=(("c_wire", 0.0),)),
    "amp_swing": Bench("xo_amp", (
        "idd_bias_ua", "idd_ua", "xi_pp", "xo_pp", "pg_pp", "ib_pp", "xi_mean", "pg_mean",
        "im_pp_ma", "im_early_pp_ma", "im_drift"), crystal=True, params=(("vkick", 4.4),)),
    "amp_settle": Bench("xo_amp", (
        "idd_before_ua", "idd_final_ua", "idd_peak_ua", "settle_error_pct", "overshoot_pct")),
    "amp_off": Bench("xo_amp", ("idd_off_na", "v_pg_off", "v_xo_off", "v_xi_off")),
    "plain_start": Bench("xo_amp", ("points",), crystal=True, params=(("tstop", 700e-6),)),
    "amp_op_fingers": Bench("xo_amp", ("v_xi", "v_xo", "v_pg", "v_ib", "idd_ua")),
    "vco_tune": Bench("xo_vco", ("f_pre_mhz", "f_floor_mhz", "f_step0_mhz", "f_step1_mhz"), crystal=True),
    "vco_trim": Bench("xo_vco", ("f01_mhz", "vctrl_f01", "f_f01_mhz", "itrim_fast_ua", "f_fast_mhz",
                                 "itrim_slow_ua", "f_slow_mhz"), crystal=True),
    "vco_sweep": Bench("xo_vco", ("f01_mhz", "t_coarse_us", "vctrl_sweep_f01", "rate_coarse_mhz_us", "rate_down_mhz_us",
                                  "vrate_down_v_us", "rate_up_mhz_us", "vrate_up_v_us"), crystal=True),
    "vco_buffer": Bench("xo_vco", ("f_buffer_mhz", "vctrl_buffer", "xo_pp", "xo_low", "xo_high", "rise_ns", "fall_ns",
                                   "r_out_rise_ohm", "r_out_fall_ohm", "r_out_ohm", "idd_buffer_ua"),
                        crystal=True),
    "vco_off": Bench("xo_vco", ("idd_off_na", "idd_off_tran_na", "vctrl_off"), crystal=True),
    "vco_clamp": Bench("xo_vco", ("t_clamp_us", "vctrl_flag", "vctrl_clamp", "f_clamp_mhz")),
    "bias_op": Bench("xo_bias", ("iref_ua", "ib_amp_ua", "ib_ring_ua", "ib_sweep_ua", "ib_zpd_ua", "ib_clk_ua",
                                 "ib_timer_ua", "idd_ua", "ib_amp_ratio", "ib_ring_ratio", "ib_sweep_ratio",
                                 "ib_zpd_ratio", "ib_clk_ratio", "ib_timer_ratio", "ib_amp_low", "ib_amp_high",
                                 "ib_supply_pct", "idd_off_na", "ib_amp_off_na", "ib_ring_off_na"), hbt=True),
    "bias_temp": Bench("xo_bias", ("ib_cold_ua", "ib_room_ua", "ib_hot_ua", "t_room", "ptat_slope_na_k",
                                   "r_room_kohm", "hand_slope_na_k", "slope_ratio", "hand_room_ua",
                                   "model_slope_na_k"), hbt=True),
    "loop_chirp": Bench("xo_amp", ("points",), crystal=True),
    "clk": Bench("xo_clk", ("c_ac_ff", "g_ac_us", "atten", "period_ns", "duty_pct", "idd_ua", "c_in_ff", "g_in_us", "swing_min_mv", "swing_mv", "swing_margin", "idd_off_na", "clk_off")),
    "detect": Bench("xo_zpd", ("points",), crystal=True),
    "zpd_phase": Bench("xo_zpd", ("phase_first_deg", "phase_second_deg", "phase_deg", "split_deg", "idd_ua"),
                       params=(("amplitude", 0.03),)),
    "bias_start": Bench("xo_bias", ("iref_ua", "t_fast_us", "t_slow_us", "t_late_us", "ratio_fast", "ratio_slow",
                                    "ratio_late", "ratio_low", "ratio_high"), hbt=True),
}

# Netlist edits for studies. Each replaces one device line of the cell.
VARIANTS = {
    "diode": ("XMR ib pg vdd vdd ", "XMR ib ib vdd vdd "),
}


def header(corner, netlists, hbt=False, crystal_model=None, params=None):
    """Return the deck lines that set up a corner: models, temperature, parameters, includes"""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner '{corner}', expected one of {', '.join(CORNERS)}")
    values = CORNERS[corner]

    # Models and temperature
    lines = [
        f"* corner {corner}",
        f".lib cornerMOSlv.lib {values.mos}",
        f".lib cornerCAP.lib {values.cap}",
        f".lib cornerRES.lib {values.res}",
    ]
    if hbt:
        lines.append(f".lib cornerHBT.lib {values.hbt}")
    lines.append(f".temp {values.temp:g}")

    # Parameters and includes, the supply under both names that decks use
    merged = {"vsupply": values.vdd, "vdd": values.vdd, "iref": values.iref}
    merged.update(params or {})
    lines += [f".param {name}={value:.12g}" for name, value in merged.items()]
    for netlist in netlists:
        lines.append(f".include {Path(netlist).resolve()}")
    if crystal_model is not None:
        lines.append(f".include {Path(crystal_model).resolve()}")
    return "\n".join(lines) + "\n"


def crystal_params():
    """Return the crystal's values that benches take as parameters"""
    return {
        "f_zero": crystal.series_resonance(),
        "c_zero": crystal.SHUNT_CAPACITANCE,
        "r_m": crystal.MOTIONAL_RESISTANCE,
    }


def add_probes(text, probes):
    """Insert a let and a print line for each probe, given as name and expression, before .endc"""
    lines = text.split("\n")
    end = spice.only_line(lines, ".endc")
    added = []
    for name, expression in probes.items():
        if not re.fullmatch(r"[a-z_]\w*", name) or not expression.strip() or "\n" in expression:
            raise MeasureError(f"garbled probe '{name}' = '{expression}'")
        added += [f"let {name} = {expression}", f"print {name}"]
    lines[end:end] = added
    return "\n".join(lines)


def deck_parameter(text, name, value):
    """Return a deck with the value of its own `.param NAME=...` line replaced

    Sign-off decks carry their own defaults, and a later .param wins in
    ngspice, so a header cannot override them. The deck must hold exactly
    one such line.
    """
    pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise MeasureError(f"expected one '.param {name}=' line in the deck, found {len(found)}")
    return pattern.sub(f".param {name}={value:.12g}", text)


def deck_parameters(text):
    """Return the names of the deck's own .param lines of one parameter each"""
    return {match.group(1).lower() for match in re.finditer(r"^\.param\s+([A-Za-z_]\w*)\s*=[^=]*$", text,
                                                            re.IGNORECASE | re.MULTILINE)}


def deck(bench, corner, netlists, params=None, probes=None):
    """Return a runnable deck: the body's title line, the corner header, then the body

    A parameter that the body defines itself by a .param line is set on that
    line, and every other one in the header.
    """
    if bench not in BENCH_TABLE:
        raise KeyError(f"unknown bench '{bench}', expected one of {', '.join(BENCH_TABLE)}")
    spec = BENCH_TABLE[bench]

    # Split the body after its title line
    body = (BENCHES / f"{bench}.sp").read_text()
    title, _, rest = body.partition("\n")
    if not title.strip() or title.lstrip().startswith("."):
        raise MeasureError(f"benches/{bench}.sp does not begin with a title line")

    # Find the crystal model
    model = None
    if spec.crystal:
        model = BENCHES / "crystal.sp"
        if not model.is_file():
            raise FileNotFoundError(f"{model} is missing; the {bench} bench needs the crystal model")

    # Split the parameters between the body's own lines and the header
    own = deck_parameters(rest)
    merged = crystal_params()
    merged.update(spec.params)
    unknown = sorted(set(params or {}) - set(merged) - own - {"vsupply", "vdd", "iref"})
    if unknown:
        raise KeyError(f"bench {bench} has no parameter {', '.join(unknown)}")
    for name, value in (params or {}).items():
        if name.lower() in own:
            rest = deck_parameter(rest, name, value)
        else:
            merged[name] = value
    text = title + "\n" + header(corner, netlists, hbt=spec.hbt, crystal_model=model, params=merged) + rest
    return add_probes(text, probes) if probes else text


def read_tuning_curve(path):
    """Return (vctrl in V, frequency in MHz) pairs of a curve file that vco_tune wrote"""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no curve file {path}")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            level, frequency = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: expected vctrl and frequency, got '{line.strip()}'") from None
        if not 0 < frequency < 1e3:
            raise MeasureError(f"{path}:{number}: {frequency} MHz is no ring frequency")
        points.append((level, frequency))
    if len(points) < 2:
        raise MeasureError(f"{path} holds {len(points)} points, a curve needs at least 2")
    levels = [level for level, _ in points]
    if levels != sorted(levels) or len(set(levels)) != len(levels):
        raise MeasureError(f"{path}: the vctrl levels do not rise")
    return points


def netlist(cell="xo_amp"):
    """Netlist a cell with scripts/netlist.sh and return the netlist path"""
    result = subprocess.run([str(ROOT / "scripts/netlist.sh"), cell], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise spice.SimulationError(f"scripts/netlist.sh {cell} failed:\n{result.stdout}{result.stderr}")
    return NETLISTS / f"{cell}.spice"


def variant_netlist(path, variant, folder):
    """Write a copy of a netlist with one device line edited for a study"""
    old, new = VARIANTS[variant]
    text = Path(path).read_text()
    count = text.count(old)
    if count != 1:
        raise MeasureError(f"variant {variant}: expected one line with '{old.strip()}' in {path}, found {count}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    edited = folder / f"{Path(path).stem}_{variant}.spice"
    edited.write_text(text.replace(old, new))
    return edited


def run(bench, corner, netlist_path=None, folder=None, variant=None, params=None, probes=None, expect=None):
    """Run a bench at a corner and return its figures, whose `folder` names the run folder

    Without a netlist path, the cell is netlisted afresh by scripts/netlist.sh.
    Without a folder, the run gets a fresh one under build/bench, so that two
    runs of one bench at one corner can run at once. Probes, as name and
    ngspice expression, are printed as further figures. `expect` replaces the
    bench's own list of figures that the run must print, for a run whose
    parameters leave some out.
    """
    spec = BENCH_TABLE[bench]
    name = f"{bench}-{corner}" + (f"-{variant}" if variant else "")

    # Make the run folder
    if folder:
        folder = Path(folder)
    else:
        RUNS.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix=f"{name}-", dir=RUNS))

    # Netlist and edit for a study
    if netlist_path is None:
        netlist_path = netlist(spec.cell)
    if variant:
        netlist_path = variant_netlist(netlist_path, variant, folder)

    # Build and run the deck
    text = deck(bench, corner, [netlist_path], params, probes)
    wanted = spec.figures if expect is None else tuple(expect)
    return spice.run(text, folder, name=f"{bench}.sp", expect=wanted + tuple(probes or ()))


def _parse_param(text):
    match = re.fullmatch(r"([A-Za-z_]\w*)=(.+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"expected name=value, got '{text}'")
    try:
        return match.group(1), float(match.group(2))
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"'{match.group(2)}' is not a number") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadris.bench",
                                     description="Run a cell bench at one or more corners")
    parser.add_argument("bench", choices=sorted(BENCH_TABLE))
    parser.add_argument("corners", nargs="+", choices=sorted(CORNERS))
    parser.add_argument("--variant", choices=sorted(VARIANTS))
    parser.add_argument("--param", action="append", type=_parse_param, default=[],
                        help="deck parameter as name=value in SI units, repeatable")
    parser.add_argument("--netlist", type=Path,
                        help="netlist to include, such as an extracted one, instead of netlisting the schematic")
    arguments = parser.parse_args(argv)
    if arguments.netlist is not None and not arguments.netlist.is_file():
        parser.error(f"no netlist {arguments.netlist}")

    # Netlist once, then run each corner
    path = arguments.netlist or netlist(BENCH_TABLE[arguments.bench].cell)
    for corner in arguments.corners:
        print(f"{arguments.bench} at {corner}" + (f", variant {arguments.variant}" if arguments.variant else ""))
        figures = run(arguments.bench, corner, path, variant=arguments.variant, params=dict(arguments.param))
        for name in BENCH_TABLE[arguments.bench].figures:
            print(f"  {name} = {figures[name]:.6g}")
        print(f"  run folder {figures.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
