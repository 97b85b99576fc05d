"""Tests of tb/readpath/readpath.py and tb/readpath/minimum_high.py."""

import importlib.util
import os
import stat
import subprocess
import sys
import tempfile
import textwrap
import unittest
from unittest import mock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "tb" / "readpath"
SCRIPT = FOLDER / "readpath.py"
SEARCH = FOLDER / "minimum_high.py"
CASES = ROOT / "tests" / "cases" / "readpath"

sys.path.insert(0, str(FOLDER))
readpath = importlib.import_module("readpath")
spec = importlib.util.spec_from_file_location("minimum_high", SEARCH)
minimum_high = importlib.util.module_from_spec(spec)
spec.loader.exec_module(minimum_high)
sys.path.insert(0, str(ROOT / "tests"))
from pwl import EDGE, VDD, Signal  # noqa: E402

NS = 1e-9
PS = 1e-12


class Read:
    """Waveforms of read_path.sp by its timing, with delays that a test may change per cycle and bit.

    Times are in seconds. Cycle k rises at FIRST + k PERIOD and reads row ROWS[k].
    """

    FIRST, HIGH, PERIOD, CYCLES = 2 * NS, 4 * NS, 7 * NS, None

    def __init__(self, rows=(1, 0, 1, 0, 0, 1, 1), words=None, bits=8, rwl_rows=8):
        self.rows, self.words, self.bits, self.rwl_rows = list(rows), dict(words or readpath.WORDS), bits, rwl_rows
        self.clk_ck = 400 * PS
        self.ck_rwl = 200 * PS
        self.rwl_so = 300 * PS
        self.so_latch = 120 * PS
        self.latch_rdata_rise = 125 * PS
        self.ck_latch = 30 * PS
        self.latch_rdata_fall = 210 * PS
        self.precharge = 1500 * PS
        self.extra = {}
        self.extra_rwl = {}
        self.hold_low = {}
        # full-swing move times by (edge, cycle, bit), for the edges that readpath.SLEWS names
        self.widths = {}
        self.rdata_high = {}
        self.dip = {}
        self.droop_at = 1.5 * NS

    def width(self, edge, cycle, bit=None):
        return self.widths.get((edge, cycle, bit), EDGE)

    def delay(self, stage, cycle, bit):
        return getattr(self, stage) + self.extra.get((stage, cycle, bit), 0.0)

    def dips(self, cycle, bit):
        """A read of 1 after 1 whose RDATA dip ends before the latch falls again, as on the real path."""
        if not cycle or not self.words.get(self.rows[cycle], 0) >> bit & 1 or not self.words.get(self.rows[cycle - 1], 0) >> bit & 1:
            return False
        down = self.delay("ck_latch", cycle, bit) + self.delay("latch_rdata_fall", cycle, bit) + EDGE
        return down < self.ck_rwl + self.delay("rwl_so", cycle, bit) + self.delay("so_latch", cycle, bit) - EDGE

    def signals(self):
        clk, ck = Signal(0.0), Signal(0.0)
        rwl = {row: Signal(0.0) for row in range(self.rwl_rows)}
        rbl = {bit: Signal(VDD) for bit in range(self.bits)}
        so = {bit: Signal(0.0) for bit in range(self.bits)}
        latch = {bit: Signal(VDD) for bit in range(self.bits)}
        rdata = {bit: Signal(0.0) for bit in range(self.bits)}
        for cycle, row in enumerate(self.rows):
            rise = self.FIRST + cycle * self.PERIOD
            fall = rise + self.HIGH
            clk.move(rise, VDD).move(fall, 0.0)
            ck_rise = rise + self.clk_ck
            ck.move(ck_rise, VDD, self.width("ck_rise", cycle)).move(fall + self.clk_ck, 0.0)
            fired = [row, *self.extra_rwl.get(cycle, [])]
            for one in fired:
                if one in rwl:
                    rwl[one].move(ck_rise + self.ck_rwl, VDD, self.width("rwl_rise", cycle)).move(fall + self.clk_ck + self.ck_rwl, 0.0)
            rwl_rise = ck_rise + self.ck_rwl
            for bit in range(self.bits):
                value = self.words.get(row, 0) >> bit & 1
                if self.dips(cycle, bit):
                    # a 1 after a 1: the latch opens onto the precharged bitline and RDATA dips
                    latch_rise = ck_rise + self.delay("ck_latch", cycle, bit)
                    latch[bit].move(latch_rise, VDD)
                    rdata[bit].move(latch_rise + self.delay("latch_rdata_fall", cycle, bit), self.dip.get((cycle, bit), 0.0))
                if value:
                    so_rise = rwl_rise + self.delay("rwl_so", cycle, bit)
                    rbl[bit].move(so_rise - 100 * PS, 0.0).move(fall + self.delay("precharge", cycle, bit), VDD)
                    so[bit].move(so_rise, VDD, self.width("so_rise", cycle, bit)).move(fall + 1 * NS, 0.0)
                    latch_fall = so_rise + self.delay("so_latch", cycle, bit)
                    latch[bit].move(latch_fall, 0.0, self.width("latch_fall", cycle, bit))
                    rdata[bit].move(latch_fall + self.delay("latch_rdata_rise", cycle, bit), self.rdata_high.get((cycle, bit), VDD),
                                    self.width("rdata_rise", cycle, bit))
                else:
                    latch_rise = ck_rise + self.delay("ck_latch", cycle, bit)
                    latch[bit].move(latch_rise, VDD, self.width("latch_rise", cycle, bit))
                    rdata[bit].move(latch_rise + self.delay("latch_rdata_fall", cycle, bit), 0.0, self.width("rdata_fall", cycle, bit))
                if (cycle, bit) in self.hold_low:
                    # a droop of the held level, halfway through the low phase unless a test moves it
                    at, level = fall + self.droop_at, self.hold_low[cycle, bit]
                    rdata[bit].points += [(at, rdata[bit].points[-1][1]), (at + EDGE, level), (at + 2 * EDGE, level),
                                          (at + 3 * EDGE, rdata[bit].points[-1][1])]
        columns = {"v(clk)": clk, "v(ck)": ck}
        columns |= {f"v(rwl{row})": signal for row, signal in rwl.items()}
        columns |= {f"v(rbl{bit})": signal for bit, signal in rbl.items()}
        columns |= {f"v(so{bit})": signal for bit, signal in so.items()}
        columns |= {f"v(xsense{bit}.latch)": signal for bit, signal in latch.items()}
        columns |= {f"v(rdata{bit})": signal for bit, signal in rdata.items()}
        return columns

    def write(self, path, drop=()):
        columns = {name: signal for name, signal in self.signals().items() if name not in drop}
        stop = self.FIRST + (self.CYCLES or len(self.rows)) * self.PERIOD
        # whole femtoseconds, so that two breakpoints a rounding error apart give one row
        times = sorted({0.0, stop, *(round(time / 1e-15) * 1e-15 for signal in columns.values() for time, _ in signal.points if 0 < time < stop)})
        lines = ["time " + " ".join(columns)]
        lines += [" ".join(f"{value:.9e}" for value in [time, *(signal(time) for signal in columns.values())]) for time in times]
        path.write_text("\n".join(lines) + "\n")
        return path

    def expected(self):
        """Worst figures in seconds, over cycles 1 to 3, as readpath.measure gives them."""
        found = {}

        def keep(name, value):
            found[name] = max(found.get(name, -1.0), value)

        for cycle in range(1, len(self.rows)):
            row, before = self.rows[cycle], self.rows[cycle - 1]
            for bit in range(self.bits):
                value = self.words[row] >> bit & 1
                if value == self.words[before] >> bit & 1:
                    dip = self.dip.get((cycle, bit), 0.0) if self.dips(cycle, bit) else VDD
                    keep("glitch", VDD - dip if value else 0.0)
                    if value and dip < VDD / 2:
                        stages = [self.clk_ck, self.ck_rwl] + [self.delay(stage, cycle, bit) for stage in ("rwl_so", "so_latch", "latch_rdata_rise")]
                        keep("access_rise", sum(stages))
                    continue
                keep("rwl_fall", self.clk_ck + self.ck_rwl)
                keep("ck_rise", 0.8 * self.width("ck_rise", cycle))
                keep("rwl_rise", 0.8 * self.width("rwl_rise", cycle))
                for edge in (("so_rise", "latch_fall", "rdata_rise") if value else ("latch_rise", "rdata_fall")):
                    keep(edge, 0.8 * self.width(edge, cycle, bit))
                if value:
                    stages = [self.clk_ck, self.ck_rwl] + [self.delay(stage, cycle, bit) for stage in ("rwl_so", "so_latch", "latch_rdata_rise")]
                    for name, delay in zip(("clk_ck", "ck_rwl", "rwl_so", "so_latch", "latch_rdata_rise"), stages):
                        keep(name, delay)
                    keep("access_rise", sum(stages))
                    # the 90 % point of a move is 0.4 of its time after the 50 % point
                    keep("precharge", self.delay("precharge", cycle, bit) + 0.4 * EDGE)
                else:
                    stages = [self.clk_ck, self.delay("ck_latch", cycle, bit), self.delay("latch_rdata_fall", cycle, bit)]
                    keep("ck_latch", stages[1])
                    keep("latch_rdata_fall", stages[2])
                    keep("access_fall", sum(stages))
        return found


def run(*args, env=None):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          env=env if env is not None else {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")})
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


class Folder(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def figures(self, read, **options):
        code, figures, error = run(read.write(self.folder / "readpath.txt", **options), "--vdd", VDD)
        self.assertEqual(code, 0, error)
        return figures

    def assertFigures(self, figures, read):
        expected = read.expected()
        self.assertAlmostEqual(figures["access_ns"], max(expected["access_rise"], expected["access_fall"]) / NS, delta=1e-4)
        self.assertAlmostEqual(figures["access_rise_ns"], expected["access_rise"] / NS, delta=1e-4)
        self.assertAlmostEqual(figures["access_fall_ns"], expected["access_fall"] / NS, delta=1e-4)
        self.assertAlmostEqual(figures["bitline_ps"], expected["rwl_so"] / PS, delta=0.1)
        for name in ("clk_ck", "ck_rwl", "rwl_so", "so_latch", "latch_rdata_rise", "ck_latch", "latch_rdata_fall"):
            self.assertAlmostEqual(figures[f"{name}_ps"], expected[name] / PS, delta=0.1, msg=name)
        self.assertAlmostEqual(figures["rwl_fall_ps"], expected["rwl_fall"] / PS, delta=0.1)
        self.assertAlmostEqual(figures["precharge_ps"], expected["precharge"] / PS, delta=0.1)
        self.assertAlmostEqual(figures["glitch_v"], expected["glitch"], delta=1e-3)
        for name in readpath.SLEWS:
            self.assertAlmostEqual(figures[f"{name}_slew_ps"], expected[name] / PS, delta=0.1, msg=name)


class Figures(Folder):
    def test_nominal(self):
        # 400 + 200 + 300 + 120 + 125 ps to a rising RDATA, 400 + 30 + 210 ps to a falling one.
        read = Read()
        figures = self.figures(read)
        self.assertAlmostEqual(figures["access_ns"], 1.145, delta=1e-4)
        self.assertAlmostEqual(figures["access_fall_ns"], 0.640, delta=1e-4)
        self.assertAlmostEqual(figures["bitline_ps"], 300.0, delta=0.1)
        self.assertFigures(figures, read)

    def test_access_just_over_limit(self):
        # 4.001 ns in all is printed as such, so the 4 ns row fails on it.
        read = Read()
        read.rwl_so = (4001 - 400 - 200 - 120 - 125) * PS
        figures = self.figures(read)
        self.assertAlmostEqual(figures["access_ns"], 4.001, delta=1e-4)
        self.assertGreater(figures["access_ns"], 4)

    def test_access_just_under_limit(self):
        read = Read()
        read.rwl_so = (3999 - 400 - 200 - 120 - 125) * PS
        figures = self.figures(read)
        self.assertAlmostEqual(figures["access_ns"], 3.999, delta=1e-4)
        self.assertLess(figures["access_ns"], 4)

    def test_falling_read_slower(self):
        # The worst access is the falling one when its path is the longer.
        read = Read()
        read.latch_rdata_fall = 900 * PS
        figures = self.figures(read)
        self.assertAlmostEqual(figures["access_ns"], figures["access_fall_ns"], delta=1e-6)
        self.assertAlmostEqual(figures["access_fall_ns"], 1.330, delta=1e-4)

    def test_slowest_bit_either_order(self):
        # One bit is slower than another, in either order, for each stage that varies by bit.
        # Row 0 (0x55) reads even bits as 1 in cycles 1 and 3, row 1 (0xAA) odd bits in cycle 2.
        for stage, cycle, bits in (("rwl_so", 1, (0, 2)), ("so_latch", 2, (1, 7)), ("latch_rdata_rise", 3, (4, 6)),
                                   ("ck_latch", 1, (1, 3)), ("latch_rdata_fall", 2, (0, 6))):
            for slow, fast in (bits, bits[::-1]):
                with self.subTest(stage=stage, slow=slow):
                    read = Read()
                    read.extra[stage, cycle, slow] = 80 * PS
                    read.extra[stage, cycle, fast] = 30 * PS
                    figures = self.figures(read)
                    self.assertAlmostEqual(figures[f"{stage}_ps"], (getattr(read, stage) + 80 * PS) / PS, delta=0.1)
                    self.assertFigures(figures, read)

    def test_slowest_cycle_either_order(self):
        # The same bit slower in cycle 1 than in cycle 3, and the other way round.
        for slow, fast in ((1, 3), (3, 1)):
            with self.subTest(slow=slow):
                read = Read()
                read.extra["rwl_so", slow, 2] = 150 * PS
                read.extra["rwl_so", fast, 2] = 60 * PS
                figures = self.figures(read)
                self.assertAlmostEqual(figures["bitline_ps"], 450.0, delta=0.1)
                self.assertAlmostEqual(figures["access_rise_ns"], 1.295, delta=1e-4)

    def test_slowest_edge_either_order(self):
        # 10 % to 90 % is 0.8 of the move time. Even bits are read as 1 in cycle 1, odd bits in cycle 2.
        for edge, cycle, bits in (("so_rise", 1, (0, 4)), ("latch_fall", 2, (3, 5)), ("latch_rise", 1, (1, 7)),
                                  ("rdata_rise", 3, (2, 6)), ("rdata_fall", 2, (0, 2))):
            for slow, fast in (bits, bits[::-1]):
                with self.subTest(edge=edge, slow=slow):
                    read = Read()
                    read.widths[edge, cycle, slow] = 300 * PS
                    read.widths[edge, cycle, fast] = 200 * PS
                    figures = self.figures(read)
                    self.assertAlmostEqual(figures[f"{edge}_slew_ps"], 240.0, delta=0.1)
                    self.assertFigures(figures, read)
        for edge in ("ck_rise", "rwl_rise"):
            for slow, fast in ((1, 3), (3, 1)):
                with self.subTest(edge=edge, slow=slow):
                    read = Read()
                    read.widths[edge, slow, None] = 500 * PS
                    read.widths[edge, fast, None] = 100 * PS
                    figures = self.figures(read)
                    self.assertAlmostEqual(figures[f"{edge}_slew_ps"], 400.0, delta=0.1)

    def test_slowest_precharge_either_order(self):
        # Even bits are discharged in cycles 1 and 3.
        for slow, fast in (((1, 4), (3, 2)), ((3, 2), (1, 4))):
            with self.subTest(slow=slow):
                read = Read()
                read.extra[("precharge", *slow)] = 400 * PS
                read.extra[("precharge", *fast)] = 200 * PS
                figures = self.figures(read)
                self.assertAlmostEqual(figures["precharge_ps"], 1920.0, delta=0.1)
                self.assertAlmostEqual(figures["rwl_fall_ps"], 600.0, delta=0.1)
                self.assertFigures(figures, read)

    def test_repeated_one_dips_and_settles(self):
        # A 1 read after a 1 dips to 0 V and settles as late as a 1 read after a 0, with equal delays.
        read = Read()
        figures = self.figures(read)
        self.assertAlmostEqual(figures["glitch_v"], VDD, delta=1e-3)
        self.assertAlmostEqual(figures["access_rise_ns"], 1.145, delta=1e-4)
        self.assertFigures(figures, read)

    def test_slowest_of_repeated_and_changed_either_order(self):
        # Bit 0 reads 1 after 0 in cycle 3 and 1 after 1 in cycle 4.
        for slow, fast in ((4, 3), (3, 4)):
            with self.subTest(slow=slow):
                read = Read()
                read.extra["rwl_so", slow, 0] = 80 * PS
                read.extra["rwl_so", fast, 0] = 30 * PS
                figures = self.figures(read)
                self.assertAlmostEqual(figures["access_rise_ns"], 1.225, delta=1e-4)
                self.assertFigures(figures, read)

    def test_shallow_dip(self):
        # A dip that stays above half VDD is reported, and the read counts as valid from the edge.
        read = Read()
        for cycle, bit in ((4, 0), (4, 2), (4, 4), (4, 6), (6, 1), (6, 3), (6, 5), (6, 7)):
            read.dip[cycle, bit] = 0.8
        read.extra["rwl_so", 4, 0] = 900 * PS
        figures = self.figures(read)
        self.assertAlmostEqual(figures["glitch_v"], VDD - 0.8, delta=1e-3)
        self.assertAlmostEqual(figures["access_rise_ns"], 1.145, delta=1e-4)

    def test_bump_before_edge(self):
        # RDATA1 holds 0 after cycle 1 and bumps to 30 % of VDD in that low phase before it rises in
        # cycle 2. The rising edge starts at its last 10 % crossing, not at the bump.
        read = Read()
        read.hold_low[1, 1] = 0.3 * VDD
        figures = self.figures(read)
        self.assertAlmostEqual(figures["rdata_rise_slew_ps"], 40.0, delta=0.1)

    def test_first_cycle_not_counted(self):
        # Cycle 0 sets RDATA from an unknown state, so a slow bit there changes nothing.
        read = Read()
        read.extra["rwl_so", 0, 1] = 2000 * PS
        figures = self.figures(read)
        self.assertAlmostEqual(figures["bitline_ps"], 300.0, delta=0.1)

    def test_fewer_bits_and_rows(self):
        read = Read(bits=2, rwl_rows=2)
        self.assertFigures(self.figures(read), read)

    def test_vdd_from_environment(self):
        path = Read().write(self.folder / "readpath.txt")
        code, figures, error = run(env={**os.environ, "SIGNOFF_DIR": str(self.folder), "SIGNOFF_VDD": "1.2"})
        self.assertEqual(code, 0, error)
        self.assertEqual(figures, run(path, "--vdd", VDD)[1])


class Refused(Folder):
    # Every case must exit non-zero and print no access_ns.

    def assertRefused(self, path, says, *args):
        code, figures, error = run(path, *(args or ("--vdd", VDD)))
        self.assertNotEqual(code, 0)
        self.assertNotIn("access_ns", figures)
        self.assertIn(says, error)

    def good(self):
        return Read().write(self.folder / "readpath.txt")

    def edit(self, path, index, change):
        lines = path.read_text().split("\n")
        lines[index] = change(lines[index])
        path.write_text("\n".join(lines))
        return path

    def test_missing_file(self):
        self.assertRefused(self.folder / "absent.txt", "absent.txt")

    def test_missing_column(self):
        for name in ("v(so3)", "v(xsense5.latch)", "v(rbl2)", "v(ck)", "v(clk)"):
            with self.subTest(name=name):
                self.assertRefused(Read().write(self.folder / "readpath.txt", drop=(name,)), f"no column {name}")

    def test_no_rdata_or_rwl(self):
        read = Read()
        self.assertRefused(read.write(self.folder / "one.txt", drop=[f"v(rdata{bit})" for bit in range(8)]), "v(rdataN)")
        self.assertRefused(read.write(self.folder / "two.txt", drop=[f"v(rwl{row})" for row in range(8)]), "v(rwlN)")

    def test_garbled_row(self):
        path = self.edit(self.good(), 40, lambda line: line[:30] + "#" + line[31:])
        self.assertRefused(path, ":41:")

    def test_short_row(self):
        path = self.edit(self.good(), 60, lambda line: " ".join(line.split()[:-1]))
        self.assertRefused(path, ":61:")

    def test_nan(self):
        path = self.edit(self.good(), 70, lambda line: line.rsplit(" ", 1)[0] + " nan")
        self.assertRefused(path, "non-finite")

    def test_empty_and_header_only(self):
        path = self.folder / "readpath.txt"
        path.write_text("")
        self.assertRefused(path, "no data")
        path.write_text("time v(clk)\n")
        self.assertRefused(path, "too few")

    def test_time_turns_back(self):
        path = self.good()
        lines = path.read_text().split("\n")
        lines[30], lines[31] = lines[31], lines[30]
        path.write_text("\n".join(lines))
        self.assertRefused(path, "does not rise")

    def test_rdata_never_moves(self):
        # RDATA0 would rise long after the end of the run.
        read = Read(rows=(1, 0, 1, 0, 0, 1, 1, 0))
        read.extra["latch_rdata_rise", 7, 0] = 30 * NS
        self.assertRefused(read.write(self.folder / "readpath.txt"), "cycle 7: RDATA0 never rises")

    def test_rdata_crosses_back(self):
        read = Read()
        read.hold_low[2, 1] = 0.1
        self.assertRefused(read.write(self.folder / "readpath.txt"), "crosses back")

    def test_rdata_short_of_rail(self):
        # RDATA3 rises to 85 % of VDD only, so its edge has no 90 % point.
        read = Read()
        read.rdata_high[2, 3] = 0.85 * VDD
        self.assertRefused(read.write(self.folder / "readpath.txt"), "v(rdata3) does not swing from 10 % to 90 %")

    def test_bitline_not_precharged(self):
        # RBL6 comes back only after CLK rises again.
        read = Read()
        read.extra["precharge", 1, 6] = 3 * NS
        self.assertRefused(read.write(self.folder / "readpath.txt"), "cycle 1: RBL6 is not back at 90 % of VDD")

    def test_two_wordlines(self):
        read = Read()
        read.extra_rwl[2] = [5]
        self.assertRefused(read.write(self.folder / "readpath.txt"), "2 read wordlines rise (RWL1, RWL5)")

    def test_no_wordline(self):
        read = Read(rwl_rows=1)
        self.assertRefused(read.write(self.folder / "readpath.txt"), "cycle 0: 0 read wordlines rise")

    def test_row_without_data(self):
        read = Read(rows=(1, 0, 4, 0), words={0: 0x55, 1: 0xAA, 4: 0x0F})
        self.assertRefused(read.write(self.folder / "readpath.txt"), "no data is given for row 4")

    def test_one_clock_edge(self):
        path = self.good()
        lines = path.read_text().split("\n")
        stop = 5 * NS
        kept = [line for line in lines[1:] if line and float(line.split()[0]) < stop]
        path.write_text("\n".join([lines[0], *kept]) + "\n")
        self.assertRefused(path, "CLK rises 1 times")

    def test_not_covered(self):
        # The same word every cycle reads no bit as 1 after 0.
        read = Read(rows=(0, 0, 0, 0))
        self.assertRefused(read.write(self.folder / "readpath.txt"), "not measured: RDATA0 as 1 after 0")

    def test_repeated_one_stays_down(self):
        # RDATA1 dips in its last 1-after-1 read and never comes back up.
        read = Read()
        read.extra["latch_rdata_rise", 6, 1] = 30 * NS
        self.assertRefused(read.write(self.folder / "readpath.txt"), "cycle 6: RDATA1 should hold 1 and ends at the other level")

    def test_no_repeated_read(self):
        read = Read(rows=(1, 0, 1, 0))
        self.assertRefused(read.write(self.folder / "readpath.txt"), "not measured: RDATA0 as 1 after 1")

    def test_no_supply(self):
        code, figures, error = run(self.good())
        self.assertNotEqual(code, 0)
        self.assertNotIn("access_ns", figures)
        self.assertIn("give --vdd", error)


class Hold(Folder):
    # minimum_high.failures: RDATA must reach the band within 10 % of its rail in the low phase and stay there.

    def failures(self, read, rows=None):
        waves = readpath.Waves(read.write(self.folder / "readpath.txt"))
        return minimum_high.failures(waves, VDD, rows=rows or read.rows)

    def test_holds(self):
        self.assertEqual(self.failures(Read()), [])

    def test_droop_just_inside(self):
        read = Read()
        read.hold_low[1, 0] = 0.91 * VDD
        read.hold_low[2, 0] = 0.09 * VDD
        self.assertEqual(self.failures(read), [])

    def test_droop_just_outside(self):
        # Bit 0 holds 1 after cycle 1 and 0 after cycle 2.
        for cycle, level, says in ((1, 0.89 * VDD, "cycle 1 RDATA0 should hold 1 and falls back to 1.068"),
                                   (2, 0.11 * VDD, "cycle 2 RDATA0 should hold 0 and falls back to 0.132")):
            with self.subTest(cycle=cycle):
                read = Read()
                read.hold_low[cycle, 0] = level
                found = self.failures(read)
                self.assertEqual(len(found), 1)
                self.assertIn(says, found[0])

    def test_droop_early_in_low_phase(self):
        read = Read()
        read.droop_at = 0.3 * NS
        read.hold_low[3, 2] = 0.5 * VDD
        found = self.failures(read)
        self.assertEqual(len(found), 1)
        self.assertIn("cycle 3 RDATA2 should hold 1 and falls back to 0.600", found[0])

    def test_late_but_right(self):
        # RDATA4 passes the latch before it closes and settles 1 ns into the low phase, which holds.
        read = Read()
        read.extra["latch_rdata_rise", 1, 4] = read.HIGH
        self.assertEqual(self.failures(read), [])

    def test_short_of_band(self):
        # RDATA3 rises to 85 % of VDD only, and RDATA2 falls only after the next rising edge.
        read = Read()
        read.rdata_high[2, 3] = 0.85 * VDD
        read.extra["latch_rdata_fall", 2, 2] = read.PERIOD
        found = self.failures(read)
        self.assertEqual(len(found), 2)
        self.assertIn("cycle 2 RDATA2 should hold 0 and gets only to 1.200", found[0])
        self.assertIn("cycle 2 RDATA3 should hold 1 and gets only to 1.020", found[1])

    def test_last_low_phase_counts(self):
        read = Read()
        read.hold_low[3, 6] = 0.5 * VDD
        self.assertIn("cycle 3 RDATA6", self.failures(read)[0])

    def test_stale_word(self):
        # RDATA keeps 0xAA in every cycle, as when the latch closes before the new word arrives,
        # so all 8 bits are wrong after cycles 1 and 3.
        found = self.failures(Read(rows=(1,) * 7), rows=Read().rows)
        self.assertEqual(len(found), 24)
        self.assertTrue(all(line.startswith(("cycle 1 ", "cycle 3 ", "cycle 4 ")) for line in found))

    def test_cycle_count(self):
        read = Read(rows=(1, 0, 1))
        with self.assertRaises(readpath.WaveError):
            self.failures(read, rows=Read().rows)


class Search(unittest.TestCase):
    def test_fixed_steps(self):
        # The shortest passing time is within one step above the true threshold, found in steps + 2 runs.
        for threshold in (1.2345, 2.9876, 0.3001):
            with self.subTest(threshold=threshold):
                tried = []

                def check(high):
                    tried.append(high)
                    return high >= threshold

                shortest, step = minimum_high.search(check, 0.3, 4.0, 8)
                self.assertEqual(len(tried), 10)
                self.assertAlmostEqual(step, 3.7 / 256, delta=1e-12)
                self.assertTrue(threshold <= shortest < threshold + step)

    def test_ends_refused(self):
        with self.assertRaisesRegex(minimum_high.SearchError, "fails with 4 ns"):
            minimum_high.search(lambda high: False, 0.3, 4.0, 8)
        with self.assertRaisesRegex(minimum_high.SearchError, "holds with 0.3 ns"):
            minimum_high.search(lambda high: True, 0.3, 4.0, 8)

    @mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"})
    def test_deck_text(self):
        text = minimum_high.deck_text(minimum_high.DECK.read_text(), 1.5)
        self.assertIn(".param thigh=1.5 ", text)
        self.assertIn(".control\nset num_threads=1", text)
        self.assertTrue(text.startswith("* "))
        with self.assertRaisesRegex(minimum_high.SearchError, "found 0"):
            minimum_high.deck_text("* title\n.control\n.endc\n", 1.5)


class Command(Folder):
    # minimum_high.py end to end, with a stand-in for ngspice that writes a read that holds from 1.5 ns high.

    FAKE = textwrap.dedent("""\
        #!{python}
        import re, shutil, sys
        deck = open("run.sp").read()
        high = float(re.search(r"(?m)^\\.param thigh=(\\S+)", deck)[1])
        if "{mode}" == "error":
            print("Error: no such vector")
            sys.exit(1)
        shutil.copy("{good}" if high >= 1.5 else "{stale}", "readpath.txt")
        """)

    def command(self, mode="good"):
        good = Read(rows=minimum_high.ROWS).write(self.folder / "good.txt")
        stale = Read(rows=[1] * len(minimum_high.ROWS)).write(self.folder / "stale.txt")
        tools = self.folder / "bin"
        tools.mkdir()
        fake = tools / "ngspice"
        fake.write_text(self.FAKE.format(python=sys.executable, mode=mode, good=good, stale=stale))
        fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
        env = {**os.environ, "PATH": f"{tools}:{os.environ['PATH']}", "SIGNOFF_DIR": str(self.folder / "runs"),
               "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.2"}
        return subprocess.run([sys.executable, str(SEARCH), "--steps", "6"], capture_output=True, text=True, env=env)

    def test_finds_threshold(self):
        done = self.command()
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
        step = 3.7 / 64
        self.assertAlmostEqual(float(figures["min_high_step_ns"]), step, delta=1e-4)
        self.assertTrue(1.5 <= float(figures["min_high_ns"]) < 1.5 + step)

    def test_simulator_error(self):
        done = self.command("error")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("ngspice failed", done.stderr)
        self.assertNotIn("min_high_ns", done.stdout)

    def test_outside_signoff(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(SEARCH)], capture_output=True, text=True, env=env)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not set", done.stderr)


class Simulated(unittest.TestCase):
    # A cut of a run of tb/readpath/read_path.sp at ss and 85 C, with the figures of the whole run
    # (the first line of the .figures file says which run).

    def test_captured_run(self):
        path = CASES / "readpath_ss_hot.txt"
        code, figures, error = run(path, "--vdd", VDD)
        self.assertEqual(code, 0, error)
        printed = dict(line.split(" = ") for line in (CASES / "readpath_ss_hot.figures").read_text().split("\n") if " = " in line)
        # Every column of the schematic array is alike, so bit 0 carries the worst of all 8.
        self.assertEqual(set(figures), set(printed))
        for name, value in printed.items():
            self.assertAlmostEqual(figures[name], float(value), delta=1e-3 if name.endswith("_ns") else 1.0, msg=name)


if __name__ == "__main__":
    unittest.main()
