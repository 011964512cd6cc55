"""bench/model/run.py's measurements against synthetic records with known answers.

Edges are exponentials v = a + (b - a)(1 - e^(-(t - t0)/tau)) sampled every 0.1 ps, so the 50% and
90% crossings are t0 + tau ln 2 and t0 + tau ln 10 to within the interpolation error. The receiver's
flip points come from tests/cases/receiver_flips.log, in the form receiver.sp prints them.
"""
import importlib.util
import math
import os
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "model" / "run.py"
FLIPS = Path(__file__).resolve().parent / "cases" / "receiver_flips.log"
_spec = importlib.util.spec_from_file_location("model_run", SCRIPT)
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)

VDD, T = 1.2, 1e-9


def edge(t, t0, tau, start, end):
    return start if t < t0 else start + (end - start) * (1 - math.exp(-(t - t0) / tau))


def clock(t, first=0.5e-9):
    """0 to VDD square wave with 20 ps linear edges, rising through VDD/2 at first + k T."""
    phase = (t - first + 10e-12) % T
    if phase < 20e-12:
        return VDD * phase / 20e-12
    if phase < T / 2:
        return VDD
    if phase < T / 2 + 20e-12:
        return VDD * (1 - (phase - T / 2) / 20e-12)
    return 0.0


def driver_record(delay, tau_out, tau_edge):
    """d = 1 from 2.2 ns to 3.2 ns, launched at 2.5 ns and dropped at 3.5 ns."""
    time = [k * 0.1e-12 for k in range(int(4.4e-9 / 0.1e-12))]
    record = {"time": time, "clk_link": [clock(t) for t in time],
              "d": [VDD if 2.2e-9 <= t < 3.2e-9 else 0.0 for t in time]}
    for prefix, tau in (("out", tau_out), ("edge", tau_edge)):
        p, n = [], []
        high = edge(3.5e-9 + delay, 2.5e-9 + delay, tau, 0.0, VDD)
        for t in time:
            if t < 3.5e-9 + delay:
                p.append(edge(t, 2.5e-9 + delay, tau, 0.0, VDD))
                n.append(edge(t, 2.5e-9 + delay, tau, VDD, 0.0))
            else:
                p.append(edge(t, 3.5e-9 + delay, tau, high, 0.0))
                n.append(edge(t, 3.5e-9 + delay, tau, VDD - high, VDD))
        record[prefix + "_p"], record[prefix + "_n"] = p, n
    return record


class Driver(unittest.TestCase):
    def test_known_delay_and_tau(self):
        record = driver_record(40e-12, 20e-12, 15e-12)
        t_drv, tau_d = run.measure_driver(record, VDD)
        self.assertAlmostEqual(t_drv, 40e-12 + 20e-12 * math.log(2), delta=0.3e-12)
        self.assertAlmostEqual(tau_d, 15e-12, delta=0.2e-12)

    def test_tau_of_the_edge_driver_not_the_link_driver(self):
        record = driver_record(40e-12, 30e-12, 10e-12)
        self.assertAlmostEqual(run.measure_driver(record, VDD)[1], 10e-12, delta=0.2e-12)

    def test_garbled_data_fails(self):
        record = driver_record(40e-12, 20e-12, 15e-12)
        record["d"] = [VDD / 2] * len(record["time"])
        with self.assertRaises(run.Bad):
            run.measure_driver(record, VDD)


def channel_record(bits, swing, sample_delay):
    """The held bit 0, then bits launched from 4.5 ns and driven 50 ps later; ip - in is +-swing,
    2 mV more on a 1 and 3 mV less on a 0 early in the slot, so that a sample taken early reads a
    wrong value."""
    step = 1e-12
    time = [k * step for k in range(int((4.5 + len(bits) + 0.9) * 1e-9 / step))]
    record = {k: [] for k in ("clk_tx", "clk_sa", "ip", "in", "out_p", "out_n", "d")}
    for t in time:
        slot = math.floor((t - 4.5e-9) / T)
        bit = bits[slot] if 0 <= slot < len(bits) else 0
        driven = math.floor((t - 4.55e-9) / T)
        out = bits[driven] if 0 <= driven < len(bits) else 0
        held = math.floor((t - 4.0e-9) / T)
        data = bits[held] if 0 <= held < len(bits) else 0
        record["clk_tx"].append(clock(t))
        record["clk_sa"].append(clock(t, 0.5e-9 + sample_delay))
        level = swing if bit else -swing
        if (t - 4.5e-9) % T < sample_delay - 50e-12:
            level += 2e-3 if bit else -3e-3
        record["ip"].append(1.15 + level / 2)
        record["in"].append(1.15 - level / 2)
        record["out_p"].append(VDD if out else 0.0)
        record["out_n"].append(0.0 if out else VDD)
        record["d"].append(VDD if data else 0.0)
    record["time"] = time
    return record


class Channel(unittest.TestCase):
    def setUp(self):
        self.slots = run.SLOTS

    def test_known_samples(self):
        bits = [k % 3 == 0 for k in range(self.slots)]
        held, got, samples, t_sample = run.measure_channel(channel_record(bits, 0.05, 0.52e-9), VDD)
        self.assertFalse(held)
        self.assertEqual(got, bits)
        for bit, value in zip(bits, samples):
            self.assertAlmostEqual(value, 0.05 if bit else -0.05, delta=1e-6)
        self.assertAlmostEqual(t_sample, 0.52e-9, delta=1e-12)

    def test_short_record_fails(self):
        record = channel_record([True, False] * 4, 0.05, 0.52e-9)
        with self.assertRaises(run.Bad):
            run.measure_channel(record, VDD)


class Step(unittest.TestCase):
    def wave(self, tau, near_peak, swing):
        rows = []
        for k in range(3000):
            t = k * 1e-12
            decay = math.exp(-(t - 50e-12) / tau) if t >= 50e-12 else 1.0
            far = -swing + 2 * swing * (1 - decay)
            near = -swing + 2 * swing + 2 * (near_peak - swing) * decay if t >= 50e-12 else -swing
            rows.append([t, near, far])
        return rows

    def test_known_step(self):
        spike, settled, tau = run.measure_step(self.wave(120e-12, 0.09, 0.05))
        self.assertAlmostEqual(spike, 0.09 / 0.05, delta=1e-3)
        self.assertAlmostEqual(settled, 0.05, delta=1e-6)
        self.assertAlmostEqual(tau, 120e-12, delta=0.1e-12)

    def test_falling_step_fails(self):
        rows = [[t, -n, -f] for t, n, f in self.wave(120e-12, 0.09, 0.05)]
        with self.assertRaises(run.Bad):
            run.measure_step(rows)


class Records(unittest.TestCase):
    def write(self, text):
        handle, path = tempfile.mkstemp(suffix=".dat")
        with os.fdopen(handle, "w") as f:
            f.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_missing_column_fails(self):
        path = self.write("time a\n0 1\n1 2\n2 3\n")
        with self.assertRaises(run.Bad):
            run.read_record(path, ("time", "b"))

    def test_garbled_value_fails(self):
        path = self.write("time a\n0 1\n1 nan\n2 3\n")
        with self.assertRaises(run.Bad):
            run.read_record(path, ("time", "a"))

    def test_missing_file_fails(self):
        with self.assertRaises(run.Bad):
            run.read_record("/nonexistent/channel.dat", ("time",))

    def test_missing_sample_fails(self):
        path = self.write("sample 0 1e-3\nwave 0 1 1\n")
        with self.assertRaises(run.Bad):
            run.read_model_log(path, 2)


class Receiver(unittest.TestCase):
    def setUp(self):
        self.text = FLIPS.read_text()

    def edit(self, old, new):
        self.assertIn(old, self.text)
        return self.text.replace(old, new)

    def test_known_step_and_hysteresis(self):
        # middles 61.5 and -61 mV at full scale; -1.375 after a 1 and -2.125 mV after a 0 at code 32
        lsb, hysteresis, threshold = run.receiver_figures(run.read_flips(self.text))
        self.assertAlmostEqual(lsb, 0.1225 / 62, delta=1e-9)
        self.assertAlmostEqual(hysteresis, -0.75e-3, delta=1e-9)
        self.assertAlmostEqual(threshold, -1.75e-3, delta=1e-9)

    def test_hysteresis_takes_its_sign_from_the_last_decision(self):
        text = self.edit("flip 32 1 -0.0015 -0.00125", "flip 32 1 -0.00275 -0.0025")
        self.assertAlmostEqual(run.receiver_figures(run.read_flips(text))[1], 0.5e-3, delta=1e-9)

    def test_missing_flip_point_fails(self):
        with self.assertRaises(run.Bad):
            run.read_flips(self.edit("flip 31 1 -0.0625 -0.0595 -0.256 0\n", ""))

    def test_garbled_flip_point_fails(self):
        with self.assertRaises(run.Bad):
            run.read_flips(self.edit("flip 32 0 -0.00225 -0.002 ", "flip 32 0 -0.00225 nan "))

    def test_repeated_flip_point_fails(self):
        with self.assertRaises(run.Bad):
            run.read_flips(self.text + "flip 32 1 -0.0015 -0.00125 -0.032 0.032\n")

    def test_flip_point_at_the_end_of_its_search_fails(self):
        with self.assertRaises(run.Bad):
            run.read_flips(self.edit("flip 63 1 0.06 0.063 0 0.256", "flip 63 1 0.254 0.256 0 0.256"))

    def test_trim_of_the_wrong_sign_fails(self):
        text = self.edit("flip 63 1 0.06 0.063 0 0.256", "flip 63 1 -0.065 -0.062 -0.256 0")
        text = text.replace("flip 31 1 -0.0625 -0.0595 -0.256 0", "flip 31 1 0.0595 0.0625 0 0.256")
        with self.assertRaises(run.Bad):
            run.receiver_figures(run.read_flips(text))

    def test_wide_bracket_fails(self):
        text = self.edit("flip 32 0 -0.00225 -0.002 ", "flip 32 0 -0.003 -0.002 ")
        with self.assertRaises(run.Bad):
            run.receiver_figures(run.read_flips(text))


class Logs(unittest.TestCase):
    def run_echo(self, line, allowed):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        where = folder.name
        return run.run(["printf", "%s\\n", line], os.path.join(where, "echo.log"), where, allowed)

    def test_icarus_note_passes(self):
        line = "rtl/gl_cal.sv:106: sorry: constant selects in always_* processes are not fully supported"
        self.assertIn("sorry", self.run_echo(line, run.ICARUS_NOTE))

    def test_other_sorry_fails(self):
        with self.assertRaises(run.Bad):
            self.run_echo("rtl/gl_cal.sv:12: sorry: Unsupported construct", run.ICARUS_NOTE)

    def test_calibration_lines_pass_and_an_error_fails(self):
        self.run_echo("point -62.50 mV trim 31 sat 1 error 0.250 LSB", run.SWEEP_POINT)
        self.run_echo("worst_error_lsb = 0.500", run.SWEEP_POINT)
        with self.assertRaises(run.Bad):
            self.run_echo("ERROR: sweep_tb.sv:40: no such module", run.SWEEP_POINT)


if __name__ == "__main__":
    unittest.main()
