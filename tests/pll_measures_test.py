#!/usr/bin/env python3
import contextlib
import io
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import pll  # noqa: E402

FREF = pll.FREF
WINDOW = pll.SPE_CYCLES
SPUR = {"spur_dbc": -60.0, "spur_period_dbc": -61.0, "spur_vctrl_dbc": -60.0, "power_ten_mw": 2.5}
failures = []


def check(name, condition, detail=""):
    print(("ok   " if condition else "FAIL ") + name + (f" ({detail})" if detail else ""))
    if not condition:
        failures.append(name)


def quiet(function, *args):
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        return function(*args)


def dies(function, *args):
    try:
        quiet(function, *args)
    except SystemExit as stop:
        return stop.code not in (0, None)
    return False


def tail(cycles, settled_ps, start_ps, tau_cycles):
    """Per-cycle phase errors (s) that settle exponentially to settled_ps."""
    k = np.arange(cycles)
    return (settled_ps + (start_ps - settled_ps) * np.exp(-k / tau_cycles)) * 1e-12


# EXPONENTIAL TAIL OF KNOWN ASYMPTOTE
# A tail that decays by r across one window leaves r / (1 - r) times the windows' difference in the
# later one, so the figure lies within that of the asymptote, and within three times the tolerance for
# the filter's slowest time constant (35 cycles).
settled, start, tau = -12.0, 180.0, 23.0
r = np.exp(-WINDOW / tau)
for cycles, agree in ((40, False), (60, False), (pll.aligned_length(tau), True), (300, True)):
    fig = quiet(pll.agreed_error, tail(cycles, settled, start, tau), "tail")
    bound = abs(fig["spe_change_ps"]) * r / (1 - r) + 1e-9
    check(f"tail of {cycles} cycles {'agrees' if agree else 'is withheld'}", ("spe_ps" in fig) == agree,
          f"change {fig['spe_change_ps']:+.3f} ps")
    if agree:
        error = fig["spe_signed_ps"] - settled
        check(f"tail of {cycles} cycles lies within r / (1 - r) of the asymptote", abs(error) <= bound,
              f"{fig['spe_signed_ps']:.4f} ps against {settled} ps, bound {bound:.4f} ps")
        check(f"tail of {cycles} cycles within 3 tolerances", abs(error) <= 3 * pll.SPE_AGREE_PS)
        check(f"tail of {cycles} cycles: spe_ps is the size of the signed figure",
              fig["spe_ps"] == abs(fig["spe_signed_ps"]))

sized = pll.aligned_length(tau)
check("the sized run leaves SETTLE_TAUS time constants before the judged cycles",
      sized - pll.FIGURE_CYCLES >= pll.SETTLE_TAUS * tau and sized >= pll.LOCKED_CYCLES, f"{sized} cycles")
fig = quiet(pll.agreed_error, tail(sized, settled, start, tau), "tail")
left = (start - settled) * np.exp(-(sized - pll.FIGURE_CYCLES) / tau)
check("the sized run's figure carries at most the tail left after SETTLE_TAUS",
      abs(fig["spe_signed_ps"] - settled) <= left, f"{fig['spe_signed_ps'] - settled:.4f} ps, {left:.4f} ps left")

# UNEQUAL WINDOWS, BOTH ORDERS
for first, second in ((-30.0, -20.0), (-20.0, -30.0), (8.0, 14.0), (14.0, 8.0)):
    err = np.r_[np.full(WINDOW, first), np.full(WINDOW, second)] * 1e-12
    fig = quiet(pll.agreed_error, err, "windows")
    check(f"windows {first:+g} then {second:+g} ps are withheld", "spe_ps" not in fig and fig["spe_agree"] == 0)
    check(f"windows {first:+g} then {second:+g} ps: change", abs(fig["spe_change_ps"] - (second - first)) < 1e-9,
          f"{fig['spe_change_ps']:+.3f} ps")
for first, second in ((-20.0, -16.0), (-16.0, -20.0)):
    err = np.r_[np.full(WINDOW, first), np.full(WINDOW, second)] * 1e-12
    fig = quiet(pll.agreed_error, err, "windows")
    check(f"windows {first:+g} then {second:+g} ps agree on the later one",
          abs(fig.get("spe_signed_ps", np.inf) - second) < 1e-9)

# only the last two windows count
err = np.r_[np.full(30, 400.0), np.full(WINDOW, -7.0), np.full(WINDOW, -9.0)] * 1e-12
fig = quiet(pll.agreed_error, err, "windows")
check("earlier cycles do not count",
      abs(fig.get("spe_signed_ps", np.inf) + 9.0) < 1e-9 and abs(fig["spe_earlier_ps"] + 7.0) < 1e-9)

# SIGN AND SCALE
# A figure twice too large or of the wrong sign must fail here.
for value in (-37.5, 37.5, 0.25):
    fig = quiet(pll.agreed_error, np.full(2 * WINDOW, value * 1e-12), "constant")
    check(f"constant {value:+g} ps: signed figure", abs(fig["spe_signed_ps"] - value) < 1e-9,
          f"{fig['spe_signed_ps']:+.6f} ps")
    check(f"constant {value:+g} ps: size", abs(fig["spe_ps"] - abs(value)) < 1e-9)
    check(f"constant {value:+g} ps: windows", abs(fig["spe_earlier_ps"] - value) < 1e-9 and
          abs(fig["spe_later_ps"] - value) < 1e-9)
fig = quiet(pll.agreed_error, np.r_[np.full(WINDOW, 10.0), np.full(WINDOW, -10.0)] * 1e-12, "flip")
check("a sign flip between the windows is withheld", "spe_ps" not in fig and abs(fig["spe_change_ps"] + 20) < 1e-9)

# MISSING, SHORT OR GARBLED INPUT
check("no cycles die", dies(pll.agreed_error, [], "empty"))
check("19 cycles die", dies(pll.agreed_error, np.zeros(2 * WINDOW - 1), "short"))
check("a NaN in the windows dies", dies(pll.agreed_error, np.r_[np.zeros(2 * WINDOW - 1), np.nan], "nan"))
check("an infinite error dies", dies(pll.agreed_error, np.r_[np.inf, np.zeros(2 * WINDOW - 1)], "inf"))
check("text dies", dies(pll.agreed_error, ["1e-12"] * WINDOW + ["late"] * WINDOW, "text"))
check("None dies", dies(pll.agreed_error, None, "none"))
check("a table dies", dies(pll.agreed_error, np.zeros((2 * WINDOW, 2)), "table"))

# SPUR AND POWER WITH THE STATIC PHASE ERROR
settled_fig = quiet(pll.agreed_error, np.full(2 * WINDOW, -5e-12), "settled")
moving_fig = quiet(pll.agreed_error, tail(60, settled, start, tau), "moving")
kept = quiet(pll.with_error, settled_fig, SPUR, "settled")
check("spur and power kept with an agreed figure", kept == SPUR)
out = io.StringIO()
with contextlib.redirect_stdout(out):
    dropped = pll.with_error(moving_fig, SPUR, "moving")
check("spur and power withheld with the figure", dropped == {} and "withheld" in out.getvalue())
check("every reading named when withheld", all(key in out.getvalue() for key in SPUR))
locked_out = dict(settled_fig)
locked_out.pop("spe_ps")
check("spur and power withheld where lock drops the figure", quiet(pll.with_error, locked_out, SPUR, "x") == {})

# LOOP MATRIX
# The eigenvalues are the roots of the third-order loop's characteristic polynomial.
params = {"r1_ohm": [11.3e3], "c1_f": [63e-12], "c2_f": [2.7e-12], "pfd_charge_slope": [1.0],
          "icp_up_a": [15e-6] * 16, "icp_dn_a": [15e-6] * 16}
kvco, n = 500e6, pll.N_DIV
r1, c1, c2, icp = 11.3e3, 63e-12, 2.7e-12, 15e-6
roots = np.roots([n * c1 * c2 * r1, n * (c1 + c2), icp * kvco * r1 * c1, icp * kvco])
taus = pll.time_constants(pll.loop_matrix(params, kvco, 6))
check("time constants from the characteristic polynomial",
      np.allclose(sorted(taus), sorted(-FREF / roots.real), rtol=1e-9), ", ".join(f"{x:.3f}" for x in taus))
matrix = pll.loop_matrix(params, kvco, 6)
share = pll.offset_left(matrix, [0, 1e6])
check("a start offset is whole at the start and gone at the end", abs(share[0] - 1) < 1e-12 and abs(share[1]) < 1e-9)

# The response follows the state equations: a step of one cycle by the matrix exponential's series.
state = np.array([100e-12, 0.5e-3, 0.6e-3])
step = np.eye(3)
term = np.eye(3)
for k in range(1, 40):
    term = term @ matrix / FREF / k
    step = step + term
check("loop response over one cycle", np.allclose(pll.loop_response(matrix, state, [1])[:, 0], step @ state,
                                                  rtol=1e-9, atol=1e-18))
late = pll.loop_response(matrix, [0, 1e-3, 1e-3], np.arange(1, 400))
check("a vctrl above the lock point pulls the divider early", late[0][0] < 0)
check("a late divider charges the filter", pll.loop_response(matrix, [100e-12, 0, 0], [1])[2, 0] > 0)

if failures:
    print(f"{len(failures)} failed: {', '.join(failures)}")
    sys.exit(1)
print("all passed")
