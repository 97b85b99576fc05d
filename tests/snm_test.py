"""Tests of tb/bitcell/snm.py, the hold static noise margin."""

import importlib.util
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tb" / "bitcell" / "snm.py"
CASES = ROOT / "tests" / "cases" / "snm"

spec = importlib.util.spec_from_file_location("snm", SCRIPT)
snm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(snm)

VDD = 1.2


def inverter(low_knee, high_knee, high=VDD, low=0.0):
    """Piecewise-linear transfer curve: high up to low_knee, low from high_knee, a straight line between."""

    def output(x):
        if x <= low_knee:
            return high
        if x >= high_knee:
            return low
        return high + (low - high) * (x - low_knee) / (high_knee - low_knee)

    return output


def sweep(knees=(), steps=1200):
    """0 to VDD in equal steps (1 mV by default), with the knees added so that the polyline has the exact corners."""
    return sorted({round(VDD * step / steps, 12) for step in range(steps + 1)} | set(knees))


def write(path, rows):
    lines = [" v-sweep           v(xdut.q)         v(xdut.qb)"]
    lines += [f" {q / VDD if forced is None else forced:.10e}  {q:.10e}  {qb:.10e}" for forced, q, qb in rows]
    path.write_text("\n".join(lines) + "\n")


def cell_files(folder, drives_qb, drives_q, knees=(), steps=1200):
    """The two sweeps of a cell whose Q drives QB through drives_qb and QB drives Q through drives_q."""
    force_q, force_qb = folder / "hold_q.txt", folder / "hold_qb.txt"
    write(force_q, [(q / VDD, q, drives_qb(q)) for q in sweep(knees, steps)])
    write(force_qb, [(qb / VDD, drives_q(qb), qb) for qb in sweep(knees, steps)])
    return force_q, force_qb


def run(*args):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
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


class ClosedForm(Folder):
    # Cells of piecewise-linear inverters, all at VDD = 1.2 V with rails for levels unless stated.
    # Curve A is QB = fB(Q), curve B is Q = fA(QB), and an inverter (a, b) is high up to a and low from b.
    # The largest square in a lobe has its diagonal on a 45 degree line through a knee of one curve,
    # so the side is the x distance from that knee to the other curve along that line.

    def margins(self, drives_qb, drives_q, knees):
        code, figures, error = run(*cell_files(self.folder, drives_qb, drives_q, knees))
        self.assertEqual(code, 0, error)
        return figures

    def test_just_over_limit(self):
        # fB = (0.0825, 0.1325), fA = (0.55, 0.60).
        # Q = 0 lobe: the line y = x + 0.60 through the knee (0, 0.60) of curve B meets the slope of A,
        # y = 1.2 (0.1325 - x) / 0.05, where x + 0.60 = 3.18 - 24 x, so x = 2.58 / 25 = 0.1032 V.
        # The other knee (0.0825, 1.2) gives only 0.0825 V.
        # Q = 1 lobe: the line y = x - 0.1325 through (0.1325, 0) meets the slope of B,
        # x = 24 (0.60 - y), where 25 x = 17.58, so x = 0.7032 and the side is 0.7032 - 0.1325 = 0.5707 V.
        figures = self.margins(inverter(0.0825, 0.1325), inverter(0.55, 0.60), (0.0825, 0.1325, 0.55, 0.60))
        self.assertAlmostEqual(figures["snm_q0_mv"], 103.2, delta=0.1)
        self.assertAlmostEqual(figures["snm_q1_mv"], 570.7, delta=0.1)
        self.assertAlmostEqual(figures["snm_mv"], 103.2, delta=0.1)
        self.assertGreater(figures["snm_mv"], 100)

    def test_just_under_limit(self):
        # fB = (0.075, 0.125), fA = (0.55, 0.60).
        # Q = 0 lobe: x + 0.60 = 1.2 (0.125 - x) / 0.05 = 3.0 - 24 x, so x = 2.4 / 25 = 0.096 V.
        # Q = 1 lobe: through (0.125, 0), 25 x = 24 * 0.725 = 17.4, so 0.696 - 0.125 = 0.571 V.
        figures = self.margins(inverter(0.075, 0.125), inverter(0.55, 0.60), (0.075, 0.125, 0.55, 0.60))
        self.assertAlmostEqual(figures["snm_q0_mv"], 96.0, delta=0.1)
        self.assertAlmostEqual(figures["snm_q1_mv"], 571.0, delta=0.1)
        self.assertAlmostEqual(figures["snm_mv"], 96.0, delta=0.1)
        self.assertLess(figures["snm_mv"], 100)

    def test_unequal_lobes_either_order(self):
        # fB = (0.35, 0.55), fA = (0.60, 0.70).
        # Q = 0 lobe: through (0, 0.70), x + 0.70 = 6 (0.55 - x), so x = 2.6 / 7 = 0.37143 V.
        # Q = 1 lobe: through (0.55, 0), x = 12 (0.70 - y) with y = x - 0.55, so x = 15 / 13 = 1.15385
        # and the side is 1.15385 - 0.55 = 0.60385 V.
        # Swapping the inverters swaps the lobes, and the smaller one must be reported both times.
        knees = (0.35, 0.55, 0.60, 0.70)
        small, large = 2.6 / 7 * 1e3, (15 / 13 - 0.55) * 1e3
        first = self.margins(inverter(0.35, 0.55), inverter(0.60, 0.70), knees)
        self.assertAlmostEqual(first["snm_q0_mv"], small, delta=0.1)
        self.assertAlmostEqual(first["snm_q1_mv"], large, delta=0.1)
        self.assertAlmostEqual(first["snm_mv"], small, delta=0.1)
        second = self.margins(inverter(0.60, 0.70), inverter(0.35, 0.55), knees)
        self.assertAlmostEqual(second["snm_q0_mv"], large, delta=0.1)
        self.assertAlmostEqual(second["snm_q1_mv"], small, delta=0.1)
        self.assertAlmostEqual(second["snm_mv"], small, delta=0.1)

    def test_levels_short_of_rails(self):
        # Both inverters swing 0.05 to 1.15 V with slope -4 through (0.6, 0.6), so the knees are at
        # 0.6 -+ 0.55 / 4 = 0.4625 and 0.7375. Such a cell is symmetric about x + y = 1.2, and the side
        # is the largest x + fB(x) - 1.2 in the Q = 0 lobe, 0.4625 + 1.15 - 1.2 = 0.4125 V.
        # The curves cross again past each stable point, so the sweeps carry a tail beyond each lobe.
        drive = inverter(0.4625, 0.7375, high=1.15, low=0.05)
        figures = self.margins(drive, drive, (0.4625, 0.7375))
        self.assertAlmostEqual(figures["snm_q0_mv"], 412.5, delta=0.1)
        self.assertAlmostEqual(figures["snm_q1_mv"], 412.5, delta=0.1)

    def test_square_search_agrees(self):
        drives_qb, drives_q = inverter(0.35, 0.55), inverter(0.60, 0.70)
        files = cell_files(self.folder, drives_qb, drives_q, (0.35, 0.55, 0.60, 0.70))
        code, figures, error = run("--method", "square", *files)
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["snm_q0_mv"], 2.6 / 7 * 1e3, delta=0.1)
        self.assertAlmostEqual(figures["snm_q1_mv"], (15 / 13 - 0.55) * 1e3, delta=0.1)


class Metastable(Folder):
    # fB = (0.35, 0.55) and fA = (0.60, 0.70) cross in the middle where both are on their slopes,
    # QB = 1.2 - 6 (Q - 0.35) and Q = 1.2 - 12 (QB - 0.60). The first gives QB = 3.3 - 6 Q, so
    # Q = 1.2 - 12 (2.7 - 6 Q) = 72 Q - 31.2, Q = 31.2 / 71 = 0.43944 V and QB = 3.3 - 6 Q = 0.66338 V.
    # Both lie between the knees of their curves. Swapping the inverters swaps Q and QB.
    # The polylines carry every knee, so the crossing is exact to the rounding of the files.

    KNEES = (0.35, 0.55, 0.60, 0.70)
    Q, QB = 31.2 / 71, 3.3 - 6 * 31.2 / 71

    def crossing(self, drives_qb, drives_q, steps=1200):
        force_q, force_qb = cell_files(self.folder, drives_qb, drives_q, self.KNEES, steps)
        return snm.Butterfly(snm.read_sweep(force_q, 0), snm.read_sweep(force_qb, 1)).metastable()

    def assertCrossing(self, found, q, qb):
        self.assertAlmostEqual(found[0], q, delta=1e-6)
        self.assertAlmostEqual(found[1], qb, delta=1e-6)

    def test_either_order(self):
        self.assertCrossing(self.crossing(inverter(0.35, 0.55), inverter(0.60, 0.70)), self.Q, self.QB)
        self.assertCrossing(self.crossing(inverter(0.60, 0.70), inverter(0.35, 0.55)), self.QB, self.Q)

    def test_coarse_sweep(self):
        # With 0.2 V steps and fB = (0.35, 0.55), the first point across the diagonal past the crossing
        # is the knee of fB at Q = 0.55 V. The gap bends there, so a crossing taken from the next pair
        # of points instead lands far off.
        self.assertCrossing(self.crossing(inverter(0.35, 0.55), inverter(0.60, 0.70), steps=6), self.Q, self.QB)
        self.assertCrossing(self.crossing(inverter(0.60, 0.70), inverter(0.35, 0.55), steps=6), self.QB, self.Q)


class Refused(Folder):
    # Every case must exit non-zero and print no snm_mv.

    def assertRefused(self, *files, says=""):
        code, figures, error = run(*files)
        self.assertNotEqual(code, 0)
        self.assertNotIn("snm_mv", figures)
        self.assertIn(says, error)

    def good_pair(self):
        return cell_files(self.folder, inverter(0.35, 0.55), inverter(0.60, 0.70))

    def test_missing_file(self):
        force_q, _ = self.good_pair()
        self.assertRefused(force_q, self.folder / "absent.txt", says="absent.txt")

    def test_garbled_row(self):
        force_q, force_qb = self.good_pair()
        lines = force_qb.read_text().split("\n")
        lines[400] = lines[400][:25] + "#" + lines[400][26:]
        force_qb.write_text("\n".join(lines))
        self.assertRefused(force_q, force_qb, says=":401:")

    def test_short_row(self):
        force_q, force_qb = self.good_pair()
        lines = force_q.read_text().split("\n")
        lines[300] = " ".join(lines[300].split()[:2])
        force_q.write_text("\n".join(lines))
        self.assertRefused(force_q, force_qb, says=":301:")

    def test_nan(self):
        force_q, force_qb = self.good_pair()
        lines = force_q.read_text().split("\n")
        words = lines[500].split()
        lines[500] = f" {words[0]}  {words[1]}  nan"
        force_q.write_text("\n".join(lines))
        self.assertRefused(force_q, force_qb, says="non-finite")

    def test_empty_file(self):
        force_q, force_qb = self.good_pair()
        force_qb.write_text("")
        self.assertRefused(force_q, force_qb, says="no data")

    def test_header_only(self):
        force_q, force_qb = self.good_pair()
        force_qb.write_text(force_qb.read_text().split("\n")[0] + "\n")
        self.assertRefused(force_q, force_qb, says="too few")

    def test_files_swapped(self):
        force_q, force_qb = self.good_pair()
        self.assertRefused(force_qb, force_q, says="does not rise")

    def test_sweep_turns_back(self):
        force_q, force_qb = self.good_pair()
        lines = force_q.read_text().split("\n")
        lines[200], lines[201] = lines[201], lines[200]
        force_q.write_text("\n".join(lines))
        self.assertRefused(force_q, force_qb, says="does not rise")

    def test_sweep_cut_short(self):
        force_q, force_qb = self.good_pair()
        force_q.write_text("\n".join(force_q.read_text().split("\n")[:900]) + "\n")
        self.assertRefused(force_q, force_qb, says="not the same supply")

    def test_sweeps_stop_short(self):
        # Both sweeps end at 1.0 V on a 1.2 V cell, so their spans agree but neither stable point is reached.
        force_q, force_qb = self.good_pair()
        for path in (force_q, force_qb):
            path.write_text("\n".join(path.read_text().split("\n")[:1002]) + "\n")
        self.assertRefused(force_q, force_qb, says="still open")

    def test_force_misses_cell(self):
        # QB stays put while Q is swept, as when xdut.q names no net of the cell.
        force_q, force_qb = self.good_pair()
        write(force_q, [(None, q, VDD) for q in sweep()])
        self.assertRefused(force_q, force_qb, says="misses the cell")

    def test_force_misses_cell_low(self):
        # The same with QB held near 0 V. A check that adds the extremes or takes the wrong one fails at
        # one level only, so both levels are tried.
        force_q, force_qb = self.good_pair()
        write(force_q, [(None, q, 0.002 * q / VDD) for q in sweep()])
        self.assertRefused(force_q, force_qb, says="misses the cell")

    def test_force_on_qb_misses_cell(self):
        # Q held near either rail while QB is swept, as when xdut.qb names no net of the cell.
        for level in (0.0, VDD):
            with self.subTest(level=level):
                force_q, force_qb = self.good_pair()
                write(force_qb, [(qb / VDD, abs(level - 0.002 * qb / VDD), qb) for qb in sweep()])
                self.assertRefused(force_q, force_qb, says="misses the cell")

    def test_monostable_low_gain(self):
        # Gain 0.5 everywhere, so the curves cross once in the middle.
        drive = inverter(-0.6, 1.8)
        self.assertRefused(*cell_files(self.folder, drive, drive), says="two lobes")

    def test_monostable_one_lobe(self):
        # fB never pulls QB under 0.55 V, above where fA = (0.40, 0.50) is already low, so only Q = 0 holds.
        files = cell_files(self.folder, inverter(0.25, 0.35, low=0.55), inverter(0.40, 0.50), (0.25, 0.35, 0.40, 0.50))
        self.assertRefused(*files, says="two lobes")


class Simulated(unittest.TestCase):
    # Sweeps written by tb/bitcell/hold_snm.sp (the first line of each file says which run).
    # The two methods share the polyline, so they should agree far inside 3 %, which still catches
    # a lost factor of sqrt 2 or 2 between them.

    def compare(self, folder):
        files = folder / "hold_q.txt", folder / "hold_qb.txt"
        rotated = snm.margins(*files, method="rotated")
        square = snm.margins(*files, method="square")
        for by_diagonal, by_square in zip(rotated, square):
            self.assertTrue(math.isfinite(by_diagonal) and by_diagonal > 0)
            self.assertAlmostEqual(by_diagonal / by_square, 1.0, delta=0.03)
        return rotated

    def test_typical(self):
        q0, q1 = self.compare(CASES)
        self.assertAlmostEqual(q0, q1, delta=0.5)

    def test_mismatch_sample(self):
        q0, q1 = self.compare(CASES / "sample21")
        self.assertGreater(abs(q0 - q1), 10)

    def test_script_output(self):
        code, figures, error = run(CASES / "hold_q.txt", CASES / "hold_qb.txt")
        self.assertEqual(code, 0, error)
        self.assertEqual(set(figures), {"snm_q0_mv", "snm_q1_mv", "snm_mv"})
        self.assertEqual(figures["snm_mv"], min(figures["snm_q0_mv"], figures["snm_q1_mv"]))


if __name__ == "__main__":
    unittest.main()
