# transient of the ideal VDIBA oscillator against bin/apasizer equation
import re
from pathlib import Path

import pytest

from conftest import equation, ngspice, parse_figures

TEMPLATE = Path(__file__).resolve().parents[1] / "cases" / "ideal_vdiba.sp"
PREFIX = "pytest_transient_"
PAPER = dict(c1="4.7p", c2="4.7p", r1="4.3k", r2="56k", gm="598u")
EARLY = ("0.5u", "1u")
LATE = ("2.5u", "3u")


class NoOscillation(Exception):
    pass


def deck(**values):
    text = TEMPLATE.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise KeyError(f"{TEMPLATE.name} has {count} .param lines for {name}")
    return text


def settled_frequency(figures):
    """MHz over the settled rising crossings of V(out), or NoOscillation when the run found none"""
    for name in ("rising_crossings", "out_swing"):
        if name not in figures:
            raise KeyError(f"the run printed no {name}")
    if "freq_mhz" not in figures:
        raise NoOscillation(f"no settled oscillation: {figures['rising_crossings']:.0f} rising "
                            f"crossings, V(out) swing {figures['out_swing']:.3g} V")
    return figures["freq_mhz"]


def test_running_frequency():
    tool = equation(**PAPER)

    # I0 only sets the scale of the tanh: with every voltage scaled by k and I0 by k the
    # equations are the same, so the frequency does not depend on it
    figures = ngspice(PREFIX + "frequency", deck(**PAPER, i0="100u"))
    measured = settled_frequency(figures)

    running = tool["f_running_mhz"]
    ideal = tool["f0_mhz"]
    message = f"transient {measured:.4f} MHz, f_running {running:.4f} MHz, f0 {ideal:.4f} MHz"
    assert abs(measured / running - 1) < 0.01, message
    assert abs(measured / ideal - 1) > 0.05, message


@pytest.mark.parametrize("factor", [0.97, 1.03])
def test_boundary_side(factor):
    tool = equation(**PAPER)
    r1 = factor * tool["r1_boundary_ohm"]
    grows = (factor > 1) == (tool["grows_above"] == 1)

    # Near the boundary the envelope time constant is about 0.5 us, so the 2 us between the
    # windows gives a factor of roughly 30 either way. I0 = 100 mA keeps gm*V(a)/I0 near 0.01
    # at the largest late peak (about 2 V), so the tanh takes well under 0.1 % off gm.
    values = dict(PAPER, r1=repr(r1), i0="100m", tstop=LATE[1], early_start=EARLY[0],
                  early_end=EARLY[1], late_start=LATE[0], late_end=LATE[1])
    figures = ngspice(PREFIX + f"boundary_{factor}", deck(**values))

    early = figures["early_peak"]
    late = figures["late_peak"]
    ratio = late / early
    message = (f"R1 = {r1:.1f} ohm ({factor} of {tool['r1_boundary_ohm']:.1f}), "
               f"grows_above = {tool['grows_above']:.0f}, peak |V(a)| {early:.4g} V in "
               f"{EARLY[0]}-{EARLY[1]} and {late:.4g} V in {LATE[0]}-{LATE[1]}, ratio {ratio:.4g}")
    if grows:
        assert ratio > 2, message
    else:
        assert ratio < 0.5, message


def test_ro_step_change():
    # DR3: a supply step moves the frequency through Ro. A 17% rise in Ro, the size that DR3
    # saw for a 100 mV step with the paper's buffer, is run. R1 is cut by the lower Ro so that
    # R1 + Ro is the paper's R1 and the tanh limits the swing about as it does there.
    low, high = 1500.0, 1755.0
    values = dict(PAPER, r1="2.8k")
    predicted = [equation(**values, ro=ro)["f_running_mhz"] for ro in (low, high)]
    measured = [settled_frequency(ngspice(PREFIX + f"ro_{ro:.0f}", deck(**values, ro=repr(ro))))
                for ro in (low, high)]
    change_predicted = 100 * (predicted[1] / predicted[0] - 1)
    change_measured = 100 * (measured[1] / measured[0] - 1)
    message = (f"Ro {low:.0f} to {high:.0f} ohm: the equation core {predicted[0]:.4f} to "
               f"{predicted[1]:.4f} MHz ({change_predicted:+.3f}%), the transient "
               f"{measured[0]:.4f} to {measured[1]:.4f} MHz ({change_measured:+.3f}%)")
    print(message)
    assert change_predicted < -1, message
    assert abs(change_measured / change_predicted - 1) < 0.1, message


@pytest.mark.parametrize("name, values", [("gm0", dict(gm="0")), ("r1_2k", dict(r1="2k"))],
                         ids=["gm0", "r1_2k"])
def test_dead_circuit_gives_no_frequency(name, values):
    # With R1 = 2k the decaying ringing still crosses zero after tsettle, far below any real
    # swing, so here only the swing floor keeps a frequency from being reported
    figures = ngspice(PREFIX + f"dead_{name}", deck(**dict(PAPER, **values)))
    with pytest.raises(NoOscillation):
        settled_frequency(figures)


def test_missing_figures_raise():
    with pytest.raises(KeyError):
        settled_frequency({"out_swing": 0.5, "freq_mhz": 11.7})
    with pytest.raises(KeyError):
        settled_frequency({"rising_crossings": 36.0, "freq_mhz": 11.7})


def test_garbled_log_line_raises():
    with pytest.raises(ValueError):
        parse_figures("freq_mhz = 1.1695e+01\nout_swing = nan\n")
    with pytest.raises(ValueError):
        parse_figures("freq_mhz = eleven\n")
