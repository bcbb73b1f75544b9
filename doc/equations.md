# Equation core

The equation core is the part of apasizer that turns component values into the oscillator's
characteristic equation, its start-up boundary and the frequency it will run at. Every later sizing
step rests on it. It lives in lib/apasizer/equation.tcl and is run as `bin/apasizer equation`.

## The circuit

The oscillator is the single-VDIBA voltage-mode oscillator of "VDIBA-Based Fractional-Order
Oscillator Design" (Section II.B). The figure with the circuit did not survive in our copy of the
paper. During planning the connection was recovered by trying every placement of R1, R2, C1 and C2
around an ideal VDIBA and keeping the one whose determinant equals the paper's (2). Exactly one
placement matches.

| Element | Connects |
|---|---|
| OTA, gm | V+ = `a`, V- = `vmid`, current gm V(a) out of `z` into node `z` |
| inverting buffer | `out` = -beta V(`z`), through its output resistance Ro |
| R1 | `out` to `a` |
| C1 | `a` to ground |
| C2 | `z` to `a` |
| R2 | `z` to ground |

In the small-signal picture `vmid` and every "ground" are AC grounds. The single-supply version
returns R2 to `zref` and C1 to `vss` (see the architecture notes), which changes nothing here.

## The ideal equation and the paper's check

With an ideal VDIBA (beta = 1, no Ro, no output conductance, no parasitics) the paper gives

    (2)  s^2 R1 R2 C1 C2 + s (R1 C1 + R1 C2 + 2 R2 C2 - gm R1 R2 C2) + gm R2 + 1 = 0
    (4)  w0 = sqrt((1 + gm R2) / (R1 R2 C1 C2))

At the paper's values (C1 = C2 = 4.7 pF, R1 = 4.3 kOhm, R2 = 56 kOhm, gm = 598 uA/V) the tool prints
f0 = 12.815 MHz, as the paper says. The command was

    bin/apasizer equation --c1 4.7p --c2 4.7p --r1 4.3k --r2 56k --gm 598u

## The start-up boundary, and why (3) is printed the wrong way round

The outer coefficients of (2) are positive, so the roots cross into the right half plane exactly
when the middle coefficient turns negative. That coefficient is linear in R1:

    a1 = 2 R2 C2 + R1 (C1 + C2 - gm R2 C2)

At R1 = 0 it is 2 R2 C2 > 0, so the circuit is stable for small R1. When gm R2 C2 > C1 + C2 the slope
is negative and a1 crosses zero at

    R1* = 2 R2 C2 / (gm R2 C2 - C1 - C2)

and the oscillation grows for R1 above R1*. The paper's (3) prints R1 <= R1*, which is the opposite
sense. The paper's own example shows it: R1* is 3556.9 Ohm at its values, the paper uses 4.3 kOhm
and reports an oscillation. If gm R2 C2 <= C1 + C2 no R1 starts the oscillation, and the tool stops
with exit status 1.

The tool does not take the direction from this argument. It finds the boundary numerically and then
reads the growth side from the real part of the dominant root pair at 0.99 and 1.01 of it. The paper
example gives `r1_boundary_ohm = 3556.91`, `grows_above = 1` and `paper_co_agrees = 0`, the last
being the tool's note that (3) as printed does not match.

## The non-ideal equation

A real VDIBA adds a buffer gain beta below one, a buffer output resistance Ro in series with R1, an
OTA output conductance go at `z`, and parasitic capacitance at `a` (Ca, which adds to C1), at `z`
(Cz) and at `out` (Cw, including the 0.2 pF load). The buffer is modelled as a source -beta V(z)
behind Ro.

The sizing fits four more small terms from an AC run of the transistor circuit. They default to
zero, and a values dict may leave them out.

| Term | Unit | Meaning |
|---|---|---|
| tau | s | delay of the OTA's transconductance, gm(s) = gm (1 - s tau) |
| Cm | F | capacitance from `z` to `out` (M5's gate-drain) |
| gao | S | current drawn from `out` per volt at `a` (through `vmid` and `vg6`) |
| gzo | S | current drawn from `z` per volt at `out` |

gao and gzo carry the sign of the fitted admittances y_outa and y_zout, which are the currents the
probe sources deliver into the circuit. A positive gao therefore takes current out of node `out`,
like a conductance would. The fit can also return a negative Cw, because a source follower's output
looks inductive, so tau, gao, gzo and Cw may take either sign.

We do not expand this by hand. The tool writes the nodal matrix of `z`, `a` and `out` with
polynomials in s as entries and takes its determinant. Each row is a node's current sum, scaled so
that an ideal buffer (Ro = 0) stays finite:

| Row | V(z) | V(a) | V(out) |
|---|---|---|---|
| `z`, times R2 | 1 + go R2 + s R2 (C2 + Cz + Cm) | -R2 (gm (1 - s tau) + s C2) | R2 (gzo - s Cm) |
| `a`, times R1 | -s R1 C2 | 1 + s R1 (C1 + Ca + C2) | -1 |
| `out`, times Ro | beta - s Ro Cm | Ro gao - Ro/R1 | 1 + Ro/R1 + s Ro (Cw + Cm) |

The determinant is a0 + a1 s + a2 s^2 + a3 s^3 with

    a0 = (1 + go R2)(1 + Ro gao) + beta R2 (gm - gzo)

which is 1 + go R2 + beta gm R2 without the fitted terms. The cubic term is

    a3 = R1 R2 Ro [(Cw + Cm)((C2 + Cz + Cm)(C1 + Ca + C2) - C2^2 + gm tau C2) - Cm^2 (C1 + Ca + C2)]

so the equation is second order unless Ro is there with Cw or Cm. With beta = 1 and the other terms zero the determinant is (2) term by term. Without Cw it
is the second-order form of the architecture notes, with R1 + Ro in place of R1.

The fitted terms are small but not negligible. At C1 = 0.82 pF, C2 = 4.9 pF, R1 = 8.3 kOhm,
R2 = 62.6 kOhm, beta = 0.955, Ro = 472 Ohm, go = 5.2 uS, Ca = 0.24 pF and Cz = 0.11 pF, the terms
tau = 1.1 ns, Cm = 40 fF, gao = -40 uS, gzo = 3.5 uS and Cw = -10 fF move gm* from 251.18 to
241.13 uA/V and the running frequency from 11.352 to 9.718 MHz. Most of the frequency shift is the
delay, which alone gives 10.140 MHz.

For the cubic the circuit is stable when every coefficient is positive and a2 a1 - a3 a0 > 0
(Routh-Hurwitz). The boundary is where a2 a1 - a3 a0 changes sign while the coefficients stay
positive. A crossing where a0 or a2 changes sign instead is refused, because it is a real root
moving, not an oscillation starting.

A negative a3 comes from an inductive buffer output, where Cw + Cm is negative or too small to
outweigh the Cm^2 term. With a0 > 0 the cubic then has a real root in the right
half plane, because the product of the roots is -a0/a3. That root belongs to the inductive fit and
lies where the fit no longer holds, so it is ignored when it is real and more than 10 times the size
of the next largest root (`far_root`). The circuit is then judged by the other two roots alone. A
nearer real root keeps the coefficient rule, which calls the circuit unstable. For example, the
cubic with roots -1 +- 2j and +100 is stable, and the one with roots -1 +- 2j and +5 is not.

## The running frequency

Equation (4) is the small-signal frequency at the bias gm, but a running oscillator does not stay
there. Its amplitude grows until the OTA's large-signal gm has compressed to the boundary value gm*,
and it then runs at the frequency of the root pair on the imaginary axis at gm*. For the cubic that
pair sits at w^2 = a0/a2 = a1/a3, and for the second-order form at w^2 = a0(gm*)/a2.

At the paper's values gm* is 500.83 uA/V (a margin of 1.194) and the running frequency is
11.761 MHz, against 12.815 MHz from (4). This is the frequency the sizing aims at. An ideal
tanh-limited transient at the same values runs at 11.695 MHz, 0.56% under it (see the
cross-checks below). The bias gm sets the margin gm/gm* and the amplitude, but hardly the frequency.

## The command

    bin/apasizer equation --c1 C --c2 C --r1 R --r2 R --gm GM [--beta B --ro R --go G --ca C --cz C --cw C
        --tau T --cm C --gao G --gzo G]

Values take the SPICE suffixes f, p, n, u, m, k, meg and g in either case (`1m` is milli, `1meg` is
mega). A trailing unit such as `4.7pF` is refused rather than read the SPICE way, where the F would
silently be femto. c1, c2, r1, r2, gm and beta must be positive. ro, go, ca, cz and cm default to 0
and may be zero but not negative. cw, tau, gao and gzo default to 0 and may take either sign. beta
defaults to 1.

| Figure | Meaning |
|---|---|
| `a0` to `a3` | coefficients of the characteristic polynomial at the given values, a0 = 1 + go R2 + beta gm R2 |
| `f0_mhz` | (4) at the given values |
| `r1_boundary_ohm` | R1 at which the stability changes, every other value as given |
| `grows_above` | 1 when the oscillation grows for R1 above the boundary |
| `gm_boundary_us` | gm* in uA/V at the given R1 |
| `margin` | gm / gm* |
| `f_running_mhz` | frequency of the root pair on the imaginary axis at gm* |
| `paper_co_agrees` | 1 when the printed inequality (3) has the sense the tool found |

| Exit status | Cause |
|---|---|
| 0 | every figure printed |
| 1 | the circuit has no single boundary in R1 or gm, or the oscillation does not grow above gm* |
| 2 | a garbled, missing, zero or negative value, an unknown or repeated option, or no command |

## How it is computed

The boundaries are found by a scan of 181 log-spaced points (R1 from 1 Ohm to 1 GOhm, gm from 1 nS
to 1 S) for a change of stability, followed by 100 bisection steps on the geometric mean. No change,
or more than one, is an error. The roots come from scaling s by sqrt(a0/a2), because the raw
coefficients span some forty decades, then 200 bisection steps for the cubic's real root inside the
Cauchy bound, and deflation to a quadratic from whichever end keeps it accurate. The dominant pair
is the complex pair with the greatest real part.

## Cross-checks

`make test` runs these after the tcltest file tests/equation.test:

| Test | What it compares |
|---|---|
| tests/python/test_equation_sympy.py | sympy builds the nodal determinant from the node currents on its own, and its coefficients, R1*, gm*, running frequency and growth side match the tool at the paper's values, at a second ideal set with C1 = 1 pF and C2 = 6 pF, and at that set with every non-ideal term set |
| tests/python/test_equation_fitted.py | sympy stamps every element, the four fitted terms included, into the admittance matrix, and its determinant with the rows scaled by R2, R1 and Ro matches the tool's four coefficients within 1e-9 at three sets with unequal values and signed terms. A numpy solve of the complex nodal equations on the imaginary axis (det Y(jw) is linear in gm, so gm* is where -A(jw)/B(jw) turns real) matches gm* and the running frequency within 1e-6, a negative Cw alone included |
| tests/python/test_ideal_transient.py | an ngspice transient of the ideal VDIBA (tanh-limited current source and ideal inverting buffer, tests/cases/ideal_vdiba.sp) at the paper's values must run within 1% of `f_running_mhz`. At 0.97 and 1.03 of R1*, from a 10 mV kick on `a`, it must decay on one side and grow on the side `grows_above` names. A dead circuit must give no frequency. |
| tests/equation.test | R1* and gm* against their closed forms, the running frequency against the second-order closed form, the cubic's pair against sqrt(a0/a2), and the matrix against (2) and against the hand-expanded second-order form |

The transient figures below come from `make test` and are read from the run logs in
build/runs/pytest_transient_*/run.log. The hand figures take the envelope's rate from the ideal
second-order roots, -a1/(2 a2), over the 2 us between the windows.

| Run | Transient | Equation core or hand |
|---|---|---|
| paper's values, settled frequency (20 periods from 6 us) | 11.695 MHz | `f_running_mhz` 11.761, (4) 12.815 |
| R1 = 0.97 R1*, late over early peak of V(a) | 0.0249 | 0.0247 |
| R1 = 1.03 R1*, late over early peak of V(a) | 33.6 | 32.6 |

The transient runs 0.56% under the running frequency, close to the 11.70 MHz of the review's ideal
transient. We put the offset down to the tanh's harmonics, which the equation leaves out.
