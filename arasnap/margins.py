"""Static noise and write margins of a 6T cell in Seevinck's rotated coordinates.

The butterfly is drawn in the plane x = V(QB), y = V(Q). Inverter A drives Q from QB,
y = FA(x), and inverter B drives QB from Q, x = FB(y). The plane is turned by 45 degrees,

    x = (u + v) / sqrt(2),    y = (v - u) / sqrt(2),

so each curve becomes a function of u. A line of constant u runs along the diagonal of a
square whose sides are parallel to x and y, and the largest square that fits in a lobe has
the diagonal d = |vA - vB| at the peak, so its side is d / sqrt(2).

The lobe at u below the metastable crossing is the cell holding Q = 1 (lobe 1, vA > vB);
the lobe above it holds Q = 0 (lobe 2, vA < vB).
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

SQRT2 = np.sqrt(2.0)

# differences below this are taken as touching curves, so solver noise makes no crossing
TOUCH_V = 1e-4


@dataclass
class Butterfly:
    lobe1: float
    lobe2: float
    lobe1_u: float
    lobe2_u: float
    metastable_u: float
    bistable: bool

    @property
    def margin(self):
        return min(self.lobe1, self.lobe2)


@dataclass
class WriteMargin:
    margin: float
    written: bool
    at_u: float


def butterfly_uv(u, inverter_a, inverter_b):
    """vA(u) and vB(u) of two transfer functions, solved as a Seevinck bench does.

    vA = u + sqrt(2) FA((u + vA) / sqrt(2))  and  vB = -u + sqrt(2) FB((vB - u) / sqrt(2)).
    Each has one root for a falling F, bracketed well outside the rails.
    """
    u = np.asarray(u, dtype=float)
    span = 10.0 * (np.max(np.abs(u)) + 10.0)

    def solve(residual):
        return np.array([brentq(residual, -span, span, args=(point,), xtol=1e-12) for point in u])

    v_a = solve(lambda v, point: v - point - SQRT2 * inverter_a((point + v) / SQRT2))
    v_b = solve(lambda v, point: v + point - SQRT2 * inverter_b((v - point) / SQRT2))
    return v_a, v_b


def _checked(u, v_a, v_b):
    arrays = [np.asarray(values, dtype=float).ravel() for values in (u, v_a, v_b)]
    u, v_a, v_b = arrays
    if u.size == 0:
        raise ValueError("empty sweep: no U points")
    if not (u.size == v_a.size == v_b.size):
        raise ValueError(f"sweep lengths differ: U {u.size}, vA {v_a.size}, vB {v_b.size}")
    if u.size < 5:
        raise ValueError(f"sweep too short: {u.size} U points")
    for name, values in (("U", u), ("vA", v_a), ("vB", v_b)):
        if not np.all(np.isfinite(values)):
            raise ValueError(f"sweep holds NaN or infinite values in {name}")
    step = np.diff(u)
    if np.all(step < 0):
        u, v_a, v_b = u[::-1], v_a[::-1], v_b[::-1]
    elif not np.all(step > 0):
        raise ValueError("sweep is not monotonic in U")
    return u, v_a, v_b


def _signs(difference):
    """Signs of the difference, with touching points taking the sign before them."""
    sign = np.sign(np.where(np.abs(difference) < TOUCH_V, 0.0, difference))
    known = np.flatnonzero(sign)
    if known.size == 0:
        return sign
    filled = sign.copy()
    filled[:known[0]] = sign[known[0]]
    for index in range(known[0] + 1, sign.size):
        if filled[index] == 0:
            filled[index] = filled[index - 1]
    return filled


def _down_crossings(u, difference):
    """U of every crossing where vA - vB falls through zero, by linear interpolation."""
    sign = _signs(difference)
    crossings = []
    for index in np.flatnonzero((sign[:-1] > 0) & (sign[1:] < 0)):
        u0, u1 = u[index], u[index + 1]
        d0, d1 = difference[index], difference[index + 1]
        crossings.append(u0 + (u1 - u0) * d0 / (d0 - d1) if d0 != d1 else u0)
    return crossings


def _climb(gap):
    """Index of the peak reached by climbing GAP from its stable crossing toward index 0."""
    positive = np.flatnonzero(gap > TOUCH_V)
    if positive.size == 0:
        raise ValueError("no lobe left between the curves")
    best = positive[-1]
    for index in range(best, -1, -1):
        if gap[index] >= gap[best]:
            best = index
        elif gap[index] < gap[best] - TOUCH_V:
            break
    return best


def _end_tolerance(peak):
    return max(2e-3, 0.05 * abs(peak))


def noise_margins(u, v_a, v_b):
    """Both lobes of a hold or read butterfly, in volts.

    A bistable cell gives two positive lobes. A cell that has lost a state has no
    metastable crossing; its lost lobe is reported as minus the narrowest gap left
    where the lobe was, and the kept state as the peak of its open region.
    """
    u, v_a, v_b = _checked(u, v_a, v_b)
    difference = v_a - v_b
    if np.max(np.abs(difference)) < TOUCH_V:
        raise ValueError("the two curves never separate")

    crossings = _down_crossings(u, difference)
    if len(crossings) > 1:
        raise ValueError(f"curves cross falling {len(crossings)} times: not one butterfly")

    if crossings:
        left = np.flatnonzero(u < crossings[0])
        right = np.flatnonzero(u >= crossings[0])
        peak1 = left[np.argmax(difference[left])]
        peak2 = right[np.argmax(-difference[right])]
        lobe1 = difference[peak1] / SQRT2
        lobe2 = -difference[peak2] / SQRT2
        metastable = crossings[0]
        bistable = True
    else:
        # one state left: its lobe is open toward the lost one, so climb from its stable
        # crossing to its peak and take the narrowest gap beyond as the lost lobe
        kept_q0 = np.min(difference) < -np.max(difference)
        gap = -difference if kept_q0 else difference[::-1]
        peak = _climb(gap)
        neck = int(np.argmin(gap[:peak + 1]))
        kept = gap[peak] / SQRT2
        lost = -gap[neck] / SQRT2
        if kept_q0:
            lobe1, lobe2, peak1, peak2 = lost, kept, neck, peak
        else:
            last = u.size - 1
            lobe1, lobe2, peak1, peak2 = kept, lost, last - peak, last - neck
        metastable = np.nan
        bistable = False

    # each lobe must close before the sweep ends, or the sweep has cut it off
    if difference[0] > _end_tolerance(lobe1 * SQRT2):
        raise ValueError(
            f"sweep truncated: lobe 1 still open at U = {u[0]:.4f} V ({difference[0] * 1e3:.1f} mV)")
    if -difference[-1] > _end_tolerance(lobe2 * SQRT2):
        raise ValueError(
            f"sweep truncated: lobe 2 still open at U = {u[-1]:.4f} V ({-difference[-1] * 1e3:.1f} mV)")

    # U spans sqrt(2) VDD, and no square between the rails is wider than VDD
    supply = (u[-1] - u[0]) / SQRT2
    if max(abs(lobe1), abs(lobe2)) > supply + TOUCH_V:
        raise ValueError(
            f"lobes of {lobe1:.3f} and {lobe2:.3f} V exceed the {supply:.3f} V supply: "
            "Q and QB are exchanged")

    return Butterfly(float(lobe1), float(lobe2), float(u[peak1]), float(u[peak2]),
                     float(metastable), bistable)


def write_margin(u, v_a, v_b, old_state, vdd, metastable_u):
    """Write margin of one write direction, in volts.

    OLD_STATE is the value of Q that the write must overturn (1 when writing Q to 0).
    METASTABLE_U is the metastable crossing of the read butterfly of the same cell, so the
    old lobe spans the U from the old state's end of the sweep to it.

    A write that succeeds leaves no crossing in that span, and its margin is the smallest
    diagonal between the curves there, divided by sqrt(2): positive. A narrowing of the gap
    just past the metastable point is not counted. A write that fails leaves the old lobe
    standing, and its margin is minus that lobe's size: negative, or zero at the edge.
    """
    u, v_a, v_b = _checked(u, v_a, v_b)
    if old_state not in (0, 1):
        raise ValueError(f"old state must be 0 or 1, not {old_state!r}")
    corner = vdd / SQRT2
    if u[0] > -corner + 1e-3 or u[-1] < corner - 1e-3:
        raise ValueError(
            f"sweep truncated: U covers {u[0]:.4f} to {u[-1]:.4f} V, the cell needs "
            f"{-corner:.4f} to {corner:.4f} V")
    if not u[0] < metastable_u < u[-1]:
        raise ValueError(f"metastable point U = {metastable_u:.4f} V lies outside the sweep")

    # the span of the old lobe, with the sign of a successful write taken positive
    if old_state == 1:
        span = u <= metastable_u
        separation = -(v_a - v_b)
    else:
        span = u >= metastable_u
        separation = v_a - v_b

    crossings = _down_crossings(u, v_a - v_b)
    if crossings:
        butterfly = noise_margins(u, v_a, v_b)
        lobe = butterfly.lobe1 if old_state == 1 else butterfly.lobe2
        return WriteMargin(-float(lobe), False, float(crossings[0]))

    # a cell stuck in the old state has the old sign over the whole span, with no crossing
    neck = int(np.argmin(np.where(span, separation, np.inf)))
    margin = float(separation[neck] / SQRT2)
    return WriteMargin(margin, margin > 0, float(u[neck]))
