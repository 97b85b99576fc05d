"""Tests of tb/decode/decode.py and tb/decode/boundaries.py."""

import contextlib
import importlib
import io
import json
import os
import re
import stat
import subprocess
import sys
import tempfile
import textwrap
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "tb" / "decode"
sys.path.insert(0, str(FOLDER))
decode = importlib.import_module("decode")
boundaries = importlib.import_module("boundaries")
from readpath import WaveError, Waves  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
from pwl import VDD, Signal, write_table  # noqa: E402

NS = 1e-9
PS = 1e-12
STEP = 5 * PS


class Run:
    """Waveforms of decode.sp with order 0 and delays that a test may change per cycle.

    Cycle 0 writes 1 into word 0 and reads word 5, cycle 1 reads word 2. Times are in seconds after CLK.
    """

    FIRST, HIGH, PERIOD, STOP = 3 * NS, 4 * NS, 8 * NS, 19 * NS

    def __init__(self, order=0):
        self.order = order
        self.cycles = decode.cycles(order)
        self.ckb = [150 * PS, 150 * PS]
        self.ck = [550 * PS, 550 * PS]
        self.ckl = [900 * PS, 900 * PS]
        self.cklb = [1200 * PS, 1200 * PS]
        self.gate = {(port, k): 700 * PS for port in ("read", "write") for k in range(2)}
        self.gate[("write", 0)] = self.gate[("write", 1)] = 720 * PS
        self.ckb_fall = [250 * PS, 250 * PS]
        self.ck_fall = [600 * PS, 600 * PS]
        self.ckl_fall = [1650 * PS, 1650 * PS]
        self.cklb_fall = [1900 * PS, 1900 * PS]
        self.wordline_fall = {(line, k): 1200 * PS for line in ("rwl", "wwl") for k in range(2)}
        self.wordline_fall[("wwl", 0)] = self.wordline_fall[("wwl", 1)] = 1150 * PS
        self.pulses = []
        self.words = decode.words_before(order, 2)
        self.rdata = [decode.words_before(order, k)[values["raddr"]] for k, values in enumerate(self.cycles)]
        self.wbl = [1500 * PS, 1500 * PS]
        self.wbl_start = 1 - self.cycles[0]["wdata"]
        self.drop = set()
        self.bad_row = None

    def signals(self):
        rises = [self.FIRST + k * self.PERIOD for k in range(2)]
        falls = [rise + self.HIGH for rise in rises]
        clk, ck, ckb, ckl, cklb = Signal(0), Signal(0), Signal(VDD), Signal(0), Signal(VDD)
        for k in range(2):
            clk.move(rises[k], VDD).move(falls[k], 0)
            ckb.move(rises[k] + self.ckb[k], 0).move(falls[k] + self.ckb_fall[k], VDD)
            ck.move(rises[k] + self.ck[k], VDD).move(falls[k] + self.ck_fall[k], 0)
            ckl.move(rises[k] + self.ckl[k], VDD).move(falls[k] + self.ckl_fall[k], 0)
            cklb.move(rises[k] + self.cklb[k], 0).move(falls[k] + self.cklb_fall[k], VDD)
        out = {"v(clk)": clk, "v(ck)": ck, "v(ckb)": ckb, "v(ckl)": ckl, "v(cklb)": cklb}

        selected = {k: {("read", v["raddr"])} | ({("write", v["waddr"])} if v["we"] else set()) for k, v in enumerate(self.cycles)}
        for port, line in (("read", "rwl"), ("write", "wwl")):
            for row in range(8):
                gate, wordline = Signal(VDD), Signal(0)
                for k in range(2):
                    if (port, row) in selected[k]:
                        gate.move(rises[k] + self.gate[(port, k)], 0).move(falls[k] + 300 * PS, VDD)
                        wordline.move(rises[k] + self.gate[(port, k)] + 100 * PS, VDD)
                        wordline.move(falls[k] + self.wordline_fall[(line, k)], 0)
                for name, start, stop, level in self.pulses:
                    if name == f"v({line}{row})":
                        wordline.pulse(start, stop, level)
                out[f"v(xrow{row}.x{port}_driver.wlb)"] = gate
                out[f"v({line}{row})"] = wordline
        for row in range(8):
            out[f"v(xrow{row}.xbit.q)"] = Signal(VDD * decode.STORED.get(row, 0)).move(rises[1] + 1 * NS, VDD * self.words.get(row, 0))
        rdata, wbl = Signal(0), Signal(VDD * self.wbl_start)
        for k in range(2):
            rdata.move(rises[k] + 2 * NS, VDD * self.rdata[k])
            wbl.move(rises[k] + self.wbl[k], VDD * self.cycles[k]["wdata"])
        out["v(rdata)"] = rdata
        out["v(wbl)"] = wbl
        return {name: signal for name, signal in out.items() if name not in self.drop}

    def write(self, path):
        return write_table(path, self.signals(), self.STOP, STEP, self.bad_row)


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def waves(self, run):
        return Waves(run.write(os.path.join(self.folder.name, "decode.txt")))

    def main(self, path, *args, order=None):
        """Exit status and printed lines of decode.py on path, with SIGNOFF_ORDER set to order or unset."""
        printed = io.StringIO()
        with mock.patch.dict(os.environ), contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
            os.environ.pop("SIGNOFF_ORDER", None)
            if order is not None:
                os.environ["SIGNOFF_ORDER"] = order
            try:
                status = decode.main([str(path), "--vdd", str(VDD), *args])
            except SystemExit as exit:
                status = exit.code
        return status, printed.getvalue().splitlines()

    def figures(self, run, *args):
        status, lines = self.main(run.write(os.path.join(self.folder.name, "decode.txt")), *args)
        self.assertEqual(status, 0)
        return dict(line.split(" = ") for line in lines if not line.startswith("#"))


class Figures(Case):
    def test_every_figure_is_printed_from_the_delays(self):
        for order in (0, 1):
            run = Run(order=order)
            run.wbl = [1500 * PS, 1700 * PS]
            figures = self.figures(run, "--order", str(order))
            expected = {"rise_margin_ps": 700 - 550, "clk_latch_closed_ps": 550, "clk_gate_open_ps": 700,
                        "fall_margin_ps": 1650 - 1200, "clk_wordline_closed_ps": 1200, "clk_latch_open_ps": 1650,
                        "clk_wbl_ps": 1700}
            self.assertEqual(set(figures), set(expected) | {"errors"})
            for name, value in expected.items():
                self.assertAlmostEqual(float(figures[name]), value, delta=1, msg=f"order {order}: {name}")
            self.assertEqual(figures["errors"], "0")

    def test_errors_counts_every_fault(self):
        run = Run()
        run.pulses = [("v(rwl7)", Run.FIRST + 600 * PS, Run.FIRST + 900 * PS, 0.5),
                      ("v(wwl3)", Run.FIRST + Run.PERIOD + 600 * PS, Run.FIRST + Run.PERIOD + 900 * PS, 0.5)]
        status, lines = self.main(run.write(os.path.join(self.folder.name, "decode.txt")), "--order", "0")
        self.assertEqual(status, 0)
        self.assertEqual(len([line for line in lines if line.startswith("# cycle")]), 2, lines)
        self.assertIn("errors = 2", lines)


class Margins(Case):
    def test_nominal_margins_follow_the_clocks(self):
        (rise, closed, opened), (fall, wordline, latch) = decode.margins(self.waves(Run()), VDD)
        self.assertAlmostEqual(closed, 550 * PS, delta=STEP)
        self.assertAlmostEqual(opened, 700 * PS, delta=STEP)
        self.assertAlmostEqual(rise, 150 * PS, delta=STEP)
        self.assertAlmostEqual(wordline, 1200 * PS, delta=STEP)
        self.assertAlmostEqual(latch, 1650 * PS, delta=STEP)
        self.assertAlmostEqual(fall, 450 * PS, delta=STEP)

    def test_closing_waits_for_the_later_path(self):
        run = Run()
        run.ckb = [700 * PS, 700 * PS]
        (rise, closed, _), _ = decode.margins(self.waves(run), VDD)
        self.assertAlmostEqual(closed, 700 * PS, delta=STEP)
        self.assertAlmostEqual(rise, 0, delta=STEP)

    def test_closing_takes_the_first_device_of_each_path(self):
        run = Run()
        run.ckl = [500 * PS, 500 * PS]
        (_, closed, _), _ = decode.margins(self.waves(run), VDD)
        self.assertAlmostEqual(closed, 500 * PS, delta=STEP)

    def test_late_taps_that_move_after_clk_falls_leave_the_closing_to_ck(self):
        run = Run()
        run.ckl = [4200 * PS, 4200 * PS]
        run.cklb = [4400 * PS, 4400 * PS]
        run.ckl_fall = [1650 * PS, 1650 * PS]
        run.cklb_fall = [1900 * PS, 1900 * PS]
        (rise, closed, _), (_, _, latch) = decode.margins(self.waves(run), VDD)
        self.assertAlmostEqual(closed, 550 * PS, delta=STEP)
        self.assertAlmostEqual(rise, 150 * PS, delta=STEP)

    def test_a_late_tap_that_never_moves_fails(self):
        run = Run()
        waves = self.waves(run)
        waves.columns["v(cklb)"] = [VDD] * len(waves.time)
        with self.assertRaises(WaveError):
            decode.margins(waves, VDD)

    def test_a_late_clock_that_rises_and_never_falls_fails(self):
        run = Run()
        signals = run.signals()
        signals["v(ckl)"] = Signal(0).move(Run.FIRST + 900 * PS, VDD)
        path = write_table(os.path.join(self.folder.name, "decode.txt"), signals, run.STOP, STEP)
        with self.assertRaisesRegex(WaveError, "do not all move after CLK falls"):
            decode.margins(Waves(path), VDD)
        self.assertEqual(self.main(path, "--order", "0"), (1, []))

    def test_opening_takes_the_earlier_path_in_both_orders(self):
        run = Run()
        run.cklb_fall = [1300 * PS, 1300 * PS]
        _, (_, _, latch) = decode.margins(self.waves(run), VDD)
        self.assertAlmostEqual(latch, 1300 * PS, delta=STEP)
        run = Run()
        run.ckl_fall = [2100 * PS, 2100 * PS]
        _, (_, _, latch) = decode.margins(self.waves(run), VDD)
        self.assertAlmostEqual(latch, 1900 * PS, delta=STEP)

    def test_the_first_gate_and_the_worst_cycle_set_the_rising_margin(self):
        for early, late in ((0, 1), (1, 0)):
            run = Run()
            run.gate[("read", early)] = 620 * PS
            run.gate[("read", late)] = 800 * PS
            run.gate[("write", 0)] = 800 * PS
            (rise, _, opened), _ = decode.margins(self.waves(run), VDD)
            self.assertAlmostEqual(opened, 620 * PS, delta=STEP)
            self.assertAlmostEqual(rise, 70 * PS, delta=STEP)

    def test_the_last_wordline_sets_the_falling_margin(self):
        for read, write in ((1300 * PS, 1150 * PS), (1150 * PS, 1300 * PS)):
            run = Run()
            run.wordline_fall[("rwl", 0)], run.wordline_fall[("wwl", 0)] = read, write
            _, (fall, wordline, _) = decode.margins(self.waves(run), VDD)
            self.assertAlmostEqual(wordline, 1300 * PS, delta=STEP)
            self.assertAlmostEqual(fall, 350 * PS, delta=STEP)

    def test_a_gate_and_wordline_that_move_after_clk_falls_still_count(self):
        run = Run()
        run.HIGH = 500 * PS
        run.gate = {key: 550 * PS for key in run.gate}
        run.wordline_fall = {key: 1500 * PS for key in run.wordline_fall}
        run.ckl = [300 * PS, 300 * PS]
        run.cklb = [400 * PS, 400 * PS]
        run.ck = [400 * PS, 400 * PS]
        (rise, _, opened), (fall, wordline, _) = decode.margins(self.waves(run), VDD)
        self.assertAlmostEqual(opened, 550 * PS, delta=STEP)
        self.assertAlmostEqual(rise, 250 * PS, delta=STEP)
        self.assertAlmostEqual(wordline, 1500 * PS, delta=STEP)
        self.assertAlmostEqual(fall, 150 * PS, delta=STEP)

    def test_a_cycle_with_no_wordline_fails(self):
        waves = self.waves(Run())
        for name in decode.wordlines():
            waves.columns[name] = [0.0] * len(waves.time)
        with self.assertRaisesRegex(WaveError, "no wordline rises"):
            decode.margins(waves, VDD)

    def test_a_wordline_that_outlives_the_latch_gives_a_negative_margin(self):
        run = Run()
        run.wordline_fall[("rwl", 1)] = 1750 * PS
        _, (fall, _, _) = decode.margins(self.waves(run), VDD)
        self.assertAlmostEqual(fall, -100 * PS, delta=STEP)


class Failures(Case):
    def test_a_clean_run_has_none(self):
        self.assertEqual(decode.failures(self.waves(Run()), VDD, 0), [])

    def test_an_unselected_pulse_just_past_a_tenth_of_vdd_fails(self):
        for level, count in ((0.13, 1), (0.11, 0)):
            run = Run()
            run.pulses = [("v(rwl7)", Run.FIRST + 600 * PS, Run.FIRST + 900 * PS, level)]
            found = decode.failures(self.waves(run), VDD, 0)
            self.assertEqual(len(found), count, found)

    def test_a_selected_wordline_short_of_nine_tenths_fails(self):
        run = Run()
        run.drop = set()
        waves = self.waves(run)
        waves.columns["v(rwl5)"] = [min(value, 0.88 * VDD) for value in waves.columns["v(rwl5)"]]
        found = decode.failures(waves, VDD, 0)
        self.assertTrue(any("rwl5" in line for line in found), found)
        waves.columns["v(rwl5)"] = [min(value, 0.92 * VDD) for value in self.waves(Run()).columns["v(rwl5)"]]
        self.assertEqual(decode.failures(waves, VDD, 0), [])

    def test_a_lost_write_and_a_wrong_read_fail(self):
        run = Run()
        run.words = {0: 0, 5: 1}
        found = decode.failures(self.waves(run), VDD, 0)
        self.assertEqual(found, ["word 0 ends at 0.000 V and should hold 1"])
        run = Run()
        run.rdata = [1, 1]
        found = decode.failures(self.waves(run), VDD, 0)
        self.assertEqual(len(found), 1)
        self.assertIn("RDATA", found[0])

    def test_rdata_just_either_side_of_its_levels(self):
        # cycle 0 reads a 1 and cycle 1 a 0; the limits are 0.9 and 0.1 of VDD
        for levels, cycle in (([0.91, 0], None), ([0.89, 0], 0), ([1, 0.09], None), ([1, 0.11], 1)):
            run = Run()
            run.rdata = levels
            found = decode.failures(self.waves(run), VDD, 0)
            if cycle is None:
                self.assertEqual(found, [], levels)
            else:
                self.assertEqual(len(found), 1, found)
                self.assertTrue(found[0].startswith(f"cycle {cycle}: RDATA is"), found)

    def test_a_clean_run_in_the_other_order_has_none(self):
        self.assertEqual(decode.failures(self.waves(Run(order=1)), VDD, 1), [])
        self.assertNotEqual(decode.failures(self.waves(Run(order=1)), VDD, 0), [])

    def test_order_one_expects_the_write_in_the_second_cycle(self):
        self.assertEqual(decode.words_before(1, 1), {row: int(row == 5) for row in range(8)})
        self.assertEqual(decode.words_before(1, 2)[0], 1)
        self.assertEqual(decode.words_before(0, 1)[0], 1)


class WriteData(Case):
    def test_the_slower_wbl_edge_is_taken_in_both_orders(self):
        for order in (0, 1):
            for first, second in ((1500 * PS, 2500 * PS), (2500 * PS, 1500 * PS)):
                run = Run(order=order)
                run.wbl = [first, second]
                self.assertAlmostEqual(decode.write_data(self.waves(run), VDD, order), 2500 * PS, delta=STEP)

    def test_wbl_just_either_side_of_half_vdd_before_the_first_edge(self):
        # a cycle counts only where WBL stands at the other side of half VDD from its new value
        for order, start, counted in ((0, 0.49, True), (0, 0.51, False), (1, 0.51, True), (1, 0.49, False)):
            run = Run(order=order)
            run.wbl = [2500 * PS, 1500 * PS]
            run.wbl_start = start
            wanted = 2500 * PS if counted else 1500 * PS
            self.assertAlmostEqual(decode.write_data(self.waves(run), VDD, order), wanted, delta=STEP, msg=(order, start))

    def test_a_wbl_that_starts_at_the_new_value_counts_only_its_move(self):
        run = Run()
        waves = self.waves(run)
        waves.columns["v(wbl)"] = [VDD if time < Run.FIRST + Run.PERIOD + 1.5 * NS else 0.0 for time in waves.time]
        self.assertAlmostEqual(decode.write_data(waves, VDD, 0), 1500 * PS, delta=STEP)

    def test_a_wbl_that_never_moves_fails(self):
        waves = self.waves(Run())
        waves.columns["v(wbl)"] = [0.0] * len(waves.time)
        with self.assertRaises(WaveError):
            decode.write_data(waves, VDD, 0)


class BadInput(Case):
    def test_a_missing_column_fails(self):
        run = Run()
        run.drop = {"v(cklb)"}
        with self.assertRaises(WaveError):
            decode.margins(self.waves(run), VDD)

    def test_a_garbled_row_fails(self):
        run = Run()
        run.bad_row = 10
        with self.assertRaises(WaveError):
            self.waves(run)

    def test_a_missing_file_fails_from_the_command_line(self):
        self.assertEqual(decode.main([os.path.join(self.folder.name, "none.txt"), "--vdd", "1.2"]), 1)

    def test_a_cycle_with_no_gate_fails(self):
        run = Run()
        waves = self.waves(run)
        for row in range(8):
            for port in ("read", "write"):
                waves.columns[f"v(xrow{row}.x{port}_driver.wlb)"] = [VDD] * len(waves.time)
        with self.assertRaises(WaveError):
            decode.margins(waves, VDD)

    def test_one_clock_edge_is_too_few(self):
        run = Run()
        run.STOP = 9 * NS
        with self.assertRaises(WaveError):
            decode.failures(self.waves(run), VDD, 0)


class Deck(unittest.TestCase):
    def inputs(self, text, order):
        """The inputs of each cycle that the deck's first_* and second_* parameters give for the order."""
        params = dict(re.findall(r"\b((?:first|second)_\w+)=\{([^}]*)\}", text))
        sources = re.findall(r"(?m)^v\w+ (\w+) 0 pwl\(0 \{first_(\w+)\} .*\{second_\2\}\)$", text)
        self.assertEqual(len(sources), 8, sources)
        found = []
        for cycle in ("first", "second"):
            values = dict.fromkeys(decode.VALUES_A, 0)
            for node, name in sources:
                level = eval(params[f"{cycle}_{name}"], {"__builtins__": {}}, {"order": order, "vdd": 1})
                self.assertIn(level, (0, 1), name)
                group, bit = re.fullmatch(r"([a-z]+)(\d?)", node).groups()
                values[group] += int(level) << int(bit or 0)
            found.append(values)
        return found

    def test_the_inputs_and_stored_bits_agree_with_the_deck(self):
        text = (FOLDER / "decode.sp").read_text()
        for order in (0, 1):
            self.assertEqual(self.inputs(text, order), decode.cycles(order), f"order {order}")

        levels = {"0": 0, "{vdd}": 1}
        stored = dict(re.findall(r"v\(xrow(\d)\.xbit\.q\)=(\S+)", text))
        complement = dict(re.findall(r"v\(xrow(\d)\.xbit\.qb\)=(\S+)", text))
        self.assertEqual(set(stored), set(complement))
        self.assertEqual(set(map(int, stored)), set(decode.ROWS))
        for row, level in stored.items():
            self.assertIn(level, levels, f"word {row}")
            self.assertIn(complement[row], levels, f"word {row}")
            self.assertEqual(levels[level], decode.STORED.get(int(row), 0), f"word {row}")
            self.assertEqual(levels[complement[row]], 1 - levels[level], f"word {row}")


class Order(Case):
    def test_the_order_comes_from_signoff_order(self):
        # a run read in the other order fails, as WBL then never moves
        paths = {order: Run(order=order).write(os.path.join(self.folder.name, f"decode{order}.txt")) for order in (0, 1)}
        for text, order in ((None, 0), ("1.0", 1), ("0", 0)):
            status, lines = self.main(paths[order], order=text)
            self.assertEqual(status, 0, text)
            self.assertEqual(lines, self.main(paths[order], "--order", str(order))[1], text)
            self.assertEqual(self.main(paths[1 - order], order=text)[0], 1, text)
        for text in ("2", "x", "0.5", "inf", "nan"):
            status, lines = self.main(paths[0], order=text)
            self.assertNotEqual(status, 0, text)
            self.assertEqual(lines, [], text)


class Search(unittest.TestCase):
    def test_the_boundary_is_the_least_passing_grid_value(self):
        for boundary in (10, 370, 1270):
            seen = []

            def check(value, boundary=boundary):
                seen.append(value)
                return value >= boundary

            self.assertEqual(boundaries.search(check, 0, 1280), boundary)
            self.assertTrue(all(value % 10 == 0 for value in seen))

    def test_ends_that_do_not_bracket_fail(self):
        with self.assertRaises(boundaries.SearchError):
            boundaries.search(lambda value: True, 0, 1280)
        with self.assertRaises(boundaries.SearchError):
            boundaries.search(lambda value: False, 0, 1280)
        with self.assertRaises(boundaries.SearchError):
            boundaries.search(lambda value: value > 5, 0, 1285)

    def test_timing_moves_only_the_searched_input(self):
        hold = boundaries.timing("hold", 620)
        self.assertEqual({hold[f"tmove_{group}"] for group in boundaries.GROUPS}, {0.62})
        setup = boundaries.timing("setup_waddr", 2500)
        self.assertAlmostEqual(setup["tmove_waddr"], boundaries.HIGH + boundaries.LOW - 2.5)
        self.assertEqual(setup["tmove_we"], boundaries.HIGH + boundaries.EARLY)
        low = boundaries.timing("min_low", 3000)
        self.assertEqual(low["tlow"], 3.0)
        with self.assertRaises(boundaries.SearchError):
            boundaries.timing("setup_clk", 100)

    def test_set_params_needs_exactly_one_numeric_parameter(self):
        text = ".param thigh=4 tlow=4\n.param tperiod={thigh + tlow}\n"
        self.assertEqual(boundaries.set_params(text, {"tlow": 2.5}), ".param thigh=4 tlow=2.5\n.param tperiod={thigh + tlow}\n")
        with self.assertRaises(boundaries.SearchError):
            boundaries.set_params(text, {"tperiod": 3})
        with self.assertRaises(boundaries.SearchError):
            boundaries.set_params(text + ".param tlow=3\n", {"tlow": 2})

    def test_the_deck_has_every_parameter_the_search_sets(self):
        text = boundaries.DECK.read_text()
        values = boundaries.timing("min_low", 3000)
        values["order"] = 1
        boundaries.set_params(text, values)


class Published(unittest.TestCase):
    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "published.txt"
        path.write_text(text)
        return path

    def full(self):
        return "".join(f"{quantity} 1000 ss_hot\n" for quantity in boundaries.RANGES)

    def test_a_full_table_reads(self):
        found = boundaries.read_published(self.write("# comment\n" + self.full().replace("hold 1000", "hold -180")))
        self.assertEqual(found["hold"], (-180, "ss_hot"))
        self.assertEqual(found["min_low"], (1000, "ss_hot"))

    def test_a_garbled_missing_or_repeated_row_fails(self):
        for text in (self.full().replace("hold 1000", "hold 1.0e3"), self.full().replace("hold 1000 ss_hot\n", ""),
                     self.full() + "hold 900 ff_cold\n", self.full() + "setup_clk 10 tt\n"):
            with self.assertRaises(boundaries.SearchError):
                boundaries.read_published(self.write(text))
        with self.assertRaises(boundaries.SearchError):
            boundaries.read_published(Path(self.write("")).parent / "none.txt")

    def test_the_committed_table_reads(self):
        boundaries.read_published()


if __name__ == "__main__":
    unittest.main()


class Command(unittest.TestCase):
    # boundaries.py end to end, with a stand-in for ngspice that passes a run when each searched time is at
    # least the boundary given to it, and writes a clean or a failing decode.txt accordingly.

    FAKE = textwrap.dedent("""\
        #!{python}
        import json, re, shutil, sys
        deck = open("run.sp").read()
        if "{mode}" == "error":
            print("Error: no such vector")
            sys.exit(1)
        params = dict(re.findall(r"\\b(\\w+)=([-0-9.eE+]+)(?=\\s|$)", "\\n".join(l for l in deck.splitlines() if l.startswith(".param"))))
        params = {{name: float(value) for name, value in params.items()}}
        high, low, early = {high}, {low}, {early}
        moves = {{group: params["tmove_" + group] for group in ("we", "waddr", "wdata", "raddr")}}
        if abs(params["tlow"] - low) > 1e-9:
            quantity, value = "min_low", params["tlow"]
        elif len(set(moves.values())) == 1 and abs(moves["we"] - high - early) > 1e-9:
            quantity, value = "hold", moves["we"]
        else:
            group = [g for g, at in moves.items() if abs(at - high - early) > 1e-9][0]
            quantity, value = "setup_" + group, high + low - moves[group]
        bounds = json.loads('{bounds}')
        order = int(params["order"])
        passes = round(value * 1000) >= bounds[quantity]
        shutil.copy("{folder}/" + ("good" if passes else "bad") + str(order) + ".txt", "decode.txt")
        """)

    def setUp(self):
        self.temp = tempfile.TemporaryDirectory()
        self.addCleanup(self.temp.cleanup)
        self.folder = Path(self.temp.name)
        for order in (0, 1):
            Run(order=order).write(self.folder / f"good{order}.txt")
            bad = Run(order=order)
            bad.pulses = [("v(rwl7)", Run.FIRST + 600 * PS, Run.FIRST + 900 * PS, 0.5)]
            bad.write(self.folder / f"bad{order}.txt")

    def command(self, mode, bounds, corner="ss_hot"):
        tools = self.folder / "bin"
        tools.mkdir(exist_ok=True)
        fake = tools / "ngspice"
        fake.write_text(self.FAKE.format(python=sys.executable, mode=mode, folder=self.folder, bounds=json.dumps(bounds),
                                         high=boundaries.HIGH, low=boundaries.LOW, early=boundaries.EARLY))
        fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
        env = {**os.environ, "PATH": f"{tools}:{os.environ['PATH']}", "SIGNOFF_DIR": str(self.folder / "runs"),
               "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.2",
               "SIGNOFF_CORNER": corner}
        args = [sys.executable, str(FOLDER / "boundaries.py"), *mode.split()[1:]]
        return subprocess.run(args, capture_output=True, text=True, env=env)

    def figures(self, done):
        self.assertEqual(done.returncode, 0, done.stderr)
        return dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)

    def test_search_finds_each_boundary(self):
        bounds = {quantity: 370 if quantity != "hold" else -180 for quantity in boundaries.RANGES}
        bounds["min_low"] = 4080
        figures = self.figures(self.command("good search --only hold --only min_low", bounds))
        self.assertEqual(figures, {"hold_ps": "-180", "min_low_ps": "4080"})

    def test_check_passes_the_published_boundaries(self):
        published = boundaries.read_published()
        bounds = {quantity: value for quantity, (value, _) in published.items()}
        for corner in ("ss_hot", "ff_cold"):
            figures = self.figures(self.command("good check", bounds, corner))
            self.assertEqual(figures, {"published_errors": "0", "early_passes": "0"})

    def test_check_counts_figures_that_are_not_boundaries(self):
        published = boundaries.read_published()
        setters = [quantity for quantity, (_, corner) in published.items() if corner == "ss_hot"]
        bounds = {quantity: value for quantity, (value, _) in published.items()}
        bounds[setters[0]] -= 20
        figures = self.figures(self.command("good check", bounds))
        self.assertEqual(figures["early_passes"], "1")
        bounds[setters[0]] += 30
        figures = self.figures(self.command("good check", bounds))
        self.assertEqual(figures["early_passes"], "0")
        self.assertEqual(figures["published_errors"], "2")

    def test_simulator_error_fails(self):
        done = self.command("error check", {})
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("ngspice failed", done.stderr)
        self.assertNotIn("published_errors", done.stdout)

    def test_outside_signoff_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(FOLDER / "boundaries.py"), "check"], capture_output=True, text=True, env=env)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not set", done.stderr)
