"""Oscillator cell generators"""


def generators():
    """Return the cell generator modules by cell name"""
    from . import xo_amp, xo_bias, xo_clk, xo_vco

    return {xo_amp.NAME: xo_amp, xo_bias.NAME: xo_bias, xo_clk.NAME: xo_clk, xo_vco.NAME: xo_vco}
