"""Tests of tb/regfile/smoke.py."""

import contextlib
import importlib
import io
import os
import re
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "tb" / "regfile"
sys.path.insert(0, str(FOLDER))
smoke = importlib.import_module("smoke")
from readpath import WaveError, Waves  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
from pwl import VDD, Signal, write_table  # noqa: E402

NS = 1e-9
PS = 1e-12
STEP = 20 * PS


class Run:
    """Waveforms of smoke.sp on a shorter clock, with read delays and levels that a test may change.

    Times are in seconds. Cycle k rises at FIRST + k PERIOD, and RDATA moves READ after it.
    """

    FIRST, HIGH, PERIOD, STOP = 1 * NS, 4 * NS, 8 * NS, 15 * NS
    READ, WRITE = 1 * NS, 2 * NS

    def __init__(self):
        self.read = {}
        self.rdata = {}
        self.q = {}
        self.qb = {}
        self.drop = set()
        self.bad_row = None
        self.flat = False

    def signals(self):
        rises = [self.FIRST + k * self.PERIOD for k in range(len(smoke.CYCLES))]
        clk = Signal(0)
        for rise in rises:
            clk.move(rise, VDD).move(rise + self.HIGH, 0)
        out = {"v(clk)": clk}

        for bit in smoke.BITS:
            rdata = Signal(0)
            for cycle, rise in enumerate(rises):
                word = smoke.CYCLES[cycle]["raddr"]
                value = self.rdata.get((cycle, bit), smoke.words_before(cycle)[word] >> bit & 1)
                rdata.move(rise + self.read.get((cycle, bit), self.READ), VDD * value)
            out[f"v(rdata{bit})"] = rdata

        final = smoke.words_before(len(smoke.CYCLES))
        for word in smoke.WORDS:
            for bit in smoke.BITS:
                before = smoke.STORED.get(word, 0) >> bit & 1
                after = final[word] >> bit & 1
                q = self.q.get((word, bit), after)
                qb = self.qb.get((word, bit), 1 - after)
                name = f"v(xblock.xbit_{word}_{bit}" + ("_" if self.flat else ".")
                out[f"{name}q)"] = Signal(VDD * before).move(rises[0] + self.WRITE, VDD * q)
                out[f"{name}qb)"] = Signal(VDD * (1 - before)).move(rises[0] + self.WRITE, VDD * qb)
        return {name: signal for name, signal in out.items() if name not in self.drop}

    def write(self, path):
        return write_table(path, self.signals(), self.STOP, STEP, self.bad_row)


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, run):
        return run.write(os.path.join(self.folder.name, "smoke.txt"))

    def figures(self, run):
        lines = smoke.report(Waves(self.path(run)), VDD)
        return dict(line.split(" = ") for line in lines if not line.startswith("#"))


class Figures(Case):
    def test_a_clean_run_has_no_errors(self):
        figures = self.figures(Run())
        self.assertEqual(figures["errors"], "0")
        self.assertAlmostEqual(float(figures["read_ns"]), 1.0, delta=STEP / NS)

    def test_the_slowest_bit_sets_the_read_time(self):
        run = Run()
        run.read[(1, 4)] = 1.7 * NS
        self.assertAlmostEqual(float(self.figures(run)["read_ns"]), 1.7, delta=STEP / NS)

    def test_a_wrong_rdata_bit_counts_once(self):
        for cycle in (0, 1):
            run = Run()
            run.rdata[(cycle, 2)] = 1 - (smoke.words_before(cycle)[smoke.CYCLES[cycle]["raddr"]] >> 2 & 1)
            figures = self.figures(run)
            self.assertEqual((figures["read_errors"], figures["stored_errors"], figures["errors"]), ("1", "0", "1"))

    def test_a_wrong_stored_bit_counts_once(self):
        for word, bit in ((3, 0), (6, 1), (0, 7)):
            run = Run()
            wanted = smoke.words_before(2)[word] >> bit & 1
            run.q[(word, bit)] = 1 - wanted
            run.qb[(word, bit)] = wanted
            figures = self.figures(run)
            self.assertEqual((figures["read_errors"], figures["stored_errors"], figures["errors"]), ("0", "1", "1"))

    def test_an_extracted_block_names_its_cells_flat(self):
        run = Run()
        run.flat = True
        self.assertEqual(self.figures(run)["errors"], "0")
        run.q[(3, 0)] = 0
        run.qb[(3, 0)] = 1
        self.assertEqual(self.figures(run)["stored_errors"], "1")

    def test_a_bit_with_only_qb_wrong_counts(self):
        run = Run()
        run.qb[(3, 5)] = 1
        self.assertEqual(self.figures(run)["stored_errors"], "1")


class BadInput(Case):
    def run_main(self, path):
        with contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()):
            code = smoke.main([str(path), "--vdd", str(VDD)])
        return code, out.getvalue()

    def test_a_clean_file_exits_zero(self):
        code, out = self.run_main(self.path(Run()))
        self.assertEqual(code, 0)
        self.assertIn("errors = 0", out.splitlines())

    def test_a_missing_file_fails(self):
        code, out = self.run_main(os.path.join(self.folder.name, "none.txt"))
        self.assertEqual((code, out), (1, ""))

    def test_a_garbled_row_fails(self):
        run = Run()
        run.bad_row = 40
        code, out = self.run_main(self.path(run))
        self.assertEqual((code, out), (1, ""))

    def test_a_missing_column_fails(self):
        run = Run()
        run.drop = {"v(xblock.xbit_7_7.qb)"}
        with self.assertRaises(WaveError):
            smoke.report(Waves(self.path(run)), VDD)

    def test_no_rdata_crossing_in_the_second_cycle_fails(self):
        run = Run()
        run.rdata = {(1, bit): smoke.words_before(1)[smoke.CYCLES[0]["raddr"]] >> bit & 1 for bit in smoke.BITS}
        with self.assertRaisesRegex(WaveError, "no RDATA bit crosses"):
            smoke.report(Waves(self.path(run)), VDD)
        code, out = self.run_main(self.path(run))
        self.assertEqual((code, out), (1, ""))

    def test_one_clock_edge_is_too_few(self):
        run = Run()
        run.STOP = 8 * NS
        with self.assertRaises(WaveError):
            smoke.report(Waves(self.path(run)), VDD)


class Deck(unittest.TestCase):
    def test_the_deck_presets_and_drives_what_the_script_expects(self):
        text = (FOLDER / "smoke.sp").read_text()
        stored = {}
        for word, bit, node, level in re.findall(r"v\(xblock\.xbit_(\d)_(\d)\.(qb?)\)=(\{vdd\}|0)", text):
            one = (level == "{vdd}") == (node == "q")
            stored[(int(word), int(bit), node)] = one
        self.assertEqual(len(stored), 128)
        for (word, bit, _), one in stored.items():
            self.assertEqual(one, bool(smoke.STORED.get(word, 0) >> bit & 1), (word, bit))

        levels = {}
        for name, source in re.findall(r"(?m)^v(we|waddr\d|wdata\d|raddr\d) \1 0 (.*)$", text):
            found = re.findall(r"\{vdd\}|(?<![\w*.])0(?![\w.])", source.replace("pwl(0 ", "pwl("))
            levels[name] = (found[0] == "{vdd}", found[-1] == "{vdd}")
        for cycle, values in enumerate(smoke.CYCLES):
            self.assertEqual(levels["we"][cycle], bool(values["we"]))
            for group, width in (("waddr", 3), ("wdata", 8), ("raddr", 3)):
                for bit in range(width):
                    self.assertEqual(levels[f"{group}{bit}"][cycle], bool(values[group] >> bit & 1), (group, bit, cycle))


if __name__ == "__main__":
    unittest.main()
