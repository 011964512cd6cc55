#------------------------------------------------------------------------------
# test_extract_c.py   Known answers and bad inputs for extract_c.py
#------------------------------------------------------------------------------
import subprocess
import sys
import unittest
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "extract_c.py"
CASES  = ROOT / "tests" / "cases"
WIRE   = CASES / "extract_wire.spice"
FORK   = CASES / "extract_fork.spice"


def run(wire, fork):
    return subprocess.run([sys.executable, str(SCRIPT), "--wire", str(wire), "--fork", str(fork)],
                          capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values


class KnownAnswer(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        result = run(WIRE, FORK)
        if result.returncode:
            raise AssertionError(result.stderr)
        cls.values = figures(result.stdout)

    # p-n is split in two capacitors, named in both orders, over a 100 um segment
    def test_wire(self):
        self.assertAlmostEqual(self.values["wire_cg_af_um"], 80.0, places=2)
        self.assertAlmostEqual(self.values["wire_cpair_af_um"], 60.0, places=2)
        self.assertAlmostEqual(self.values["wire_cdm_af_um"], 200.0, places=2)

    # p has the larger capacitance to ground, so the sign is positive
    def test_asymmetry_sign(self):
        self.assertAlmostEqual(self.values["wire_asymmetry_pct"], 5.0, places=2)

    def test_fork(self):
        self.assertAlmostEqual(self.values["fork_cc_ff"], 36.0, places=2)
        self.assertAlmostEqual(self.values["fork_cpa_ff"], 0.4, places=3)
        self.assertAlmostEqual(self.values["fork_cpb_ff"], 2.0, places=3)

    # C_w = 200 aF/um x 4 mm + 2 fF + 15 fF; 1.2 V x 36 / (36 + 817)
    def test_divider(self):
        self.assertAlmostEqual(self.values["link_cw_ff"], 817.0, places=1)
        self.assertAlmostEqual(self.values["swing_mv"], 50.64, places=2)


class BadInput(unittest.TestCase):

    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(message, result.stderr)
        self.assertNotIn("Traceback", result.stderr)

    def test_missing_file(self):
        self.assertFails(run(CASES / "no_such_netlist.spice", FORK), "no_such_netlist.spice")

    def test_capacitor_off_the_ports(self):
        self.assertFails(run(WIRE, CASES / "extract_off_ports.spice"), "capacitor off the ports")

    def test_garbled_capacitor(self):
        self.assertFails(run(CASES / "extract_garbled.spice", FORK), "garbled capacitor")

    def test_inputs_swapped(self):
        self.assertFails(run(FORK, WIRE), "capacitor off the ports")


if __name__ == "__main__":
    unittest.main()
