"""Static CMOS gates as device tables"""

from .cells.rows import nmos, pmos

# Gate length and widths in um. Series stacks are twice as wide as one
# device, so that each gate drives about as hard as the inverter.
LENGTH = 0.13
NMOS_WIDTH = 0.5
PMOS_WIDTH = 1.0


def net(prefix, name):
    """Return the name of a gate's own node, private to its prefix"""
    return f"{prefix}_{name}"


def inverter(prefix, a, y, vdd="vdd", vss="vss"):
    return [
        nmos(f"{prefix}n", NMOS_WIDTH, LENGTH, y, a, vss),
        pmos(f"{prefix}p", PMOS_WIDTH, LENGTH, y, a, vdd),
    ]


def nand2(prefix, a, b, y, vdd="vdd", vss="vss"):
    stack = net(prefix, "stack")
    return [
        nmos(f"{prefix}na", 2 * NMOS_WIDTH, LENGTH, y, a, stack),
        nmos(f"{prefix}nb", 2 * NMOS_WIDTH, LENGTH, stack, b, vss),
        pmos(f"{prefix}pa", PMOS_WIDTH, LENGTH, y, a, vdd),
        pmos(f"{prefix}pb", PMOS_WIDTH, LENGTH, y, b, vdd),
    ]


def nor2(prefix, a, b, y, vdd="vdd", vss="vss"):
    stack = net(prefix, "stack")
    return [
        nmos(f"{prefix}na", NMOS_WIDTH, LENGTH, y, a, vss),
        nmos(f"{prefix}nb", NMOS_WIDTH, LENGTH, y, b, vss),
        pmos(f"{prefix}pa", 2 * PMOS_WIDTH, LENGTH, y, a, stack),
        pmos(f"{prefix}pb", 2 * PMOS_WIDTH, LENGTH, stack, b, vdd),
    ]


def tristate_inverter(prefix, a, en, enb, y, vdd="vdd", vss="vss"):
    # Put the enable devices next to the output, so that a disabled gate
    # shares no charge of its inner nodes with y
    low, high = net(prefix, "low"), net(prefix, "high")
    return [
        nmos(f"{prefix}ne", 2 * NMOS_WIDTH, LENGTH, y, en, low),
        nmos(f"{prefix}na", 2 * NMOS_WIDTH, LENGTH, low, a, vss),
        pmos(f"{prefix}pe", 2 * PMOS_WIDTH, LENGTH, y, enb, high),
        pmos(f"{prefix}pa", 2 * PMOS_WIDTH, LENGTH, high, a, vdd),
    ]


def transmission_gate(prefix, a, y, en, enb):
    return [
        nmos(f"{prefix}n", NMOS_WIDTH, LENGTH, y, en, a),
        pmos(f"{prefix}p", PMOS_WIDTH, LENGTH, y, enb, a),
    ]


def flip_flop(prefix, d, clk, rn, q, vdd="vdd", vss="vss"):
    """Return a master-slave D flip-flop with an asynchronous active-low reset, 22 MOSFETs

    The master is open while clk is low and the slave while clk is high, so
    q takes d on the rising edge. Each latch holds through a NAND with rn,
    so that rn low forces the master's output high and q low whatever the
    phase. One inverter makes clkb, and clk drives the other side of each
    gate directly, which sets the hold time to about one inverter delay
    after the rising edge.
    """
    clkb = net(prefix, "clkb")
    master, master_out, master_back = net(prefix, "master"), net(prefix, "masterb"), net(prefix, "masterf")
    slave, slave_back = net(prefix, "slave"), net(prefix, "slavef")
    supplies = {"vdd": vdd, "vss": vss}
    return [
        # Clock
        *inverter(f"{prefix}c", clk, clkb, **supplies),

        # Master, open while clk is low
        *transmission_gate(f"{prefix}d", d, master, clkb, clk),
        *nand2(f"{prefix}m", master, rn, master_out, **supplies),
        *inverter(f"{prefix}h", master_out, master_back, **supplies),
        *transmission_gate(f"{prefix}f", master_back, master, clk, clkb),

        # Slave, open while clk is high
        *transmission_gate(f"{prefix}t", master_out, slave, clk, clkb),
        *inverter(f"{prefix}o", slave, q, **supplies),
        *nand2(f"{prefix}r", q, rn, slave_back, **supplies),
        *transmission_gate(f"{prefix}k", slave_back, slave, clkb, clk),
    ]


# Gates by their cell names, with the ports of each cell in its subcircuit's order
GATES = {
    "logic_inv": (inverter, ["a", "y"]),
    "logic_nand2": (nand2, ["a", "b", "y"]),
    "logic_nor2": (nor2, ["a", "b", "y"]),
    "logic_tinv": (tristate_inverter, ["a", "en", "enb", "y"]),
    "logic_tgate": (transmission_gate, ["a", "y", "en", "enb"]),
    "logic_dffr": (flip_flop, ["d", "clk", "rn", "q"]),
}


def devices(cell, prefix="m"):
    """Return the devices of a gate's own cell, with its ports as their nets"""
    gate, ports = GATES[cell]
    return gate(prefix, *ports)
