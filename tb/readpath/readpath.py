#!/usr/bin/env python3
"""Read access, bitline time and stage delays of the read path from the waveforms of tb/readpath/read_path.sp."""

import argparse
import bisect
import math
import os
import re
import sys

# data stored by read_path.sp, by row
WORDS = {0: 0x55, 1: 0xAA}

# edges whose 10 % to 90 % times are reported
SLEWS = ("ck_rise", "rwl_rise", "so_rise", "latch_fall", "latch_rise", "rdata_rise", "rdata_fall")


class WaveError(Exception):
    pass


class Waves:
    """The columns of one wrdata file (wr_singlescale, wr_vecnames), time in seconds."""

    def __init__(self, path):
        try:
            with open(path) as handle:
                lines = handle.read().split("\n")
        except OSError as error:
            raise WaveError(f"{path}: {error.strerror}") from None

        # header
        body = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
        if not body:
            raise WaveError(f"{path}: no data")
        number, names = body.pop(0)
        if names[0].lower() != "time":
            raise WaveError(f"{path}:{number}: the first column is {names[0]!r}, not time")
        self.path, self.names = path, [name.lower() for name in names]

        # rows
        columns = [[] for _ in names]
        for number, words in body:
            try:
                values = [float(word) for word in words]
            except ValueError:
                values = []
            if len(values) != len(names):
                raise WaveError(f"{path}:{number}: unreadable row {' '.join(words)[:80]!r}")
            if not all(map(math.isfinite, values)):
                raise WaveError(f"{path}:{number}: non-finite value")
            for column, value in zip(columns, values):
                column.append(value)
        if len(columns[0]) < 2:
            raise WaveError(f"{path}: {len(columns[0])} rows, too few for a transient")
        self.time = columns[0]
        if any(later <= earlier for earlier, later in zip(self.time, self.time[1:])):
            raise WaveError(f"{path}: time does not rise at every row")
        self.columns = dict(zip(self.names, columns))

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveError(f"{self.path}: no column {name}") from None

    def indices(self, pattern):
        """The numbers N of the columns that match pattern with N in place of the group, sorted."""
        found = [int(match[1]) for name in self.names if (match := re.fullmatch(pattern, name))]
        return sorted(found)

    def crossing(self, name, level, rising, start, stop=math.inf):
        """Time of the first crossing of level in the given direction after start and up to stop, or None."""
        values, time = self[name], self.time
        for index in range(1, len(time)):
            if time[index] <= start:
                continue
            if time[index - 1] >= stop:
                break
            before, after = values[index - 1], values[index]
            if (before < level <= after) if rising else (before > level >= after):
                at = time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)
                if start < at <= stop:
                    return at
        return None

    def last_crossing(self, name, level, rising, start, stop):
        """Time of the last crossing of level in the given direction after start and up to stop, or None."""
        found, at = None, start
        while (at := self.crossing(name, level, rising, at, stop)) is not None:
            found = at
        return found

    def transition(self, name, at, rising, vdd, start, stop):
        """10 % to 90 % time of the edge that crosses half VDD at the time at."""
        low, high = 0.1 * vdd, 0.9 * vdd
        first = self.last_crossing(name, low if rising else high, rising, start, at)
        last = self.crossing(name, high if rising else low, rising, at, stop)
        if first is None or last is None:
            raise WaveError(f"{name} does not swing from 10 % to 90 % around {at * 1e9:.3f} ns")
        return last - first

    def window(self, name, start, stop):
        """Values of the rows with start <= time <= stop."""
        return [value for time, value in zip(self.time, self[name]) if start <= time <= stop]


def level_at(waves, name, at):
    """The value of a column at the given time, between the rows around it."""
    values, time = waves[name], waves.time
    if not time[0] <= at <= time[-1]:
        raise WaveError(f"{name}: {at * 1e9:.3f} ns is outside the run")
    index = bisect.bisect_left(time, at)
    if time[index] == at:
        return values[index]
    t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
    return v0 + (v1 - v0) * (at - t0) / (t1 - t0)


def clock_edges(waves, vdd):
    """Rising and falling times of CLK at half VDD, as (rise, fall) pairs; fall is None after the last rise."""
    edges, start = [], -math.inf
    while (rise := waves.crossing("v(clk)", vdd / 2, True, start)) is not None:
        fall = waves.crossing("v(clk)", vdd / 2, False, rise)
        edges.append((rise, fall))
        if fall is None:
            break
        start = fall
    if len(edges) < 2:
        raise WaveError(f"CLK rises {len(edges)} times, and a read needs one cycle to set RDATA and one to measure")
    return edges


def fired_row(waves, rows, vdd, start, stop, cycle):
    """The one row whose RWL rises in the cycle, and the time it does."""
    fired = [(row, at) for row in rows if (at := waves.crossing(f"v(rwl{row})", vdd / 2, True, start, stop)) is not None]
    if len(fired) != 1:
        named = ", ".join(f"RWL{row}" for row, _ in fired) or "none"
        raise WaveError(f"cycle {cycle}: {len(fired)} read wordlines rise ({named}), not one")
    return fired[0]


def measure(waves, vdd, words=WORDS):
    """Figures in seconds (the glitch in volts), worst over bits and over every cycle after the first."""
    bits = waves.indices(r"v\(rdata(\d+)\)")
    rows = waves.indices(r"v\(rwl(\d+)\)")
    if not bits:
        raise WaveError(f"{waves.path}: no column v(rdataN)")
    if not rows:
        raise WaveError(f"{waves.path}: no column v(rwlN)")

    # columns every bit needs, refused here if absent
    for bit in bits:
        for name in (f"v(rbl{bit})", f"v(so{bit})", f"v(xsense{bit}.latch)"):
            waves[name]

    half = vdd / 2
    edges = clock_edges(waves, vdd)

    # data read in each cycle
    reads = []
    for cycle, (rise, _) in enumerate(edges):
        stop = edges[cycle + 1][0] if cycle + 1 < len(edges) else math.inf
        row, rwl = fired_row(waves, rows, vdd, rise, stop, cycle)
        if row not in words:
            raise WaveError(f"cycle {cycle}: RWL{row} rises, and no data is given for row {row}")
        reads.append((rise, stop, row, rwl))

    figures = {name: [] for name in ("access_rise", "access_fall", "clk_ck", "ck_rwl", "rwl_so", "so_latch",
                                     "latch_rdata_rise", "ck_latch", "latch_rdata_fall", "rwl_fall", "precharge",
                                     "glitch", *SLEWS)}
    covered = set()
    for cycle in range(1, len(reads)):
        rise, stop, row, rwl = reads[cycle]
        ck = waves.crossing("v(ck)", half, True, rise, stop)
        if ck is None:
            raise WaveError(f"cycle {cycle}: CK never rises")

        # edges, each taken from the previous fall of CLK
        since = edges[cycle - 1][1]

        def slew(name, signal, at, rising):
            figures[name].append(waves.transition(signal, at, rising, vdd, since, stop))

        slew("ck_rise", "v(ck)", ck, True)
        slew("rwl_rise", f"v(rwl{row})", rwl, True)

        # falling edge
        fall = edges[cycle][1]
        if fall is None:
            raise WaveError(f"cycle {cycle}: CLK never falls")
        rwl_fall = waves.crossing(f"v(rwl{row})", half, False, fall, stop)
        if rwl_fall is None:
            raise WaveError(f"cycle {cycle}: RWL{row} never falls")
        figures["rwl_fall"].append(rwl_fall - fall)
        for bit in bits:
            value, before = words[row] >> bit & 1, words[reads[cycle - 1][2]] >> bit & 1
            rdata = f"v(rdata{bit})"
            if value == before:
                # The latch opens onto a precharged bitline, so a 1 read after a 1 may dip before it settles.
                levels = waves.window(rdata, rise, stop)
                figures["glitch"].append(vdd - min(levels) if value else max(levels))
                covered.add((bit, value, False))
                away = waves.crossing(rdata, half, not value, rise, stop)
                if away is None:
                    continue
                back = waves.last_crossing(rdata, half, bool(value), away, stop)
                if back is None or waves.crossing(rdata, half, not value, back, stop) is not None:
                    raise WaveError(f"cycle {cycle}: RDATA{bit} should hold {value} and ends at the other level")
                figures["access_rise" if value else "access_fall"].append(back - rise)
                continue
            out = waves.crossing(rdata, half, bool(value), rise, stop)
            if out is None:
                raise WaveError(f"cycle {cycle}: RDATA{bit} never {'rises' if value else 'falls'}")
            if waves.crossing(rdata, half, not value, out, stop) is not None:
                raise WaveError(f"cycle {cycle}: RDATA{bit} crosses back after it settled")
            latch = waves.crossing(f"v(xsense{bit}.latch)", half, not value, rise, out)
            if latch is None:
                raise WaveError(f"cycle {cycle}: LATCH of bit {bit} never {'falls' if value else 'rises'} before RDATA{bit}")
            covered.add((bit, value, True))
            if value:
                so = waves.crossing(f"v(so{bit})", half, True, rwl, latch)
                if so is None:
                    raise WaveError(f"cycle {cycle}: SO{bit} never rises between RWL and LATCH")
                figures["access_rise"].append(out - rise)
                figures["clk_ck"].append(ck - rise)
                figures["ck_rwl"].append(rwl - ck)
                figures["rwl_so"].append(so - rwl)
                figures["so_latch"].append(latch - so)
                figures["latch_rdata_rise"].append(out - latch)
                slew("so_rise", f"v(so{bit})", so, True)
                restored = waves.crossing(f"v(rbl{bit})", 0.9 * vdd, True, fall, stop)
                if restored is None:
                    raise WaveError(f"cycle {cycle}: RBL{bit} is not back at 90 % of VDD before CLK rises again")
                figures["precharge"].append(restored - fall)
                slew("latch_fall", f"v(xsense{bit}.latch)", latch, False)
                slew("rdata_rise", rdata, out, True)
            else:
                figures["access_fall"].append(out - rise)
                figures["ck_latch"].append(latch - ck)
                figures["latch_rdata_fall"].append(out - latch)
                slew("latch_rise", f"v(xsense{bit}.latch)", latch, True)
                slew("rdata_fall", rdata, out, False)

    # every bit read as 1 and as 0, each after the other value and after itself
    cases = [(1, True), (0, True), (1, False), (0, False)]
    missing = [f"RDATA{bit} as {value} after {1 - value if changed else value}" for bit in bits
               for value, changed in cases if (bit, value, changed) not in covered]
    if missing:
        raise WaveError(f"not measured: {', '.join(missing)}")
    return {name: max(values) for name, values in figures.items()}


def report(worst):
    access = max(worst["access_rise"], worst["access_fall"])
    lines = [("access_ns", access * 1e9, 4), ("access_rise_ns", worst["access_rise"] * 1e9, 4),
             ("access_fall_ns", worst["access_fall"] * 1e9, 4), ("bitline_ps", worst["rwl_so"] * 1e12, 1)]
    lines += [(f"{name}_ps", worst[name] * 1e12, 1) for name in
              ("clk_ck", "ck_rwl", "rwl_so", "so_latch", "latch_rdata_rise", "ck_latch", "latch_rdata_fall")]
    lines += [("rwl_fall_ps", worst["rwl_fall"] * 1e12, 1), ("precharge_ps", worst["precharge"] * 1e12, 1)]
    lines += [("glitch_v", worst["glitch"], 3)]
    lines += [(f"{name}_slew_ps", worst[name] * 1e12, 1) for name in SLEWS]
    return [f"{name} = {value:.{digits}f}" for name, value, digits in lines]


def supply(given):
    if given is not None:
        return given
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise WaveError("give --vdd, or set SIGNOFF_VDD")
    try:
        return float(text)
    except ValueError:
        raise WaveError(f"SIGNOFF_VDD is {text!r}, not a number") from None


def post_arguments(parser, argv, default):
    """The parsed arguments, with the waveform file defaulting to `default` in $SIGNOFF_DIR."""
    parser.add_argument("file", nargs="?", help=f"the waveforms (default: {default} in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    if args.file is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("give the waveform file, or set SIGNOFF_DIR")
        args.file = os.path.join(folder, default)
    return args


def print_figures(name, figures):
    """Prints the lines that figures() gives, or the wave error on stderr; returns the exit status."""
    try:
        lines = figures()
    except WaveError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None):
    args = post_arguments(argparse.ArgumentParser(description=__doc__), argv, "readpath.txt")

    return print_figures("readpath", lambda: report(measure(Waves(args.file), supply(args.vdd))))


if __name__ == "__main__":
    sys.exit(main())
