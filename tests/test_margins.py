import numpy as np
import pytest

from arasnap import margins
from arasnap.margins import SQRT2, butterfly_uv, noise_margins, write_margin
from arasnap.wm import write_margins

VDD = 1.0
U = np.linspace(-VDD / SQRT2, VDD / SQRT2, 1415)


def inverter(threshold, gain=1e4, high=VDD):
    """Piecewise-linear inverter: HIGH below the threshold, 0 above, falling with GAIN between."""
    return lambda x: float(np.clip(high / 2 - gain * (x - threshold), 0.0, high))


def largest_square(outer, inner):
    """Largest axis-aligned square in a lobe, searched in x-y without any rotation.

    The lobe's corner on the inner curve is (inner(t), t) for lobe 1, or (t, inner(t))
    for lobe 2 with the roles swapped; the opposite corner must stay inside the outer curve.
    """
    best = 0.0
    for t in np.linspace(0.0, VDD, 4001):
        low, high = 0.0, VDD
        for _ in range(50):
            side = (low + high) / 2
            if t + side <= outer(inner(t) + side):
                low = side
            else:
                high = side
        best = max(best, low)
    return best


# hold and read lobes

def test_step_inverters_give_their_squares():
    # lobe 1 spans x in [0, 0.4] and y in [0.45, 1]; lobe 2 x in [0.4, 1] and y in [0, 0.45]
    v_a, v_b = butterfly_uv(U, inverter(0.40), inverter(0.45))
    butterfly = noise_margins(U, v_a, v_b)
    assert butterfly.bistable
    assert butterfly.lobe1 == pytest.approx(0.40, abs=1e-3)
    assert butterfly.lobe2 == pytest.approx(0.45, abs=1e-3)
    assert butterfly.margin == pytest.approx(0.40, abs=1e-3)
    assert butterfly.lobe1_u < 0 < butterfly.lobe2_u


def test_soft_inverters_match_a_square_found_in_xy():
    inverter_a, inverter_b = inverter(0.42, gain=3.0), inverter(0.55, gain=5.0)
    v_a, v_b = butterfly_uv(U, inverter_a, inverter_b)
    butterfly = noise_margins(U, v_a, v_b)
    assert butterfly.lobe1 == pytest.approx(largest_square(inverter_a, inverter_b), abs=1e-3)
    assert butterfly.lobe2 == pytest.approx(largest_square(inverter_b, inverter_a), abs=1e-3)
    assert abs(butterfly.lobe1 - butterfly.lobe2) > 0.02


def test_lobes_in_both_orders():
    v_a, v_b = butterfly_uv(U, inverter(0.40), inverter(0.45))
    forward = noise_margins(U, v_a, v_b)

    # the inverters exchanged mirror the butterfly about x = y, which swaps the lobes
    w_a, w_b = butterfly_uv(U, inverter(0.45), inverter(0.40))
    swapped = noise_margins(U, w_a, w_b)
    assert swapped.lobe1 == pytest.approx(forward.lobe2, abs=1e-6)
    assert swapped.lobe2 == pytest.approx(forward.lobe1, abs=1e-6)
    assert swapped.margin == pytest.approx(forward.margin, abs=1e-6)

    # the same mirror made from the sampled curves
    mirrored = noise_margins(U, v_b[::-1], v_a[::-1])
    assert mirrored.lobe1 == pytest.approx(forward.lobe2, abs=1e-6)
    assert mirrored.lobe2 == pytest.approx(forward.lobe1, abs=1e-6)


def test_falling_sweep_reads_as_rising():
    v_a, v_b = butterfly_uv(U, inverter(0.40), inverter(0.45))
    forward = noise_margins(U, v_a, v_b)
    backward = noise_margins(U[::-1], v_a[::-1], v_b[::-1])
    assert (backward.lobe1, backward.lobe2) == pytest.approx((forward.lobe1, forward.lobe2))


def test_lost_state_reads_negative():
    # inverter A cannot pull Q above 0.2 V, so the Q = 1 state is gone
    v_a, v_b = butterfly_uv(U, inverter(0.40, high=0.2), inverter(0.50))
    butterfly = noise_margins(U, v_a, v_b)
    assert not butterfly.bistable
    assert butterfly.lobe1 == pytest.approx(-0.30, abs=1e-3)
    assert butterfly.lobe2 > 0


# garbled sweeps

@pytest.fixture
def sweep():
    return (U,) + butterfly_uv(U, inverter(0.40), inverter(0.45))


def test_truncated_sweep_fails(sweep):
    u, v_a, v_b = sweep
    keep = np.abs(u) < 0.3
    with pytest.raises(ValueError, match="truncated"):
        noise_margins(u[keep], v_a[keep], v_b[keep])


def test_one_sided_truncation_fails(sweep):
    u, v_a, v_b = sweep
    keep = u < 0.35
    with pytest.raises(ValueError, match="lobe 2 still open"):
        noise_margins(u[keep], v_a[keep], v_b[keep])


def test_non_monotonic_sweep_fails(sweep):
    u, v_a, v_b = (values.copy() for values in sweep)
    u[[100, 101]] = u[[101, 100]]
    with pytest.raises(ValueError, match="not monotonic"):
        noise_margins(u, v_a, v_b)


def test_nan_fails(sweep):
    u, v_a, v_b = sweep
    v_b = v_b.copy()
    v_b[500] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        noise_margins(u, v_a, v_b)


def test_empty_sweep_fails():
    with pytest.raises(ValueError, match="empty"):
        noise_margins([], [], [])


def test_mismatched_lengths_fail(sweep):
    u, v_a, v_b = sweep
    with pytest.raises(ValueError, match="lengths differ"):
        noise_margins(u, v_a[:-1], v_b)


def test_exchanged_storage_nodes_fail(sweep):
    # Q and QB exchanged in the file: vA = U + sqrt(2) QB and vB = sqrt(2) Q - U
    u, v_a, v_b = sweep
    q, qb = (v_a - u) / SQRT2, (v_b + u) / SQRT2
    with pytest.raises(ValueError, match="exchanged"):
        noise_margins(u, u + SQRT2 * qb, SQRT2 * q - u)


def test_flat_curves_fail():
    with pytest.raises(ValueError, match="never separate"):
        noise_margins(U, U, U)


# write

def write_curves(pull_a=VDD, pull_b=VDD):
    """Read butterfly at 0.5 V thresholds and the two writes, each pulling one node's high level down."""
    read = butterfly_uv(U, inverter(0.5), inverter(0.5))
    to_zero = butterfly_uv(U, inverter(0.4, high=pull_a), inverter(0.5))
    to_one = butterfly_uv(U, inverter(0.5), inverter(0.4, high=pull_b))
    return {"read": (U,) + read, "write_q0": (U,) + to_zero, "write_q1": (U,) + to_one}


def metastable(curves):
    return noise_margins(*curves["read"]).metastable_u


def test_write_margin_is_the_smallest_separation():
    # Q can rise no higher than 0.2 V against the write, and inverter B trips at 0.5 V
    curves = write_curves(pull_a=0.2, pull_b=0.2)
    result = write_margin(*curves["write_q0"], old_state=1, vdd=VDD, metastable_u=metastable(curves))
    assert result.written
    assert result.margin == pytest.approx(0.30, abs=1e-3)


def test_failed_write_reads_negative():
    # Q stays at 0.7 V, above B's 0.5 V trip, so the old lobe is 0.2 V tall and 0.4 V wide
    curves = write_curves(pull_a=0.7, pull_b=0.2)
    result = write_margin(*curves["write_q0"], old_state=1, vdd=VDD, metastable_u=metastable(curves))
    assert not result.written
    assert result.margin == pytest.approx(-0.20, abs=1e-3)


def test_smaller_write_direction_counts_both_ways():
    to_zero, to_one = write_margins(write_curves(pull_a=0.2, pull_b=0.35), VDD)
    assert (to_zero.margin, to_one.margin) == pytest.approx((0.30, 0.15), abs=1e-3)

    to_zero, to_one = write_margins(write_curves(pull_a=0.35, pull_b=0.2), VDD)
    assert (to_zero.margin, to_one.margin) == pytest.approx((0.15, 0.30), abs=1e-3)


def test_write_sweep_short_of_the_corner_fails():
    curves = write_curves(pull_a=0.2, pull_b=0.2)
    u, v_a, v_b = curves["write_q0"]
    keep = u > -0.5
    with pytest.raises(ValueError, match="truncated"):
        write_margin(u[keep], v_a[keep], v_b[keep], old_state=1, vdd=VDD, metastable_u=metastable(curves))


def test_write_needs_a_known_old_state():
    curves = write_curves(pull_a=0.2, pull_b=0.2)
    with pytest.raises(ValueError, match="old state"):
        write_margin(*curves["write_q0"], old_state=2, vdd=VDD, metastable_u=0.0)


def test_touching_threshold_is_small():
    assert margins.TOUCH_V <= 1e-3
