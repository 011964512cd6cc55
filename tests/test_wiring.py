#------------------------------------------------------------------------------
# test_wiring.py   Known answer and bad inputs for wiring.py
#------------------------------------------------------------------------------
import subprocess
import sys
import unittest
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "wiring.py"
CASES  = ROOT / "tests" / "cases"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


class KnownAnswer(unittest.TestCase):

    # a: 2 + 0.5 + 0.25 fF; b: 0.5 + 0.25 + 1 fF; vss: 2 + 1 fF
    def test_totals(self):
        result = run(CASES / "wiring_small.spice")
        self.assertEqual(result.returncode, 0, result.stderr)
        totals = {line.split()[0]: float(line.split()[1]) for line in result.stdout.splitlines()}
        self.assertEqual(set(totals), {"a", "b", "vss"})
        self.assertAlmostEqual(totals["a"], 2.75, places=3)
        self.assertAlmostEqual(totals["b"], 1.75, places=3)
        self.assertAlmostEqual(totals["vss"], 3.0, places=3)

    def test_named_nets_in_order(self):
        result = run(CASES / "wiring_small.spice", "b", "a")
        self.assertEqual([line.split()[0] for line in result.stdout.splitlines()], ["b", "a"])


class BadInput(unittest.TestCase):

    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(message, result.stderr)
        self.assertNotIn("Traceback", result.stderr)

    def test_missing_file(self):
        self.assertFails(run(CASES / "no_such_netlist.spice"), "no_such_netlist.spice")

    def test_garbled_capacitor(self):
        self.assertFails(run(CASES / "wiring_garbled.spice"), "garbled capacitor")

    def test_unknown_net(self):
        self.assertFails(run(CASES / "wiring_small.spice", "xp"), "no capacitor on xp")

    def test_no_capacitor(self):
        self.assertFails(run(CASES / "wiring_none.spice"), "no capacitor")

if __name__ == "__main__":
    unittest.main()
