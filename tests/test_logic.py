"""Logic cells: truth tables in ngspice and their layouts"""

from pathlib import Path

import pytest

from hadris import bench, checks, guards, logic, spice, tech
from hadris.cells import logic_cells, rows
from hadris.cells.common import region_box
from conftest import extract
from layout_views import instances, labels, micro

CORNER = "tt"
VDD = bench.CORNERS[CORNER].vdd

# Each step holds its inputs for STEP, changing them in EDGE at its start,
# and reads its outputs READ before its end. A driven output must lie within
# 10% of the supply of its rail, and a floating one within FLOAT_ERROR volts
# of the weak source that pulls it.
STEP = 5e-9
EDGE = 50e-12
READ = 0.5e-9
LOAD = 5e-15
WEAK = 100e3
FLOAT_ERROR = 0.02

# Steps as inputs, expected outputs and, for cells that may float, the weak
# source's level as a share of the supply. An output of None floats.
INV = [({"a": 0}, {"y": 1}), ({"a": 1}, {"y": 0}), ({"a": 0}, {"y": 1})]

NAND2 = [({"a": 0, "b": 0}, {"y": 1}), ({"a": 0, "b": 1}, {"y": 1}), ({"a": 1, "b": 1}, {"y": 0}),
         ({"a": 1, "b": 0}, {"y": 1}), ({"a": 0, "b": 0}, {"y": 1}), ({"a": 1, "b": 1}, {"y": 0})]

NOR2 = [({"a": 0, "b": 0}, {"y": 1}), ({"a": 0, "b": 1}, {"y": 0}), ({"a": 1, "b": 1}, {"y": 0}),
        ({"a": 1, "b": 0}, {"y": 0}), ({"a": 0, "b": 0}, {"y": 1})]

TINV = [({"a": 0, "en": 1, "enb": 0}, {"y": 1}, 0.5), ({"a": 1, "en": 1, "enb": 0}, {"y": 0}, 0.5),
        ({"a": 0, "en": 1, "enb": 0}, {"y": 1}, 0.5), ({"a": 0, "en": 0, "enb": 1}, {"y": None}, 0.2),
        ({"a": 1, "en": 0, "enb": 1}, {"y": None}, 0.2), ({"a": 1, "en": 0, "enb": 1}, {"y": None}, 0.8),
        ({"a": 0, "en": 0, "enb": 1}, {"y": None}, 0.8), ({"a": 1, "en": 1, "enb": 0}, {"y": 0}, 0.5)]

TGATE = [({"a": 0, "en": 1, "enb": 0}, {"y": 0}, 0.5), ({"a": 1, "en": 1, "enb": 0}, {"y": 1}, 0.5),
         ({"a": 0, "en": 1, "enb": 0}, {"y": 0}, 0.5), ({"a": 1, "en": 0, "enb": 1}, {"y": None}, 0.2),
         ({"a": 0, "en": 0, "enb": 1}, {"y": None}, 0.8), ({"a": 1, "en": 0, "enb": 1}, {"y": None}, 0.8)]

# The flip-flop's steps, each with what it shows. d never changes in a step
# where clk rises, so that every capture meets its set-up time.
DFFR = [
    ({"d": 0, "clk": 0, "rn": 0}, {"q": 0}, "reset"),
    ({"d": 1, "clk": 1, "rn": 0}, {"q": 0}, "reset"),
    ({"d": 1, "clk": 0, "rn": 0}, {"q": 0}, "reset"),
    ({"d": 1, "clk": 0, "rn": 1}, {"q": 0}, "release"),
    ({"d": 1, "clk": 1, "rn": 1}, {"q": 1}, "rise"),
    ({"d": 0, "clk": 1, "rn": 1}, {"q": 1}, "hold"),
    ({"d": 0, "clk": 0, "rn": 1}, {"q": 1}, "fall"),
    ({"d": 0, "clk": 1, "rn": 1}, {"q": 0}, "rise"),
    ({"d": 1, "clk": 1, "rn": 1}, {"q": 0}, "hold"),
    ({"d": 1, "clk": 0, "rn": 1}, {"q": 0}, "fall"),
    ({"d": 1, "clk": 1, "rn": 1}, {"q": 1}, "rise"),
    ({"d": 1, "clk": 1, "rn": 0}, {"q": 0}, "reset"),
    ({"d": 1, "clk": 1, "rn": 1}, {"q": 0}, "release"),
    ({"d": 1, "clk": 0, "rn": 1}, {"q": 0}, "fall"),
    ({"d": 1, "clk": 1, "rn": 1}, {"q": 1}, "rise"),
    ({"d": 1, "clk": 0, "rn": 1}, {"q": 1}, "fall"),
    ({"d": 1, "clk": 0, "rn": 0}, {"q": 0}, "reset"),
    ({"d": 1, "clk": 0, "rn": 1}, {"q": 0}, "release"),
    ({"d": 1, "clk": 1, "rn": 1}, {"q": 1}, "rise"),
]

TABLES = {"logic_inv": INV, "logic_nand2": NAND2, "logic_nor2": NOR2, "logic_tinv": TINV, "logic_tgate": TGATE}
FLOATING = {"logic_tinv", "logic_tgate"}
COUNTS = {"logic_inv": 2, "logic_nand2": 4, "logic_nor2": 4, "logic_tinv": 4, "logic_tgate": 2, "logic_dffr": 22}


def split(cell):
    """Return a cell's inputs and outputs in its subcircuit's order"""
    _, ports = logic.GATES[cell]
    outputs = [port for port in ports if port in ("y", "q")]
    return [port for port in ports if port not in outputs], outputs


def check_steps(cell, steps):
    """Raise ValueError unless every step gives each input of the cell a level of 0 or 1 and each output an expectation"""
    inputs, outputs = split(cell)
    for index, (given, expected, *_) in enumerate(steps):
        if set(given) != set(inputs):
            raise ValueError(f"{cell} step {index}: inputs {sorted(given)}, expected {inputs}")
        if set(expected) != set(outputs):
            raise ValueError(f"{cell} step {index}: outputs {sorted(expected)}, expected {outputs}")
        garbled = {port: level for port, level in given.items() if level not in (0, 1)}
        garbled.update({port: level for port, level in expected.items() if level not in (0, 1, None)})
        if garbled:
            raise ValueError(f"{cell} step {index}: levels {garbled} are not 0 or 1")


def pwl(levels):
    """Return a PWL list that holds each level for a step and moves in EDGE at the step's start"""
    points = [f"0 {levels[0]:.6g}"]
    for index in range(1, len(levels)):
        start = index * STEP
        points += [f"{start:.6g} {levels[index - 1]:.6g}", f"{start + EDGE:.6g} {levels[index]:.6g}"]
    return " ".join(points)


def deck(cell, netlist, steps):
    """Return a deck that steps the cell through its table and prints each output at the end of each step"""
    check_steps(cell, steps)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"no netlist {netlist}")
    inputs, outputs = split(cell)
    _, ports = logic.GATES[cell]
    lines = [f"* {cell} truth table", bench.header(CORNER, [netlist]), "vdd vdd 0 {vdd}"]

    # Inputs, outputs with their loads, and the weak source of a cell that may float
    for port in inputs:
        lines.append(f"v{port} {port} 0 pwl({pwl([step[0][port] * VDD for step in steps])})")
    lines.append(f"xcell {' '.join(ports)} vdd 0 {cell}")
    for port in outputs:
        lines.append(f"c{port} {port} 0 {LOAD:g}")
    if cell in FLOATING:
        lines.append(f"vweak weak 0 pwl({pwl([step[2] * VDD for step in steps])})")
        lines += [f"rweak{port} {port} weak {WEAK:g}" for port in outputs]

    # Reads at the end of each step
    lines += [".control", f"tran 10p {len(steps) * STEP:.6g}"]
    for index in range(len(steps)):
        at = (index + 1) * STEP - READ
        lines += [f"meas tran {port}_{index} find v({port}) at={at:.6g}" for port in outputs]
        if cell in FLOATING:
            lines.append(f"meas tran weak_{index} find v(weak) at={at:.6g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def misses(cell, figures, steps):
    """Return each step whose output is not the expected level, as text"""
    _, outputs = split(cell)
    found = []
    for index, (given, expected, *_) in enumerate(steps):
        for port in outputs:
            level = figures[f"{port}_{index}"]
            if expected[port] is None:
                weak = figures[f"weak_{index}"]
                right = abs(level - weak) < FLOAT_ERROR
                wanted = f"floating at {weak:.3f} V"
            else:
                right = level > 0.9 * VDD if expected[port] else level < 0.1 * VDD
                wanted = str(expected[port])
            inputs = " ".join(f"{name}={value}" for name, value in given.items())
            text = f"step {index}: {inputs} gives {port} {level:.3f} V, expected {wanted}"
            print(f"{cell}: {text}" + ("" if right else "  MISS"))
            if not right:
                found.append(text)
    return found


def run_table(cell, netlist, steps, folder):
    print(f"running the truth table of {cell} at {CORNER} on {Path(netlist).name}")
    _, outputs = split(cell)
    expect = [f"{port}_{index}" for index in range(len(steps)) for port in outputs]
    return spice.run(deck(cell, netlist, steps), folder, name=f"{cell}_truth.sp", expect=expect)


@pytest.fixture(scope="module")
def netlists():
    found = {}
    for cell in logic.GATES:
        print(f"netlisting {cell}")
        found[cell] = bench.netlist(cell)
    return found


@pytest.fixture(scope="module")
def flip_flop(netlists, tmp_path_factory):
    return run_table("logic_dffr", netlists["logic_dffr"], DFFR, tmp_path_factory.mktemp("dffr"))


# Truth tables of the gates

@pytest.mark.parametrize("cell", sorted(TABLES))
def test_truth_table(cell, netlists, tmp_path):
    figures = run_table(cell, netlists[cell], TABLES[cell], tmp_path)
    assert misses(cell, figures, TABLES[cell]) == []


def test_tristate_inverter_floats_with_en_low(netlists, tmp_path):
    steps = [step for step in TINV if step[0]["en"] == 0]
    figures = run_table("logic_tinv", netlists["logic_tinv"], steps, tmp_path)
    print(f"logic_tinv: {len(steps)} steps with en low, y pulled by {WEAK / 1e3:g} kohm")
    assert all(expected["y"] is None for _, expected, _ in steps)
    assert misses("logic_tinv", figures, steps) == []


# Flip-flop

@pytest.mark.parametrize("kind", ["rise", "fall", "hold", "reset", "release"])
def test_flip_flop(flip_flop, kind):
    steps = [(index, step) for index, step in enumerate(DFFR) if step[2] == kind]
    print(f"logic_dffr: {len(steps)} steps of kind {kind}")
    found = []
    for index, (given, expected, _) in steps:
        level = flip_flop[f"q_{index}"]
        right = level > 0.9 * VDD if expected["q"] else level < 0.1 * VDD
        print(f"logic_dffr: step {index} {given} gives q {level:.3f} V, expected {expected['q']}")
        if not right:
            found.append(index)
    assert steps and found == []


def test_flip_flop_whole_sequence(flip_flop):
    assert misses("logic_dffr", flip_flop, DFFR) == []


def test_extracted_flip_flop_follows_its_table(tmp_path):
    figures = run_table("logic_dffr", extract("logic_dffr"), DFFR, tmp_path)
    assert misses("logic_dffr", figures, DFFR) == []


# Missing and garbled inputs

def test_a_wrong_gate_misses_its_table(netlists, tmp_path):
    # Run the NAND's table on the NOR's devices under the NAND's name
    text = netlists["logic_nor2"].read_text().replace("logic_nor2", "logic_nand2")
    wrong = tmp_path / "nor_as_nand.spice"
    wrong.write_text(text)
    figures = run_table("logic_nand2", wrong, NAND2, tmp_path / "run")
    found = misses("logic_nand2", figures, NAND2)
    print(f"logic_nand2 on the NOR's devices: {len(found)} misses")
    assert len(found) == 2


def test_a_latch_misses_the_falling_edges(netlists, tmp_path):
    # Swap the clock phases of the slave's transfer gate, so that it opens with the master
    text = netlists["logic_dffr"].read_text()
    swapped = {"XMTN m_slave clk ": "XMTN m_slave m_clkb ", "XMTP m_slave m_clkb ": "XMTP m_slave clk "}
    for old, new in swapped.items():
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    latch = tmp_path / "latch.spice"
    latch.write_text(text)
    figures = run_table("logic_dffr", latch, DFFR, tmp_path / "run")
    found = misses("logic_dffr", figures, DFFR)
    print(f"logic_dffr with the slave opening on clk low: {len(found)} misses")
    assert any("clk=0" in miss for miss in found)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no netlist"):
        run_table("logic_inv", tmp_path / "missing.spice", INV, tmp_path / "run")


@pytest.mark.parametrize("steps, message", [
    ([({"a": 0, "b": 1}, {"y": 1})], "inputs"),
    ([({}, {"y": 1})], "inputs"),
    ([({"a": 2}, {"y": 1})], "levels"),
    ([({"a": 0}, {"q": 1})], "outputs"),
    ([({"a": "high"}, {"y": 0})], "levels"),
])
def test_garbled_steps_are_refused(steps, message, tmp_path):
    with pytest.raises(ValueError, match=message):
        deck("logic_inv", tmp_path / "any.spice", steps)


def test_an_unlabelled_figure_fails(netlists, tmp_path):
    with pytest.raises(spice.SimulationError, match="no figure"):
        spice.run(deck("logic_inv", netlists["logic_inv"], INV), tmp_path, expect=["y_9"])


# Device tables

def test_mosfet_counts():
    counted = {cell: len(logic.devices(cell)) for cell in logic.GATES}
    print(f"MOSFETs per cell: {counted}")
    assert counted == COUNTS


def test_sizes_are_within_the_logic_range():
    print("checking the length, width and finger width of every device")
    for cell in logic.GATES:
        for device in logic.devices(cell):
            low, high = (0.5, 1.0) if device.kind == "nmos" else (1.0, 2.0)
            assert device.length == 0.13, device
            assert low <= device.width <= high, device
            assert device.width / device.fingers >= 0.3, device


def test_prefixes_keep_two_gates_apart():
    first = logic.flip_flop("u1", "d", "clk", "rn", "q1")
    second = logic.flip_flop("u2", "q1", "clk", "rn", "q2")
    names = [device.name for device in first + second]
    private = [{net for device in devices for net in (device.drain, device.gate, device.source)} -
               {"d", "clk", "rn", "q1", "q2", "vdd", "vss"} for devices in (first, second)]
    print(f"two flip-flops: {len(set(names))} device names, inner nets of the first {sorted(private[0])}")
    assert len(set(names)) == 44
    assert len(private[0]) == 8 and all(net.startswith("u1") for net in private[0])
    assert not private[0] & private[1]


def test_a_host_cell_places_a_gate():
    # Place a NAND's devices on the logic row of logic_dffr, as another cell would
    layout = tech.new_layout()
    top = layout.create_cell("host")
    regions = guards.regions("logic_dffr")
    risers = []
    x = region_box(regions["nmos"]).left + rows.ROW_START
    for device in logic.nand2("u7", "p", "r", "z"):
        x = rows.place_transistor(layout, top, "host", device, region_box(regions[device.kind]), x,
                                  risers)
    nets = {riser.net for riser in risers}
    print(f"host: placed a NAND to x = {x:.2f} um with risers on {sorted(nets)}")
    assert nets == {"p", "r", "z", "vdd", "vss", "u7_stack"}


# Layouts

@pytest.mark.parametrize("cell", sorted(logic_cells.CELLS))
def test_guard_rings_enclose_the_table_regions(cell, tmp_path):
    path = logic_cells.CELLS[cell].write(tmp_path)
    failures = checks.check_guard(guards.TABLE, path, cell)
    print(f"{cell}: guard check on {path.name}: {failures or 'pass'}")
    assert failures == []


@pytest.mark.parametrize("cell", sorted(logic_cells.CELLS))
def test_ports_are_labelled_in_the_top_cell(cell, tmp_path):
    texts = labels(logic_cells.CELLS[cell].write(tmp_path), cell)
    print(f"{cell}: labels {sorted(texts)}")
    assert texts == set(logic.GATES[cell][1]) | {"vdd", "vss"}


@pytest.mark.parametrize("cell", sorted(logic_cells.CELLS))
def test_devices_follow_the_schematic(cell):
    schematic = instances(cell)
    drawn = {device.name: device for device in logic_cells.CELLS[cell].ORDER}
    print(f"{cell}: {len(drawn)} transistors drawn, {len(schematic)} in the schematic")
    assert set(drawn) == set(schematic)
    for name, device in drawn.items():
        nodes, model, values = schematic[name]
        assert model == f"sg13_lv_{device.kind}", name
        assert nodes[:3] == [device.drain, device.gate, device.source], name
        assert (micro(values["w"]), micro(values["l"]), int(values["ng"])) == \
            (device.width, device.length, device.fingers), name


def test_cells_share_one_row_height():
    heights = {}
    for cell in logic_cells.CELLS:
        regions = guards.regions(cell)
        heights[cell] = tuple((name, regions[name].box[1], regions[name].box[3]) for name in ("nmos", "pmos"))
    print(f"logic rows: {set(heights.values())}")
    assert len(set(heights.values())) == 1
