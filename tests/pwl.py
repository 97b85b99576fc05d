"""Piecewise-linear stand-ins for simulated waveforms, shared by the tests of the bench scripts."""

from pathlib import Path

VDD = 1.2
EDGE = 50e-12


class Signal:
    """A piecewise-linear waveform whose moves cross half VDD at the given times, EDGE wide."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def move(self, at, level, width=EDGE):
        before = self.points[-1][1]
        if level == before:
            return self
        start = at - width * (VDD / 2 - before) / (level - before)
        if start <= self.points[-1][0]:
            raise ValueError("moves overlap")
        self.points += [(start, before), (start + width * abs(level - before) / VDD, level)]
        return self

    def pulse(self, start, stop, level):
        """A move to level and back that never reaches half VDD, as a triangle."""
        base = self.points[-1][1]
        self.points += [(start, base), ((start + stop) / 2, level), (stop, base)]
        return self

    def __call__(self, time):
        points = self.points
        if time <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
        return points[-1][1]


def write_table(path, signals, stop, step, bad_row=None):
    """The signals sampled every step up to stop, as wrdata writes them with a header; bad_row gets a stray field."""
    names = list(signals)
    lines = [" ".join(["time"] + names)]
    for k in range(int(stop / step) + 1):
        time = k * step
        row = " ".join([f"{time:.6e}"] + [f"{signals[name](time):.6f}" for name in names])
        if k == bad_row:
            row = row.replace(" ", " x", 1)
        lines.append(row)
    Path(path).write_text("\n".join(lines) + "\n")
    return path
