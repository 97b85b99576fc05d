"""Tests of tb/regfile/net_load.py."""

import contextlib
import importlib
import io
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tb" / "regfile" / "net_load.py"
sys.path.insert(0, str(SCRIPT.parent))
net_load = importlib.import_module("net_load")

# rbl1 in three pieces, with rbl10 and rbl1x as neighbours that share its prefix
COLUMN = """\
* two columns, extracted
.subckt column rbl1 rbl10 rbl1x so vdd vss
X0 rbl1 rwl0 rx0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.2226 pd=2.21 as=0.1134 ps=1.11 w=0.84 l=0.15
X1 so rbl1__a_10_20t1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1533 pd=1.57
+ as=0.34335 ps=2.22 w=0.42 l=0.15
X2 vdd ck rbl1__a_10_20t2 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.3339 pd=3.05 as=0.1827 ps=1.6 w=1.26 l=0.35
X3 rbl10 rwl0 rx1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.2226 pd=2.21 as=0.1134 ps=1.11 w=0.84 l=0.15
C0 rbl1 VSS 1.5e-15
C1 rbl1__a_10_20t1 so 0.25f
C2 rbl1__a_10_20t2 rbl1 4e-15
C3 rbl1__a_10_20t2 rbl10 2.0e-15
C4 rbl10 VSS 7e-15
C5 rbl1x__a_1_1n0 VSS 9e-15
C6 rbl1x rbl10__a_3_3t0 3e-15
R0 rbl1 rbl1__a_10_20t1 100
R1 rbl1__a_10_20t1 rbl1__a_10_20t2 250.5
R2 rbl10 rbl10__a_3_3t0 40
.ends column
"""


class Case(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def netlist(self, text=COLUMN, name="column.spice"):
        path = self.folder / name
        path.write_text(text)
        return path

    def run_main(self, *arguments):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = net_load.main([str(argument) for argument in arguments])
        return status, out.getvalue(), err.getvalue()

    def test_sum_of_column(self):
        load = net_load.net_load(self.netlist(), "rbl1")
        self.assertAlmostEqual(sum(value for _, _, value in load.capacitors), 3.75e-15, delta=1e-21)
        self.assertEqual(len(load.capacitors), 3)
        self.assertEqual(load.pieces, {"rbl1", "rbl1__a_10_20t1", "rbl1__a_10_20t2"})

        status, out, _ = self.run_main(self.netlist(), "rbl1")
        self.assertEqual(status, 0)
        self.assertIn("capacitance 3.7500 fF in 3 capacitors", out)
        self.assertIn("resistance 350.500 ohm in 2 resistors", out)

    def test_cap_inside_net_counts_zero(self):
        load = net_load.net_load(self.netlist(), "rbl1")
        self.assertNotIn("C2", [name for name, _, _ in load.capacitors])
        self.assertEqual(load.inner_capacitors, 1)

    def test_cap_to_other_net_counts_once(self):
        load = net_load.net_load(self.netlist(), "rbl10")
        self.assertEqual(sorted(name for name, _, _ in load.capacitors), ["C3", "C4", "C6"])
        self.assertAlmostEqual(sum(value for _, _, value in load.capacitors), 12e-15, delta=1e-21)

        both = net_load.net_load(self.netlist(), "rbl1")
        coupling = [value for name, other, value in both.capacitors if name == "C3"]
        self.assertEqual(coupling, [2e-15])

    def test_pieces_need_the_separator(self):
        load = net_load.net_load(self.netlist(), "rbl1")
        self.assertFalse(any(piece.startswith(("rbl10", "rbl1x")) for piece in load.pieces))
        self.assertEqual([name for name, _ in load.resistors], ["R0", "R1"])

        other = net_load.net_load(self.netlist(), "rbl1x")
        self.assertEqual(other.pieces, {"rbl1x", "rbl1x__a_1_1n0"})
        self.assertAlmostEqual(sum(value for _, _, value in other.capacitors), 12e-15, delta=1e-21)

    def test_device_terminals(self):
        load = net_load.net_load(self.netlist(), "rbl1")
        rows = [net_load.device_row(*entry) for entry in load.devices]
        self.assertEqual(
            rows,
            [
                ["X0", "drain", "sky130_fd_pr__nfet_01v8_lvt", "0.84", "0.15", "0.2226", "2.21"],
                ["X1", "gate", "sky130_fd_pr__nfet_01v8_lvt", "0.42", "0.15", "-", "-"],
                ["X2", "source", "sky130_fd_pr__pfet_01v8_lvt", "1.26", "0.35", "0.1827", "1.6"],
            ],
        )

    def test_missing_net_fails(self):
        status, out, err = self.run_main(self.netlist(), "rbl2")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("no net rbl2", err)

    def test_prefix_alone_is_no_net(self):
        status, _, err = self.run_main(self.netlist(), "rbl")
        self.assertEqual(status, 1)
        self.assertIn("no net rbl", err)

    def test_missing_file_fails(self):
        status, out, err = self.run_main(self.folder / "absent.spice", "rbl1")
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("cannot read", err)
        self.assertIn("absent.spice", err)

    def test_garbled_elements_fail(self):
        garbled = {
            "C9 rbl1 vss": "needs two nodes and a value",
            "C9 rbl1 vss 1.5x-15": "1.5x-15 is not a number",
            "R9 rbl1 rbl1__a_10_20t1 wide": "wide is not a number",
            "X9 w=0.42 l=0.15": "needs nodes and a model",
            "X9 a b c d sky130_fd_pr__nfet_01v8_lvt w= l=0.15": "parameter w= has no value",
        }
        for line, message in garbled.items():
            with self.subTest(line=line):
                path = self.netlist(COLUMN.replace(".ends", line + "\n.ends"), "garbled.spice")
                status, out, err = self.run_main(path, "rbl1")
                self.assertEqual(status, 1)
                self.assertEqual(out, "")
                self.assertIn("garbled.spice:", err)
                self.assertIn(message, err)

    def test_load_it_cannot_count_fails(self):
        cases = {
            "D0 rbl1__a_10_20t1 vss sky130_fd_pr__diode_pw2nd_05v5 area=1": "D0 is on rbl1",
            ".subckt other a b\n.ends other": "holds 2 subckts",
        }
        for line, message in cases.items():
            with self.subTest(line=line):
                path = self.netlist(COLUMN + line + "\n", "extra.spice")
                status, _, err = self.run_main(path, "rbl1")
                self.assertEqual(status, 1)
                self.assertIn(message, err)

    def test_exit_status_of_the_command(self):
        good = subprocess.run([sys.executable, SCRIPT, self.netlist(), "rbl1"], capture_output=True, text=True)
        self.assertEqual(good.returncode, 0, good.stderr)
        self.assertIn("net rbl1: 3 pieces", good.stdout)

        bad = subprocess.run([sys.executable, SCRIPT, self.netlist(), "rbl9"], capture_output=True, text=True)
        self.assertNotEqual(bad.returncode, 0)
        self.assertIn("net_load: ", bad.stderr)


if __name__ == "__main__":
    unittest.main()
