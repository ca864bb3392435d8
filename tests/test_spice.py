"""ngspice output parsing"""

from hadris import spice


def test_figures_read_measure_and_print_lines():
    text = "ip_mean             =  -2.602671e-05 from=  9.000000e-06 to=  1.2e-05\nv(xo) = 4.2e-01\nrn_ohm = 289.7"
    found = spice.figures(text)
    print(f"spice: {found}")
    assert found == {"ip_mean": -2.602671e-05, "rn_ohm": 289.7}


def test_figures_refuse_a_garbled_number():
    assert spice.figures("mp_vdsat = 0.1.2\nsafety = 4x") == {}
