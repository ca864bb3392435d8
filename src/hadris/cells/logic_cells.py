"""Standalone cells of the static CMOS gates"""

from .. import guards, logic
from . import common, rows
from .common import draw_rings, region_box

SUPPLIES = ["vdd", "vss"]

# Nets whose rails are wider
WIDE = {"vdd": 1.0, "vss": 1.0}


class LogicCell:
    """One gate drawn alone on the common logic row, with its ports labelled on their rails"""

    def __init__(self, name):
        _, ports = logic.GATES[name]
        self.NAME = name
        self.PORTS = ports + SUPPLIES
        self.ORDER = logic.devices(name)

    def place_devices(self, layout, top, regions, risers):
        """Draw every device in its own slot from the left, and return the right end of the last slot"""
        x = min(region_box(guard).left for guard in regions.values()) + rows.ROW_START
        for device in self.ORDER:
            x = rows.place_transistor(layout, top, self.NAME, device, region_box(regions[device.kind]), x,
                                      risers)
        return x

    def build(self, layout):
        """Draw the cell into layout and return the top cell"""
        top = layout.create_cell(self.NAME)
        regions = guards.regions(self.NAME)
        risers = []

        # Devices and rings
        self.place_devices(layout, top, regions, risers)
        draw_rings(layout, top, self.NAME, regions)
        rows.tie_rings(top, regions, risers)

        # Channel between the rows
        rails, _ = rows.draw_channel(top, self.NAME, risers, region_box(regions["nmos"]),
                                     region_box(regions["pmos"]), WIDE)
        rows.draw_risers(top, risers, rails)
        common.label_ports(top, self.PORTS, rails)
        return top

    def write(self, folder):
        """Write build/gds/<cell>.gds and return its path"""
        return common.write(folder, self.NAME, self.build)


CELLS = {name: LogicCell(name) for name in logic.GATES}
