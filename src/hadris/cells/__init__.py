"""Oscillator cell generators"""


def generators():
    """Return the cell generator of each cell by its name"""
    from . import logic_cells, xo_amp, xo_bias, xo_clk, xo_vco, xo_zpd

    found = {xo_amp.NAME: xo_amp, xo_bias.NAME: xo_bias, xo_clk.NAME: xo_clk, xo_vco.NAME: xo_vco,
             xo_zpd.NAME: xo_zpd}
    found.update(logic_cells.CELLS)
    return found
