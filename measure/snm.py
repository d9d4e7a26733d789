"""Read static noise margin from a butterfly"""
import os
import sys

import numpy as np

from measure.wrdata import MeasureError, read_columns


def _crossing(x, y, offset):
    """Return x where the decreasing curve y(x) meets the line y = x + offset."""
    gap = y - x - offset
    if gap[0] < 0 or gap[-1] > 0:
        return None
    index = np.nonzero(gap <= 0)[0][0]
    if index == 0:
        return x[0]
    x0, x1 = x[index - 1], x[index]
    g0, g1 = gap[index - 1], gap[index]
    return x0 + (x1 - x0) * g0 / (g0 - g1)


def lobe_squares(q, qb_of_q, qb, q_of_qb, points=801):
    """Return the largest squares in the two lobes of a butterfly.

    The first curve is qb as a function of q, the second q as a function of
    qb. A square touching both curves has its diagonal on a line of slope +1,
    so each lobe's side is the largest horizontal distance between the two
    curves' crossings with the lines y = x + c.
    """
    q, qb_of_q = np.asarray(q, float), np.asarray(qb_of_q, float)
    qb, q_of_qb = np.asarray(qb, float), np.asarray(q_of_qb, float)
    for values in (q, qb):
        if np.any(np.diff(values) <= 0):
            raise MeasureError("sweep is not strictly increasing")
    for curve in (qb_of_q, q_of_qb):
        if np.any(np.diff(curve) > 1e-3 * (np.max(curve) - np.min(curve) + 1e-12)):
            raise MeasureError("transfer curve is not decreasing")

    span = max(q[-1] - q[0], qb[-1] - qb[0])
    upper, lower = 0.0, 0.0
    for offset in np.linspace(-span, span, points):
        first = _crossing(q, qb_of_q, offset)

        # the second curve is q = g(qb); on qb = q + c, qb - g(qb) = c rises with qb
        gap = qb - q_of_qb - offset
        if first is None or gap[0] > 0 or gap[-1] < 0:
            continue
        index = np.nonzero(gap >= 0)[0][0]
        if index == 0:
            y_second = qb[0]
        else:
            g0, g1 = gap[index - 1], gap[index]
            y_second = qb[index - 1] + (qb[index] - qb[index - 1]) * (-g0) / (g1 - g0)
        side = first - (y_second - offset)

        if offset > 0:
            upper = max(upper, side)
        elif offset < 0:
            lower = max(lower, -side)
    return upper, lower


def read_snm(q, qb_of_q, qb, q_of_qb):
    """Return the read SNM: the smaller of the two lobes' squares."""
    upper, lower = lobe_squares(q, qb_of_q, qb, q_of_qb)
    return min(upper, lower)


def main(argv):
    """Print read_snm_mv from the two curves that benches/snm.sp writes."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        ((q, qb_of_q),) = read_columns(f"{folder}/curve_qb_vs_q.txt", 1)
        ((qb, q_of_qb),) = read_columns(f"{folder}/curve_q_vs_qb.txt", 1)
        upper, lower = lobe_squares(q, qb_of_q, qb, q_of_qb)
    except MeasureError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm_lobe_q0_mv = {upper * 1e3:.2f}")
    print(f"snm_lobe_q1_mv = {lower * 1e3:.2f}")
    print(f"read_snm_mv = {min(upper, lower) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
