import os
import sys

import numpy as np

Q_SWEEP = "snm_q.txt"
QB_SWEEP = "snm_qb.txt"


class CurveError(Exception):
    pass


def read_curve(path):
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CurveError(f"{path}: unreadable ({error})") from None
    if data.size == 0:
        raise CurveError(f"{path}: empty")
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise CurveError(f"{path}: expected two columns and at least 10 rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: non-numeric values")
    return data[:, 0], data[:, 1]


def rotate(q, qb):
    # along a falling curve q - qb only grows, so it parameterises the curve
    along = (q - qb) / np.sqrt(2)
    across = (q + qb) / np.sqrt(2)
    order = np.argsort(along, kind="stable")
    return along[order], across[order]


def lobe_squares(q_forced, qb_response, qb_forced, q_response):
    along_a, across_a = rotate(q_forced, qb_response)
    along_b, across_b = rotate(q_response, qb_forced)
    low = max(along_a[0], along_b[0])
    high = min(along_a[-1], along_b[-1])
    grid = np.union1d(along_a, along_b)
    grid = grid[(grid >= low) & (grid <= high)]
    if grid.size < 2:
        raise CurveError("the two curves do not overlap")
    gap = np.interp(grid, along_a, across_a) - np.interp(grid, along_b, across_b)
    # a square's diagonal corners lie on the two curves, and its diagonal is the gap
    return max(gap.max(), 0.0) / np.sqrt(2), max(-gap.min(), 0.0) / np.sqrt(2)


def read_snm(directory):
    q_forced, qb_response = read_curve(os.path.join(directory, Q_SWEEP))
    qb_forced, q_response = read_curve(os.path.join(directory, QB_SWEEP))
    return min(lobe_squares(q_forced, qb_response, qb_forced, q_response))


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("snm_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        snm = read_snm(directory)
    except CurveError as error:
        print(f"snm_post: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
