"""Oscillator cell generators"""


def generators():
    """Return the cell generator of each cell by its name"""
    from . import logic_cells, xo_amp, xo_bias, xo_clk, xo_vco

    found = {xo_amp.NAME: xo_amp, xo_bias.NAME: xo_bias, xo_clk.NAME: xo_clk, xo_vco.NAME: xo_vco}
    found.update(logic_cells.CELLS)
    return found
