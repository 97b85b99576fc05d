#!/usr/bin/env python3
"""Hold static noise margin of regfile_bitcell from the two butterfly sweeps of tb/bitcell/hold_snm.sp."""

import argparse
import bisect
import math
import os
import re
import sys

ROOT2 = math.sqrt(2.0)

# A lobe whose diagonal stays under 0.1 mV is taken as closed, so a monostable cell fails instead of
# reporting a margin of a few microvolts. The same band hides solver noise around the crossings.
FLOOR_V = 1e-4


class CurveError(Exception):
    pass


def read_sweep(path, forced):
    """(q, qb) pairs of one wrdata file, in sweep order. forced is the column index (0 for Q, 1 for QB)."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}") from None

    # header
    body = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    while body and body[0][1][0].startswith("#"):
        body.pop(0)
    if not body:
        raise CurveError(f"{path}: no data")
    number, names = body.pop(0)
    if len(names) != 3 or not re.fullmatch(r"(?i)v\((\S*\.)?q\)", names[1]) or not re.fullmatch(r"(?i)v\((\S*\.)?qb\)", names[2]):
        raise CurveError(f"{path}:{number}: expected the columns 'scale v(xdut.q) v(xdut.qb)', found {' '.join(names)!r}")

    # rows
    points = []
    for number, words in body:
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != 3:
            raise CurveError(f"{path}:{number}: unreadable row {' '.join(words)!r}")
        if not all(map(math.isfinite, values)):
            raise CurveError(f"{path}:{number}: non-finite value in {' '.join(words)!r}")
        points.append((values[1], values[2]))

    # forced axis
    if len(points) < 10:
        raise CurveError(f"{path}: {len(points)} rows, too few for a transfer curve")
    axis = [point[forced] for point in points]
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise CurveError(f"{path}: the forced node {names[forced + 1]} does not rise at every step")

    # An unlabelled storage net leaves xdut.q as a new dangling node, which the force moves alone.
    other = [point[1 - forced] for point in points]
    if max(other) - min(other) < 0.5 * (axis[-1] - axis[0]):
        raise CurveError(f"{path}: {names[2 - forced]} hardly moves while {names[forced + 1]} is swept, so the force misses the cell")
    return points


def rotated(points):
    """(v, u) with v = (x - y)/sqrt 2 across the butterfly and u = (x + y)/sqrt 2 along it, v rising."""
    turned = sorted(((x - y) / ROOT2, (x + y) / ROOT2) for x, y in points)
    if any(later[0] <= earlier[0] for earlier, later in zip(turned, turned[1:])):
        raise CurveError("a transfer curve turns back on itself and is not a falling inverter characteristic")
    return turned


def interpolate(xs, ys, x):
    """Linear interpolation, None outside the samples."""
    if not xs[0] <= x <= xs[-1]:
        return None
    index = min(bisect.bisect_right(xs, x), len(xs) - 1)
    x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


class Butterfly:
    """The curve with Q forced (curve A, QB = f(Q)) and the curve with QB forced (curve B, Q = f(QB))."""

    def __init__(self, force_q, force_qb):
        self.force_q, self.force_qb = force_q, force_qb
        span_q = force_q[-1][0] - force_q[0][0]
        span_qb = force_qb[-1][1] - force_qb[0][1]
        if abs(span_q - span_qb) > 0.01 * max(span_q, span_qb):
            raise CurveError(f"the sweeps cover {span_q:.4g} V and {span_qb:.4g} V, not the same supply")

        # diagonal between the curves
        self.curve_a, self.curve_b = rotated(force_q), rotated(force_qb)
        low = max(self.curve_a[0][0], self.curve_b[0][0])
        high = min(self.curve_a[-1][0], self.curve_b[-1][0])
        self.grid = sorted({v for v, _ in self.curve_a + self.curve_b if low <= v <= high})
        if len(self.grid) < 3:
            raise CurveError("the two curves share no range across the diagonal")
        a_v, a_u = zip(*self.curve_a)
        b_v, b_u = zip(*self.curve_b)
        self.gap = [interpolate(a_v, a_u, v) - interpolate(b_v, b_u, v) for v in self.grid]
        self.q0_run, self.q1_run = self._lobes()

    def _lobes(self):
        """Index ranges of the lobe that holds Q = 0 (gap > 0) and the one that holds Q = 1 (gap < 0).

        Past each stable point the curves may cross again and leave a tail of the other sign, so the
        accepted sign patterns are + -, - + -, + - + and - + - +.
        """
        runs = []
        for index, gap in enumerate(self.gap):
            sign = (gap > FLOOR_V) - (gap < -FLOOR_V)
            if not sign:
                continue
            if runs and runs[-1][0] == sign:
                runs[-1][2] = index
            else:
                runs.append([sign, index, index])
        signs = [run[0] for run in runs]
        if signs[:1] == [-1]:
            signs, runs = signs[1:], runs[1:]
        if signs[-1:] == [1] and len(signs) > 2:
            signs, runs = signs[:-1], runs[:-1]
        if signs != [1, -1]:
            pattern = " ".join("+-"[sign < 0] for sign in signs) or "none"
            raise CurveError(f"the curves do not form two lobes (lobe signs: {pattern}) and the cell is not bistable")
        q0_run, q1_run = runs
        if q0_run[1] == 0 or q1_run[2] == len(self.gap) - 1:
            raise CurveError("a lobe is still open at the end of the sweeps, which stop before a stable point")
        return q0_run[1:], q1_run[1:]

    def metastable(self):
        """The middle crossing, (q, qb)."""
        start = next(index for index in range(self.q0_run[1], len(self.gap)) if self.gap[index + 1] <= 0)
        g0, g1 = self.gap[start], self.gap[start + 1]
        v0, v1 = self.grid[start], self.grid[start + 1]
        v = v0 + (v1 - v0) * g0 / (g0 - g1)
        a_v, a_u = zip(*self.curve_a)
        u = interpolate(a_v, a_u, v)
        return (u + v) / ROOT2, (u - v) / ROOT2


def rotated_axes(butterfly):
    """Lobe sides in volts, (Q = 0, Q = 1), from the longest diagonal in each lobe."""
    q0 = max(butterfly.gap[butterfly.q0_run[0]:butterfly.q0_run[1] + 1])
    q1 = -min(butterfly.gap[butterfly.q1_run[0]:butterfly.q1_run[1] + 1])
    return q0 / ROOT2, q1 / ROOT2


def largest_square(upper, left, x_limit, steps=800):
    """Side of the largest axis-parallel square with every corner and edge midpoint under the curve
    upper (x rising) and right of the curve left (y rising), its lower left corner left of x_limit."""
    upper_x, upper_y = zip(*upper)
    left_y, left_x = zip(*((y, x) for x, y in left))

    def inside(x, y):
        top = interpolate(upper_x, upper_y, x)
        edge = interpolate(left_y, left_x, y)
        return top is not None and edge is not None and y <= top and x >= edge

    def corner(x0):
        # Lowest y with the left curve at or left of x0. The curve falls, so bisection finds it.
        low, high = left_y[0], left_y[-1]
        if interpolate(left_y, left_x, high) > x0:
            return None
        if interpolate(left_y, left_x, low) <= x0:
            return low
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (low, middle) if interpolate(left_y, left_x, middle) <= x0 else (middle, high)
        return high

    def side(x0):
        y0 = corner(x0)
        if y0 is None or not inside(x0, y0):
            return 0.0
        low, high = 0.0, upper_x[-1] - upper_x[0]
        for _ in range(50):
            s = (low + high) / 2
            probes = [(x0 + i * s / 2, y0 + j * s / 2) for i in range(3) for j in range(3) if (i, j) != (1, 1)]
            low, high = (s, high) if all(inside(x, y) for x, y in probes) else (low, s)
        return low

    # coarse scan, then two finer scans around the best corner
    start, stop = upper_x[0], min(x_limit, upper_x[-1])
    best_x, best = start, 0.0
    for _ in range(3):
        step = (stop - start) / steps
        for index in range(steps + 1):
            x0 = start + index * step
            found = side(x0)
            if found > best:
                best_x, best = x0, found
        start, stop, steps = max(upper_x[0], best_x - 2 * step), min(x_limit, best_x + 2 * step), 40
    return best


def square_search(butterfly):
    """Lobe sides in volts, (Q = 0, Q = 1), by direct search for the largest square."""
    meta_q, meta_qb = butterfly.metastable()
    q0 = largest_square(butterfly.force_q, butterfly.force_qb, meta_q)

    # The Q = 1 lobe is the Q = 0 lobe of the mirrored plot.
    mirrored_a = [(qb, q) for q, qb in butterfly.force_qb]
    mirrored_b = [(qb, q) for q, qb in butterfly.force_q]
    q1 = largest_square(mirrored_a, mirrored_b, meta_qb)
    return q0, q1


METHODS = {"rotated": rotated_axes, "square": square_search}


def margins(force_q_path, force_qb_path, method="rotated"):
    """(Q = 0 lobe, Q = 1 lobe) in mV."""
    butterfly = Butterfly(read_sweep(force_q_path, 0), read_sweep(force_qb_path, 1))
    q0, q1 = METHODS[method](butterfly)
    if not (math.isfinite(q0) and math.isfinite(q1)):
        raise CurveError("the margin is not finite")
    return q0 * 1e3, q1 * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="*", metavar="FILE",
                        help="the sweep with Q forced, then the one with QB forced (default: hold_q.txt and hold_qb.txt in $SIGNOFF_DIR)")
    parser.add_argument("--method", choices=sorted(METHODS), default="rotated")
    args = parser.parse_args(argv)
    if not args.files:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("give the two sweep files, or set SIGNOFF_DIR")
        args.files = [os.path.join(folder, "hold_q.txt"), os.path.join(folder, "hold_qb.txt")]
    if len(args.files) != 2:
        parser.error("give exactly two sweep files")

    try:
        q0, q1 = margins(*args.files, method=args.method)
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm_q0_mv = {q0:.3f}")
    print(f"snm_q1_mv = {q1:.3f}")
    print(f"snm_mv = {min(q0, q1):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
