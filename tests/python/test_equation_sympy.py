# sympy cross-check of bin/apasizer equation
import math
import re

import numpy
import pytest
import sympy

from conftest import equation

s = sympy.Symbol("s")
NAMES = ("c1", "c2", "r1", "r2", "gm", "beta", "ro", "go", "ca", "cz", "cw")
c1, c2, r1, r2, gm, beta, ro, go, ca, cz, cw = SYMBOLS = sympy.symbols(NAMES, positive=True)
IDEAL = {"beta": "1", "ro": "0", "go": "0", "ca": "0", "cz": "0", "cw": "0"}
SUFFIX = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "": 0}

PAPER = {"c1": "4.7p", "c2": "4.7p", "r1": "4.3k", "r2": "56k", "gm": "598u"}
UNEQUAL = {"c1": "1p", "c2": "6p", "r1": "9k", "r2": "60k", "gm": "300u"}
NONIDEAL = dict(UNEQUAL, beta="0.9", ro="1.5k", go="2u", ca="0.3p", cz="0.4p", cw="0.25p")
NO_BOUNDARY = dict(PAPER, gm="20u")

EQUATION_2 = s**2 * r1 * r2 * c1 * c2 + s * (r1 * c1 + r1 * c2 + 2 * r2 * c2 - gm * r1 * r2 * c2) + gm * r2 + 1


def characteristic():
    """a0 to a3 of the nodal determinant of z, a and out, with a0 = 1 + go R2 + beta gm R2"""
    # Rows are the currents leaving z times R2, leaving a times R1 and leaving out times Ro R1.
    # Scaling the out row by Ro keeps Ro = 0 regular, where it reads out = -beta z.
    matrix = sympy.Matrix([
        [1 + (go + s * (c2 + cz)) * r2, -(gm + s * c2) * r2, 0],
        [-s * c2 * r1, 1 + s * (c1 + ca + c2) * r1, -1],
        [beta * r1, -ro, r1 + ro + s * cw * ro * r1],
    ])
    determinant = sympy.Poly(sympy.expand(matrix.det()), s)
    return [sympy.cancel(determinant.coeff_monomial(s**k) / r1) for k in range(4)]


COEFFICIENTS = characteristic()


def exact(values):
    """SPICE-suffixed strings as exact rationals keyed by symbol"""
    numbers = {}
    for name, text in dict(IDEAL, **values).items():
        mantissa, suffix = re.fullmatch(r"([0-9.]+)([a-z]*)", text.lower()).groups()
        numbers[SYMBOLS[NAMES.index(name)]] = sympy.Rational(mantissa) * sympy.Integer(10) ** SUFFIX[suffix]
    return numbers


def boundary(numbers, variable):
    """The positive root of H = a2 a1 - a3 a0 in one variable, all else fixed"""
    fixed = {symbol: value for symbol, value in numbers.items() if symbol != variable}
    a0, a1, a2, a3 = (coefficient.subs(fixed) for coefficient in COEFFICIENTS)
    hurwitz = sympy.Poly(sympy.expand(a2 * a1 - a3 * a0), variable)

    # A root with a2 < 0 puts a real pair on the axis, not an imaginary one, so it is no boundary.
    roots = [root for root in hurwitz.real_roots()
             if root > 0 and a2.subs(variable, root).evalf() > 0]
    assert len(roots) == 1, f"H({variable}) has the boundary roots {roots}"
    return float(roots[0])


def roots_at(numbers, **override):
    values = dict(numbers)
    values.update({SYMBOLS[NAMES.index(name)]: value for name, value in override.items()})
    return numpy.roots([float(coefficient.subs(values)) for coefficient in reversed(COEFFICIENTS)])


def dominant_pair(roots):
    pair = [root for root in roots if root.imag > 0]
    assert pair, f"no complex pair in {roots}"
    return max(pair, key=lambda root: root.real)


def test_general_polynomial_reduces_to_equation_2():
    reduced = sum(coefficient * s**k for k, coefficient in enumerate(COEFFICIENTS))
    reduced = reduced.subs({beta: 1, ro: 0, go: 0, ca: 0, cz: 0, cw: 0})
    assert sympy.simplify(reduced / reduced.coeff(s, 0) - EQUATION_2 / (gm * r2 + 1)) == 0


@pytest.mark.parametrize("values", [PAPER, UNEQUAL, NONIDEAL], ids=["paper", "unequal", "nonideal"])
def test_equation_against_sympy(values):
    numbers = exact(values)
    ideal = all(values.get(name, default) == default for name, default in IDEAL.items())
    figures = equation(**values)

    # coefficients
    mine = [coefficient.subs(numbers) for coefficient in COEFFICIENTS]
    for k in (1, 2):
        assert figures[f"a{k}"] / figures["a0"] == pytest.approx(float(mine[k] / mine[0]), rel=1e-6)
    if ideal:
        # a3 is zero here, so the tool's figure is held against the cube of 1/w0 instead
        assert mine[3] == 0
        assert abs(figures["a3"] / figures["a0"]) <= 1e-9 * float(mine[2] / mine[0]) ** 1.5
        polynomial = sum(coefficient * s**k for k, coefficient in enumerate(mine))
        paper = EQUATION_2.subs(numbers)
        assert sympy.simplify(polynomial / mine[0] - paper / paper.coeff(s, 0)) == 0
    else:
        assert figures["a3"] / figures["a0"] == pytest.approx(float(mine[3] / mine[0]), rel=1e-6)

    # frequency (4)
    f0 = math.sqrt(float(((1 + gm * r2) / (r1 * r2 * c1 * c2)).subs(numbers))) / (2e6 * math.pi)
    assert figures["f0_mhz"] == pytest.approx(f0, rel=1e-6)

    # boundaries
    r1_boundary = boundary(numbers, r1)
    gm_boundary = boundary(numbers, gm)
    assert figures["r1_boundary_ohm"] == pytest.approx(r1_boundary, rel=1e-6)
    assert figures["gm_boundary_us"] == pytest.approx(gm_boundary * 1e6, rel=1e-6)

    # running frequency at gm*
    running = dominant_pair(roots_at(numbers, gm=gm_boundary))
    assert figures["f_running_mhz"] == pytest.approx(running.imag / (2e6 * math.pi), rel=1e-6)

    # growth side
    below = dominant_pair(roots_at(numbers, r1=0.99 * r1_boundary)).real
    above = dominant_pair(roots_at(numbers, r1=1.01 * r1_boundary)).real
    assert below * above < 0
    assert figures["grows_above"] == (1 if above > 0 else 0)

    # paper figures
    if values is PAPER:
        assert f0 == pytest.approx(12.815, abs=0.001)
        assert figures["f0_mhz"] == pytest.approx(12.815, abs=0.001)
        assert figures["r1_boundary_ohm"] == pytest.approx(3556.9, abs=0.1)


def test_no_boundary_refused():
    numbers = exact(NO_BOUNDARY)
    assert numbers[gm] * numbers[r2] * numbers[c2] < numbers[c1] + numbers[c2]
    with pytest.raises(AssertionError):
        boundary(numbers, r1)
    with pytest.raises(RuntimeError):
        equation(**NO_BOUNDARY)
