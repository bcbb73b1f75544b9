# fitted transistor terms of the equation core against sympy and a numpy nodal solve
import subprocess

import numpy
import pytest
import sympy

from conftest import ROOT, equation

s = sympy.Symbol("s")
POSITIVE = ("c1", "c2", "r1", "r2", "gm", "beta", "ro", "go", "ca", "cz", "cm")
SIGNED = ("cw", "tau", "gao", "gzo", "ga", "coa")
SYMBOLS = {name: sympy.Symbol(name, positive=True) for name in POSITIVE}
SYMBOLS.update({name: sympy.Symbol(name, real=True) for name in SIGNED})
Z, A, OUT = range(3)

# cw and gao of the first two are negative, c1 sits above c2 in the second and its a3 is negative
FITTED = {"c1": "0.82e-12", "c2": "4.9e-12", "r1": "8300", "r2": "62600", "gm": "404e-6",
          "beta": "0.955", "ro": "472", "go": "5.2e-6", "ca": "0.24e-12", "cz": "0.11e-12",
          "cw": "-10e-15", "tau": "1.1e-9", "cm": "40e-15", "gao": "-40e-6", "gzo": "3.5e-6",
          "ga": "3.2e-6", "coa": "0.8e-12"}
SWAPPED = {"c1": "5.2e-12", "c2": "1.3e-12", "r1": "12000", "r2": "47000", "gm": "520e-6",
           "beta": "0.97", "ro": "800", "go": "1e-6", "ca": "0.15e-12", "cz": "0.5e-12",
           "cw": "-80e-15", "tau": "2.5e-9", "cm": "60e-15", "gao": "-70e-6", "gzo": "-4e-6",
           "ga": "-1e-6", "coa": "-0.3e-12"}
UNEQUAL = {"c1": "1e-12", "c2": "6e-12", "r1": "9000", "r2": "60000", "gm": "300e-6",
           "beta": "0.9", "ro": "1500", "go": "2e-6", "ca": "0.3e-12", "cz": "0.4e-12",
           "cw": "0.25e-12", "tau": "0.4e-9", "cm": "25e-15", "gao": "15e-6", "gzo": "-2e-6",
           "ga": "0", "coa": "0"}
CASES = {"fitted": FITTED, "swapped": SWAPPED, "unequal": UNEQUAL}
NO_FIT = {"tau": "0", "cm": "0", "gao": "0", "gzo": "0", "ga": "0", "coa": "0"}
REGULATOR = ("ga", "coa")


def admittance(x, gm_of_s, module):
    """Currents drawn from z, a and out per volt at z, a and out, stamped element by element"""
    matrix = sympy.zeros(3, 3) if module is sympy else numpy.zeros((3, 3), dtype=complex)

    def between(first, second, y):
        matrix[first, first] += y
        if second is not None:
            matrix[second, second] += y
            matrix[first, second] -= y
            matrix[second, first] -= y

    def drawn(node, control, g):
        matrix[node, control] += g

    between(OUT, A, 1 / x["r1"])
    between(Z, None, 1 / x["r2"])
    between(A, None, x["s"] * x["c1"])
    between(Z, A, x["s"] * x["c2"])
    between(A, None, x["s"] * x["ca"])

    # OTA pushes gm(s) V(a) into z, with go and Cz across its output
    drawn(Z, A, -gm_of_s)
    between(Z, None, x["go"] + x["s"] * x["cz"])

    # buffer -beta V(z) behind Ro, Cw at out
    between(OUT, None, 1 / x["ro"] + x["s"] * x["cw"])
    drawn(OUT, Z, x["beta"] / x["ro"])

    # gao and gzo carry the sign of the fitted y_outa and y_zout, the current drawn from the node
    between(Z, OUT, x["s"] * x["cm"])
    drawn(OUT, A, x["gao"])
    drawn(Z, OUT, x["gzo"])

    # the regulator's coupling network on a, and the capacitive part of out's current per volt at a
    between(A, None, x["ga"])
    drawn(OUT, A, x["s"] * x["coa"])
    return matrix


def characteristic():
    """a0 to a3 with the rows scaled by R2, R1 and Ro, as the Tcl matrix is"""
    x = dict(SYMBOLS, s=s)
    gm_of_s = x["gm"] * (1 - s * x["tau"])
    determinant = admittance(x, gm_of_s, sympy).det() * x["r2"] * x["r1"] * x["ro"]
    polynomial = sympy.Poly(sympy.expand(determinant), s)
    assert polynomial.degree() == 3
    return [sympy.expand(polynomial.coeff_monomial(s**k)) for k in range(4)]


COEFFICIENTS = characteristic()


def exact(values):
    return {SYMBOLS[name]: sympy.Rational(text) for name, text in values.items()}


def tcl(body, values):
    """Run body in tclsh with the equation core loaded and the dict in $values; its output as floats"""
    # every value goes over as a double, as the sizing passes them
    pairs = " ".join(f"{name} {float(text)!r}" for name, text in values.items())
    script = "\n".join([f"lappend auto_path {{{ROOT / 'lib'}}}", "package require apasizer",
                        f"set values {{{pairs}}}", body])
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"tclsh failed: {result.stderr.strip()}")
    return [float(word) for word in result.stdout.split()]


def test_normalisation():
    x = SYMBOLS
    # the hand forms below leave out the regulator's two terms
    without = {x[name]: 0 for name in REGULATOR}
    coefficients = [coefficient.subs(without) for coefficient in COEFFICIENTS]
    a0 = (1 + x["go"] * x["r2"]) * (1 + x["ro"] * x["gao"]) + x["beta"] * x["r2"] * (x["gm"] - x["gzo"])
    assert sympy.expand(coefficients[0] - a0) == 0

    sums = (x["c2"] + x["cz"] + x["cm"], x["c1"] + x["ca"] + x["c2"])
    a3 = x["r1"] * x["r2"] * x["ro"] * ((x["cw"] + x["cm"]) * (
        sums[0] * sums[1] - x["c2"] ** 2 + x["gm"] * x["tau"] * x["c2"]) - x["cm"] ** 2 * sums[1])
    assert sympy.expand(coefficients[3] - a3) == 0

    no_fit = {x[name]: 0 for name in NO_FIT}
    assert sympy.expand(COEFFICIENTS[0].subs(no_fit) - (1 + x["go"] * x["r2"] + x["beta"] * x["gm"] * x["r2"])) == 0
    plain_a3 = x["r1"] * x["r2"] * x["ro"] * x["cw"] * (
        (x["c2"] + x["cz"]) * (x["c1"] + x["ca"] + x["c2"]) - x["c2"] ** 2)
    assert sympy.expand(COEFFICIENTS[3].subs(no_fit) - plain_a3) == 0

    # every coefficient stays finite as Ro goes to zero, so an ideal buffer is regular
    for coefficient in COEFFICIENTS:
        assert sympy.limit(coefficient, x["ro"], 0).is_finite


@pytest.mark.parametrize("name", CASES)
def test_coefficients_against_sympy(name):
    values = CASES[name]
    numbers = exact(values)
    mine = [float(coefficient.subs(numbers)) for coefficient in COEFFICIENTS]
    theirs = tcl("puts [apasizer::equation::coefficients $values]", values)
    assert theirs == pytest.approx(mine, rel=1e-9)


def test_fitted_terms_change_every_coefficient():
    numbers = exact(FITTED)
    plain = exact(dict(FITTED, **NO_FIT))
    for coefficient in COEFFICIENTS:
        fitted, unfitted = (float(coefficient.subs(point)) for point in (numbers, plain))
        assert abs(fitted - unfitted) > 1e-3 * abs(unfitted)


def axis_crossings(values, low=2e5, high=2e9, points=2001):
    """(gm, omega) pairs where det Y(jw) = 0 for a real, positive gm. det is linear in gm, so
    gm(w) = -A(jw)/B(jw), and the crossings are the zeros of its imaginary part."""
    x = {name: float(text) for name, text in values.items()}

    def gm_at(omega):
        x["s"] = 1j * omega
        delay = 1 - 1j * omega * x["tau"]
        without = numpy.linalg.det(admittance(x, 0.0, numpy))
        unit = numpy.linalg.det(admittance(x, delay, numpy)) - without
        return -without / unit

    omegas = 2 * numpy.pi * numpy.geomspace(low, high, points)
    parts = [gm_at(omega).imag for omega in omegas]
    crossings = []
    for k in range(points - 1):
        if parts[k] == 0 or parts[k] * parts[k + 1] > 0:
            continue
        below, above = omegas[k], omegas[k + 1]
        for _ in range(200):
            middle = numpy.sqrt(below * above)
            if middle in (below, above):
                break
            if gm_at(middle).imag * parts[k] > 0:
                below = middle
            else:
                above = middle
        omega = numpy.sqrt(below * above)
        gm = gm_at(omega)
        if gm.real > 0:
            crossings.append((gm.real, omega))
    return crossings


AXIS_CASES = {
    "fitted": FITTED,
    "no_fit": dict(FITTED, cw="0", **NO_FIT),
    "cw_only": dict(FITTED, **NO_FIT),
    "tau_only": dict(FITTED, cw="0", cm="0", gao="0", gzo="0", ga="0", coa="0"),
    "regulator_only": dict(FITTED, cw="0", tau="0", cm="0", gao="0", gzo="0"),
    "swapped": SWAPPED,
}


@pytest.mark.parametrize("name", AXIS_CASES)
def test_boundary_against_nodal_solve(name):
    values = AXIS_CASES[name]
    crossings = axis_crossings(values)
    assert len(crossings) == 1, f"axis crossings {crossings}"
    gm, omega = crossings[0]
    gm_boundary, running = tcl("set gm [apasizer::equation::boundary $values gm]\n"
                               "puts \"$gm [apasizer::equation::running_frequency $values $gm]\"", values)
    assert gm_boundary == pytest.approx(gm, rel=1e-6)
    assert running == pytest.approx(omega / (2 * numpy.pi), rel=1e-6)


def test_fitted_terms_move_the_boundary():
    plain = AXIS_CASES["no_fit"]
    (gm_plain, omega_plain), = axis_crossings(plain)
    (gm_fitted, omega_fitted), = axis_crossings(FITTED)
    assert abs(gm_fitted / gm_plain - 1) > 0.01
    assert abs(omega_fitted / omega_plain - 1) > 0.01


@pytest.mark.parametrize("name, text", [("cm", "-1f"), ("ca", "-1f"), ("tau", "1x"), ("gzo", "")])
def test_garbled_fitted_option_refused(name, text):
    with pytest.raises(RuntimeError, match=r"failed \(2\)"):
        equation(**{"c1": "4.7p", "c2": "4.7p", "r1": "4.3k", "r2": "56k", "gm": "598u", name: text})
