"""Tests of tb/regfile/read.py and tb/regfile/read_deck.py."""

import bisect
import contextlib
import importlib
import io
import itertools
import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "tb" / "regfile"
sys.path.insert(0, str(FOLDER))
read = importlib.import_module("read")
read_deck = importlib.import_module("read_deck")

sys.path.insert(0, str(ROOT / "tests"))
from pwl import VDD, Signal  # noqa: E402

NS = 1e-9
PS = 1e-12


def level(signal, time):
    """The signal's value at time, found by bisection because a run has thousands of rows."""
    points = signal.points
    index = bisect.bisect_right(points, (time, math.inf))
    if index == 0:
        return points[0][1]
    if index == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[index - 1], points[index]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


class Run:
    """Waveforms of read.sp on a shorter clock, with delays and faults that a test may set by (cycle, bit).

    Times are in seconds. Cycle k rises at FIRST + k PERIOD, its RWL rises WORDLINE later, SO rises BITLINE
    after RWL, and RDATA crosses half VDD ACCESS after CLK.
    """

    FIRST, HIGH, PERIOD = 1 * NS, 2.5 * NS, 5 * NS
    WORDLINE, BITLINE, ACCESS, DIP = 350 * PS, 200 * PS, 1.25 * NS, 400 * PS

    def __init__(self):
        self.cycles = len(read.READS)
        self.access = {}
        self.bitline = {}
        self.dips = {}
        self.glitches = {}
        self.stuck = set()
        self.silent = set()
        self.wordlines = {}
        self.drop = set()
        self.bad_row = None
        self.stop = None

    def signals(self):
        data = read.expected()
        clk = Signal(0)
        rwl = {word: Signal(0) for word in read.WORDS}
        so = {bit: Signal(0) for bit in read.BITS}
        rdata = {bit: Signal(VDD * (1 - (data[0] >> bit & 1))) for bit in read.BITS}
        for cycle, word in enumerate(read.READS):
            rise = self.FIRST + cycle * self.PERIOD
            fall = rise + self.HIGH
            clk.move(rise, VDD).move(fall, 0)
            for fired in self.wordlines.get(cycle, [word]):
                rwl[fired].move(rise + self.WORDLINE, VDD).move(fall + self.WORDLINE, 0)

            for bit in read.BITS:
                value = data[cycle] >> bit & 1
                if value and (cycle, bit) not in self.silent:
                    at = rise + self.WORDLINE + self.bitline.get((cycle, bit), self.BITLINE)
                    so[bit].move(at, VDD).move(fall + 1 * NS, 0)
                if (cycle, bit) in self.stuck:
                    continue

                # a read of the value already there moves only when a test gives it a dip
                settle = rise + self.access.get((cycle, bit), self.ACCESS)
                if (cycle, bit) in self.dips:
                    depth = self.dips[cycle, bit]
                    if (depth > VDD / 2) != bool(value):
                        rdata[bit].move(rise + self.DIP, depth)
                    else:
                        rdata[bit].pulse(rise + self.DIP, settle, depth)
                rdata[bit].move(settle, VDD * value)
                if (cycle, bit) in self.glitches:
                    away, back = self.glitches[cycle, bit]
                    rdata[bit].move(rise + away, VDD * (1 - value))
                    if back is not None:
                        rdata[bit].move(rise + back, VDD * value)

        columns = {"v(clk)": clk}
        columns |= {f"v(rdata{bit})": signal for bit, signal in rdata.items()}
        columns |= {f"v(xblock.rwl{word})": signal for word, signal in rwl.items()}
        columns |= {f"v(xblock.so{bit})": signal for bit, signal in so.items()}
        return {name: signal for name, signal in columns.items() if name not in self.drop}

    def write(self, path):
        columns = self.signals()
        stop = self.stop if self.stop is not None else self.FIRST + self.cycles * self.PERIOD - 1 * NS
        # a row at every corner, in whole femtoseconds, so that crossings fall exactly where the moves put them
        times = sorted({0.0, stop, *(round(time / 1e-15) * 1e-15 for signal in columns.values()
                                     for time, _ in signal.points if 0 < time < stop)})
        lines = ["time " + " ".join(columns)]
        lines += [" ".join(f"{value:.9e}" for value in [time, *(level(signal, time) for signal in columns.values())])
                  for time in times]
        if self.bad_row is not None:
            lines[self.bad_row] = lines[self.bad_row].replace(" ", " x", 1)
        path.write_text("\n".join(lines) + "\n")
        return path


class Case(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.path = Path(scratch.name) / "read.txt"

    def run_main(self, path, *options):
        with contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()) as error:
            code = read.main([str(path), "--vdd", str(VDD), *options])
        return code, out.getvalue(), error.getvalue()

    def figures(self, run, *options):
        code, out, error = self.run_main(run.write(self.path), *options)
        self.assertEqual(code, 0, error)
        figures = {}
        for line in out.splitlines():
            if line.startswith("# slowest "):
                name, _, where = line.removeprefix("# slowest ").partition(": ")
                figures[name] = where
            else:
                name, _, value = line.partition(" = ")
                figures[name] = float(value)
        return figures

    def assertRefused(self, path, says, *options):
        code, out, error = self.run_main(path, *options)
        self.assertEqual((code, out), (1, ""))
        self.assertIn(says, error)


class Access(Case):
    def test_clean_run(self):
        figures = self.figures(Run())
        self.assertAlmostEqual(figures["access_ns"], 1.25, delta=1e-4)
        self.assertAlmostEqual(figures["bitline_ps"], 200.0, delta=0.1)

    def test_just_over_and_under_four_ns(self):
        # Cycle 3 reads word 1 (0xaa) after word 0 (0x55), so every bit moves.
        for delay, over in ((4.001, True), (3.999, False)):
            with self.subTest(delay=delay):
                run = Run()
                run.access[3, 2] = delay * NS
                figures = self.figures(run)
                self.assertAlmostEqual(figures["access_ns"], delay, delta=1e-5)
                self.assertEqual(figures["access_ns"] > 4.0, over)
                self.assertEqual(figures["read"], "cycle 3, word 1, bit 2, reading 0")

    def test_slowest_read_either_order(self):
        # Bits 2 and 5 of one cycle, words 2 and 4 read as 0x55, and word 1 read as 0xaa and as 0x55.
        pairs = {"bit": ((3, 2), (3, 5)), "word": ((5, 0), (9, 0)), "data": ((3, 0), (18, 0))}
        for group, pair in pairs.items():
            for slow, fast in (pair, pair[::-1]):
                with self.subTest(group=group, slow=slow):
                    run = Run()
                    run.access[slow] = 1.7 * NS
                    run.access[fast] = 1.4 * NS
                    figures = self.figures(run)
                    self.assertAlmostEqual(figures["access_ns"], 1.7, delta=1e-4)
                    cycle, bit = slow
                    value = read.expected()[cycle] >> bit & 1
                    self.assertEqual(figures["read"], f"cycle {cycle}, word {read.READS[cycle]}, bit {bit}, reading {value}")

    def test_same_value_counts_only_past_half(self):
        # Cycle 2 reads word 0 (0x55) again: bit 0 holds 1 and bit 1 holds 0.
        for bit, depth, access in ((0, 0.0, 2.0), (1, VDD, 2.0), (0, 0.7, 1.25), (1, 0.5, 1.25), (0, None, 1.25)):
            with self.subTest(bit=bit, depth=depth):
                run = Run()
                run.access[2, bit] = 2.0 * NS
                if depth is not None:
                    run.dips[2, bit] = depth
                figures = self.figures(run)
                self.assertAlmostEqual(figures["access_ns"], access, delta=1e-4)
                if access > 1.25:
                    self.assertEqual(figures["read"], f"cycle 2, word 0, bit {bit}, reading {1 - bit}")

    def test_glitch_counts_to_its_return(self):
        run = Run()
        run.glitches[3, 2] = (2.0 * NS, 2.6 * NS)
        self.assertAlmostEqual(self.figures(run)["access_ns"], 2.6, delta=1e-4)

    def test_first_cycle_not_measured(self):
        # Cycle 0 reads word 7 (0xaa), so bit 1 reads 1 there.
        run = Run()
        run.access[0, 4] = 3.0 * NS
        run.bitline[0, 1] = 500 * PS
        figures = self.figures(run)
        self.assertAlmostEqual(figures["access_ns"], 1.25, delta=1e-4)
        self.assertAlmostEqual(figures["bitline_ps"], 200.0, delta=0.1)


class Bitline(Case):
    def test_just_over_and_under_300_ps(self):
        for delay, over in ((300.5, True), (299.5, False)):
            with self.subTest(delay=delay):
                run = Run()
                run.bitline[3, 5] = delay * PS
                figures = self.figures(run)
                self.assertAlmostEqual(figures["bitline_ps"], delay, delta=0.01)
                self.assertEqual(figures["bitline_ps"] > 300.0, over)
                self.assertEqual(figures["bitline"], "cycle 3, word 1, bit 5")

    def test_slowest_bit_either_order(self):
        for slow, fast in ((3, 7), (7, 3)):
            with self.subTest(slow=slow):
                run = Run()
                run.bitline[3, slow] = 260 * PS
                run.bitline[3, fast] = 240 * PS
                figures = self.figures(run)
                self.assertAlmostEqual(figures["bitline_ps"], 260.0, delta=0.1)
                self.assertEqual(figures["bitline"], f"cycle 3, word 1, bit {slow}")


class Refused(Case):
    def refused(self, run, says):
        self.assertRefused(run.write(self.path), says)

    def test_read_never_settles(self):
        run = Run()
        run.stuck.add((3, 2))
        self.refused(run, "cycle 3: RDATA2 is 1.200 V reading word 1, which holds 0xaa")

    def test_rdata_moves_before_the_edge(self):
        run = Run()
        run.access[3, 2] = -20 * PS
        self.refused(run, "cycle 3: RDATA2 never falls")

    def test_rdata_crosses_back(self):
        run = Run()
        run.glitches[3, 2] = (2.0 * NS, None)
        self.refused(run, "cycle 3: RDATA2 is 1.200 V")

    def test_so_never_rises(self):
        run = Run()
        run.silent.add((3, 5))
        self.refused(run, "cycle 3: SO5 never rises after RWL1")

    def test_so_rising_ahead_of_its_wordline(self):
        run = Run()
        run.bitline[3, 5] = -100 * PS
        self.refused(run, "cycle 3: SO5 never rises after RWL1")

    def test_wrong_wordlines(self):
        # Cycle 5 reads word 2.
        for fired, says in (([2, 6], "RWL2, RWL6 rise"), ([6], "RWL6 rises"), ([], "none rise")):
            with self.subTest(fired=fired):
                run = Run()
                run.wordlines[5] = fired
                self.refused(run, f"cycle 5: {says}, and the cycle reads word 2")

    def test_missing_column(self):
        for name in ("v(clk)", "v(rdata6)", "v(xblock.rwl3)", "v(xblock.so4)"):
            with self.subTest(name=name):
                run = Run()
                run.drop.add(name)
                self.refused(run, f"no column {name}")

    def test_garbled_row(self):
        run = Run()
        run.bad_row = 40
        self.refused(run, ":41: unreadable row")

    def test_missing_file(self):
        self.assertRefused(self.path.with_name("absent.txt"), "absent.txt")

    def test_empty_file(self):
        self.path.write_text("")
        self.assertRefused(self.path, "no data")

    def test_run_ends_early(self):
        run = Run()
        run.cycles = 20
        self.refused(run, "CLK rises 20 times, and the deck has 33 cycles")


class Bitline(Case):
    """The bitline bench: cycles 0 and 1 of the read bench, ending with cycle 1's high phase."""

    def short_run(self):
        run = Run()
        run.cycles = read_deck.BITLINE_CYCLES
        run.stop = Run.FIRST + Run.PERIOD + Run.HIGH
        return run

    def test_two_cycles(self):
        figures = self.figures(self.short_run(), "--cycles", "2")
        self.assertAlmostEqual(figures["access_ns"], Run.ACCESS / NS, places=6)
        self.assertAlmostEqual(figures["bitline_ps"], Run.BITLINE / PS, places=3)
        self.assertTrue(figures["bitline"].startswith("cycle 1, word 0, bit "))

    def test_slowest_bit_either_order(self):
        for bits in ((0, 6), (6, 0)):
            run = self.short_run()
            run.bitline[1, bits[0]] = 230 * PS
            run.bitline[1, bits[1]] = 260 * PS
            figures = self.figures(run, "--cycles", "2")
            self.assertAlmostEqual(figures["bitline_ps"], 260, places=3)
            self.assertEqual(figures["bitline"], f"cycle 1, word 0, bit {bits[1]}")

    def test_wrong_cycle_counts(self):
        self.assertRefused(self.short_run().write(self.path), "CLK rises 2 times, and the deck has 33 cycles")
        self.assertRefused(Run().write(self.path), "CLK rises 33 times, and the deck has 2 cycles", "--cycles", "2")

    def test_rdata_wrong_at_the_end(self):
        run = self.short_run()
        run.stuck.add((1, 4))
        self.assertRefused(run.write(self.path), "cycle 1: RDATA4", "--cycles", "2")

    def test_bad_cycle_options(self):
        for value in ("1", "34", "two", ""):
            with self.subTest(value=value), contextlib.redirect_stderr(io.StringIO()):
                with self.assertRaises(SystemExit) as raised:
                    read.main([str(self.path), "--cycles", value])
                self.assertEqual(raised.exception.code, 2)

    def test_deck_in_step_with_its_generator(self):
        self.assertEqual((FOLDER / "bitline.sp").read_text(), read_deck.deck(read_deck.BITLINE_CYCLES))

    def test_deck_stops_after_the_last_high_phase(self):
        deck = read_deck.deck(read_deck.BITLINE_CYCLES)
        self.assertIn(".param tstop={tfirst + 1 * tperiod + thigh}", deck)
        self.assertIn(".param tstop={tfirst + 33 * tperiod}", read_deck.deck())


class Cycles(unittest.TestCase):
    def test_every_read_covered(self):
        every = set(itertools.product(read.WORDS, read.BITS, (0, 1), (0, 1)))
        self.assertEqual(read.coverage(), every)

    def test_no_cycle_writes_the_word_it_reads(self):
        for cycle, ((word, _), reading) in enumerate(zip(read.writes(), read.READS)):
            self.assertNotEqual(word, reading, cycle)

    def test_deck_in_step_with_its_generator(self):
        self.assertEqual((FOLDER / "read.sp").read_text(), read_deck.deck())


if __name__ == "__main__":
    unittest.main()
