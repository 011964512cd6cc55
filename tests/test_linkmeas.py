"""bench/linkmeas.py against synthetic wrdata records of an ideal link.

The ideal link: a 1 GHz clock with 50 ps edges (clk_tx rises through vdd/2 at n ns), PRBS7 on d changing
on the falling edges, en at 5 ns, ready rising inside a cycle that sends a 1, rx_out = the sent bit
delayed by a known latency (0 before it carries data), ip - in = +-V reached 380 ps after the launch and
flat until the next one, clk_sa rising half a period after each launch, and the driver's out_p = the
sent bit a known driver delay after the launch, out_n its complement (both high while asleep, before
cycle 40). The supply currents of the blocks are each a level plus a triangle every cycle, three times
larger outside the power window, and the clock pins' currents swing both ways every cycle with more
charge in than out, so a swapped sign or a factor of 2 gives another figure. All waveforms are
piecewise linear and every corner is a row of the record, so the script's linear interpolation is
exact; the other rows come at random, non-uniform steps.
"""
import bisect
import importlib.util
import os
import random
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "linkmeas.py"
_spec = importlib.util.spec_from_file_location("linkmeas", SCRIPT)
linkmeas = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(linkmeas)

VDD, T, EN, CM = 1.2, 1e-9, 5e-9, 1.15
FIRST, SLOTS, CHECK = 105, 127, 0.8e-9    # slot k is launched at (FIRST + k) ns
CYCLES = FIRST + SLOTS + 2                 # the record ends at 234 ns
L, V = 700e-12, 0.05                       # latency, differential amplitude
DRV, AWAKE = 150e-12, 40                   # driver delay, first driven cycle
ARGS = ["--vdd", "1.2", "--period-ps", "1000", "--en-ns", "5", "--first-ns", "105",
        "--slots", "127", "--check-ps", "800"]
CURRENTS = ["i_drv", "i_rx", "i_clk", "i_bias", "i_clk_tx", "i_clk_rx"]
NAMES = ["time", "v(clk_tx)", "v(clk_sa)", "v(ip)", "v(in)", "v(rx_out)", "v(ready)", "v(d)", "v(en)",
         "v(out_p)", "v(out_n)"] + CURRENTS
POWER_ORDER = ["power_drv_uw", "power_rx_uw", "power_clk_uw", "power_bias_uw", "power_clk_tx_pin_uw",
               "power_clk_rx_pin_uw", "power_clk_with_pin_uw"]
ORDER = ["errors", "latency_ps", "t_drv_ps", "wakeup_ns", "eye_mv", "swing_mv", "ready_ns", "slots"] \
    + POWER_ORDER

# supply currents: (level, triangle's offset from the launch, base, peak), each a charge of base * peak / 2
#   gl_drv  50 uA + 100 fC a cycle = 150 uA, 180 uW
#   gl_rx   20 uA +  80 fC a cycle = 100 uA, 120 uW
#   gl_clk   0 uA +  60 fC a cycle =  60 uA,  72 uW
#   gl_bias  1 uA                  =   1 uA, 1.2 uW
SUPPLY = {"i_drv": (50e-6, 20e-12, 100e-12, 2e-3), "i_rx": (20e-6, 520e-12, 100e-12, 1.6e-3),
          "i_clk": (0.0, 500e-12, 100e-12, 1.2e-3), "i_bias": (1e-6, 0.0, 0.0, 0.0)}
POWER = {"power_drv_uw": 180, "power_rx_uw": 120, "power_clk_uw": 72, "power_bias_uw": 1.2,
         "power_clk_tx_pin_uw": 60, "power_clk_rx_pin_uw": 70, "power_clk_with_pin_uw": 142}
POWER_TEXT = "power_mw = 0.3732\n"
# clock pins: breakpoints (offset from the edge, current) of one cycle's current
#   clk_tx  +50 fC at the rising edge, -30 fC at the falling one: 60 uW (36 swapped, 24 net)
#   clk_rx  +58.33 fC then -20.83 fC, one ramp through zero between rows: 70 uW (25 swapped)
PIN = {"i_clk_tx": [(0.0, 0.0), (50e-12, 1e-3), (100e-12, 0.0),
                    (500e-12, 0.0), (550e-12, -0.6e-3), (600e-12, 0.0)],
       "i_clk_rx": [(450e-12, 0.0), (500e-12, 1e-3), (600e-12, -0.5e-3), (650e-12, 0.0)]}


def prbs7(n, reverse=False):
    """n bits of x^7 + x^6 + 1 (or its reverse) from an all-ones seed."""
    b = [1] * 7
    while len(b) < n:
        b.append(b[-1] ^ b[-7] if reverse else b[-6] ^ b[-7])
    return b


BITS = prbs7(CYCLES)
FIXED = range(FIRST, FIRST + SLOTS)
M = next(n for n in range(40, CYCLES) if BITS[n])   # ready rises in cycle M (sends a 1): 0.3 ns after launch
ONES = sum(BITS[n] for n in FIXED)
TRANSITIONS = sum(BITS[n] != BITS[n - 1] for n in FIXED)


def steps(v0, changes, ramp):
    """Breakpoints of a level that moves to each (centre, value) along a linear ramp."""
    pts, v = [(0.0, v0)], v0
    for c, new in sorted(changes):
        if new != v:
            pts += [(c - ramp / 2, v), (c + ramp / 2, new)]
            v = new
    return pts


def sample(pts, time):
    """The breakpoints' piecewise-linear waveform at each instant of time (sorted)."""
    at = [p[0] for p in pts]
    out = []
    for x in time:
        i = bisect.bisect_right(at, x)
        if i == len(pts):
            out.append(pts[-1][1])
        else:
            (t0, v0), (t1, v1) = pts[i - 1], pts[i]
            out.append(v0 + (v1 - v0) * (x - t0) / (t1 - t0))
    return out


def link(bits=BITS, lat=None, rx="data", rx_from=M + 1, ready=(M + 0.3) * T, amp=None, swap=False,
         sa_shift=0.0, sa_skip=(), sa_from=7, cycles=CYCLES, out_p="bit", out_n="complement",
         drv_p=None, drv_n=None):
    """Columns of an ideal link record (NAMES order). lat, amp, drv_p, drv_n: per-cycle overrides of
    L, V and DRV. out_p, out_n: "bit", "complement" or a fixed level."""
    lat, amp = lat or {}, amp or {}
    r = [b if n >= rx_from else 0 for n, b in enumerate(bits)]
    if rx == "invert":
        r = [1 - x for x in r]
    sampled = [n for n in range(sa_from, cycles) if n not in sa_skip]
    s = [amp.get(n, V) * (1 if b else -1) if n >= 8 else 0.0 for n, b in enumerate(bits)]
    wave = {
        "clk_tx": steps(0.0, [(n * T, VDD) for n in range(1, cycles)]
                        + [((n + 0.5) * T, 0.0) for n in range(1, cycles)], 50e-12),
        "clk_sa": steps(0.0, [((n + 0.5) * T + sa_shift, VDD) for n in sampled]
                        + [((n + 0.9) * T, 0.0) for n in sampled], 30e-12),
        "d": steps(VDD * bits[0], [((n - 0.5) * T, VDD * bits[n]) for n in range(1, cycles)], 60e-12),
        "rx_out": steps(VDD * r[0], [(n * T + lat.get(n, L), VDD * r[n]) for n in range(1, cycles)], 40e-12)
        if rx in ("data", "invert") else [(0.0, rx)],
        "s": steps(0.0, [(n * T + 230e-12, s[n]) for n in range(1, cycles)], 300e-12),
        "ready": steps(0.0, [(ready, VDD)] if ready else [], 50e-12),
        "en": steps(0.0, [(EN, VDD)], 50e-12),
    }
    for name, (level, offset, base, peak) in SUPPLY.items():
        wave[name] = [(0.0, level)] + [
            (n * T + offset + dt, level + peak * (1 if FIRST <= n < FIRST + SLOTS else 3) * x)
            for n in range(1, cycles) for dt, x in ((0.0, 0), (base / 2, 1), (base, 0))]
    for name, shape in PIN.items():
        wave[name] = [(0.0, 0.0)] + [(n * T + dt, i * (1 if FIRST <= n < FIRST + SLOTS else 3))
                                     for n in range(1, cycles) for dt, i in shape]
    for name, mode, delay in (("out_p", out_p, drv_p or {}), ("out_n", out_n, drv_n or {})):
        if mode in ("bit", "complement"):
            o = [1 if n < AWAKE else b if mode == "bit" else 1 - b for n, b in enumerate(bits)]
            wave[name] = steps(VDD, [(n * T + delay.get(n, DRV), VDD * o[n]) for n in range(1, cycles)],
                               30e-12)
        else:
            wave[name] = [(0.0, mode)]
    end, rng = cycles * T, random.Random(7)
    grid, x = {p[0] for pts in wave.values() for p in pts}, 0.0
    while x < end:
        grid.add(x)
        x += rng.uniform(5e-12, 60e-12)
    time = sorted(g for g in grid if 0 <= g <= end)
    col = {name: sample(pts, time) for name, pts in wave.items()}
    sign = -1 if swap else 1
    col["ip"] = [CM + sign * v / 2 for v in col["s"]]
    col["in"] = [CM - sign * v / 2 for v in col["s"]]
    return [time] + [col[n[2:-1]] if n.startswith("v(") else col[n] for n in NAMES[1:]]


def text(cols, names=NAMES):
    rows = [" " + "  ".join(f"{x:.10e}" for x in row) for row in zip(*cols)]
    return "\n".join([" " + "  ".join(names)] + rows) + "\n"


CLEAN = link()


class LinkMeas(unittest.TestCase):
    def run_script(self, content, args=ARGS, env=None, power=POWER_TEXT):
        """The script on content, with power (None: no file) as the deck's power file."""
        with tempfile.TemporaryDirectory() as tmp:
            path, power_path = os.path.join(tmp, "link.txt"), os.path.join(tmp, "power.txt")
            for name, text_ in ((path, content), (power_path, power)):
                if text_ is not None:
                    with open(name, "w") as f:
                        f.write(text_ if isinstance(text_, str) else text(text_))
            return subprocess.run([sys.executable, str(SCRIPT), path, *args, "--power", power_path],
                                  capture_output=True, text=True, env=env)

    def figures(self, content, args=ARGS, env=None, power=POWER_TEXT):
        p = self.run_script(content, args, env, power)
        self.assertEqual(p.returncode, 0, p.stderr)
        out = {}
        for line in p.stdout.splitlines():
            m = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line)
            self.assertTrue(m, f"unparsed output line {line!r}")
            self.assertNotIn(m[1], out)
            out[m[1]] = float(m[2])
        return out

    def fails(self, content, args=ARGS, env=None, power=POWER_TEXT):
        p = self.run_script(content, args, env, power)
        self.assertNotEqual(p.returncode, 0, p.stdout)
        self.assertEqual(p.stdout, "")
        self.assertTrue(p.stderr.strip())

    # --- a clean record and the figures' definitions ---
    def test_clean(self):
        f = self.figures(CLEAN, ARGS + ["--expect", "prbs7"])
        self.assertEqual(list(f), ORDER)
        self.assertEqual(f["errors"], 0)
        self.assertAlmostEqual(f["latency_ps"], 700, delta=2)
        self.assertAlmostEqual(f["t_drv_ps"], 150, delta=2)
        self.assertAlmostEqual(f["swing_mv"], 50, delta=0.5)
        self.assertAlmostEqual(f["eye_mv"], 100, delta=1)
        self.assertAlmostEqual(f["wakeup_ns"], M + 1.8 - 5, delta=0.01)
        self.assertAlmostEqual(f["ready_ns"], M + 0.3 - 5, delta=0.01)
        self.assertEqual(f["slots"], 127)

    def test_bare_names_extra_column_and_vdd_from_environment(self):
        names = ["time", "v(wp)", "out_n", "en", "d", "ready", "rx_out", "in", "ip", "clk_sa", "clk_tx",
                 "out_p"]
        cols = [CLEAN[0], CLEAN[1]] + [CLEAN[NAMES.index(f"v({n})")] for n in names[2:]]
        names, cols = names + CURRENTS[::-1], cols + [CLEAN[NAMES.index(n)] for n in CURRENTS[::-1]]
        args = ARGS[2:] + ["--expect", "prbs7"]
        f = self.figures(text(cols, names), args, dict(os.environ, SIGNOFF_VDD="1.2"))
        self.assertEqual((f["errors"], round(f["latency_ps"]), round(f["t_drv_ps"])), (0, 700, 150))
        self.fails(CLEAN, args, {k: v for k, v in os.environ.items() if k != "SIGNOFF_VDD"})

    def test_swapped_edge(self):
        f = self.figures(link(rx="invert"))
        self.assertEqual(f["errors"], SLOTS)
        self.assertGreater(f["latency_ps"], 800)
        self.assertAlmostEqual(f["wakeup_ns"], CYCLES - 5, delta=0.01)

    def test_swapped_sign(self):
        f = self.figures(link(swap=True))
        self.assertAlmostEqual(f["eye_mv"], -100, delta=1)
        self.assertAlmostEqual(f["swing_mv"], 50, delta=0.5)

    def test_delay_factor_two(self):
        f = self.figures(link(lat={n: L / 2 for n in range(CYCLES)}))
        self.assertEqual(f["errors"], 0)
        self.assertAlmostEqual(f["latency_ps"], 350, delta=2)
        f = self.figures(link(lat={n: 2 * L for n in range(CYCLES)}))
        self.assertEqual(f["errors"], TRANSITIONS)
        self.assertAlmostEqual(f["latency_ps"], 1400, delta=2)

    def test_worst_latency_in_both_orders(self):
        a = next(n for n in range(FIRST + 5, CYCLES) if BITS[n] != BITS[n - 1])
        b = next(n for n in range(FIRST + 100, CYCLES) if BITS[n] != BITS[n - 1])
        for lat in ({a: 760e-12, b: 720e-12}, {a: 720e-12, b: 760e-12}):
            f = self.figures(link(lat={n: 600e-12 for n in range(CYCLES)} | lat))
            self.assertEqual(f["errors"], 0)
            self.assertAlmostEqual(f["latency_ps"], 760, delta=2)

    def test_eye_least_one_and_greatest_zero_in_both_orders(self):
        ones = [n for n in FIXED if BITS[n]]
        zeros = [n for n in FIXED if not BITS[n]]
        i1, j1, i0, j0 = ones[3], ones[-3], zeros[3], zeros[-3]
        for amp in ({i1: 0.030, j1: 0.040, i0: 0.025, j0: 0.045},
                    {i1: 0.040, j1: 0.030, i0: 0.045, j0: 0.025}):
            f = self.figures(link(amp=amp))
            self.assertAlmostEqual(f["eye_mv"], 55, delta=0.55)
            swing = (V * (SLOTS - 4) + sum(amp.values())) / SLOTS * 1e3
            self.assertAlmostEqual(f["swing_mv"], swing, delta=swing / 100)

    def test_samples_at_clk_sa(self):
        # clk_sa at launch + 230 ps: mid-way through the 80-380 ps ramp, 0 after a transition
        f = self.figures(link(sa_shift=-270e-12))
        self.assertAlmostEqual(f["eye_mv"], 0, delta=0.5)
        self.assertAlmostEqual(f["swing_mv"], 50 * (SLOTS - TRANSITIONS) / SLOTS, delta=0.5)

    # --- driver delay ---
    def test_driver_delay_factor_two(self):
        for delay in (DRV / 2, 2 * DRV):
            f = self.figures(link(drv_p={n: delay for n in range(CYCLES)},
                                  drv_n={n: delay for n in range(CYCLES)}))
            self.assertAlmostEqual(f["t_drv_ps"], delay * 1e12, delta=2)
            self.assertEqual(f["errors"], 0)

    def test_driver_swapped_edge_counts_one_period(self):
        for outputs in ({"out_p": "complement"}, {"out_n": "bit"},
                        {"out_p": "complement", "out_n": "bit"}):
            f = self.figures(link(**outputs))
            self.assertAlmostEqual(f["t_drv_ps"], 1000, delta=0.01, msg=outputs)
            self.assertAlmostEqual(f["latency_ps"], 700, delta=2)

    def test_driver_stuck_output_counts_one_period(self):
        for outputs in ({"out_p": VDD}, {"out_n": VDD}, {"out_p": 0.0}, {"out_n": VDD / 2}):
            f = self.figures(link(**outputs))
            self.assertAlmostEqual(f["t_drv_ps"], 1000, delta=0.01, msg=outputs)

    def test_driver_window_is_one_period(self):
        f = self.figures(link(drv_n={n: 950e-12 for n in range(CYCLES)}))
        self.assertAlmostEqual(f["t_drv_ps"], 950, delta=2)
        f = self.figures(link(drv_n={n: 1100e-12 for n in range(CYCLES)}))
        self.assertAlmostEqual(f["t_drv_ps"], 1000, delta=0.01)

    def test_worst_driver_delay_in_both_orders(self):
        a = next(n for n in range(FIRST + 5, CYCLES) if BITS[n] != BITS[n - 1])
        b = next(n for n in range(FIRST + 100, CYCLES) if BITS[n] != BITS[n - 1])
        uniform = lambda delay: {n: delay for n in range(CYCLES)}
        for p, n, worst in ((uniform(180e-12), uniform(230e-12), 230),
                            (uniform(230e-12), uniform(180e-12), 230),
                            ({a: 260e-12}, {b: 240e-12}, 260),
                            ({b: 240e-12}, {a: 260e-12}, 260),
                            ({a: 240e-12, b: 260e-12}, {}, 260),
                            ({}, {a: 260e-12, b: 240e-12}, 260)):
            f = self.figures(link(drv_p=p, drv_n=n))
            self.assertAlmostEqual(f["t_drv_ps"], worst, delta=2)

    # --- faults that must be counted ---
    def test_stuck_output(self):
        for level, errors in ((0.0, ONES), (VDD, SLOTS - ONES), (VDD / 2, SLOTS), (0.35 * VDD, SLOTS)):
            f = self.figures(link(rx=level))
            self.assertEqual(f["errors"], errors, level)
            self.assertAlmostEqual(f["latency_ps"], 2000, delta=2)

    def test_output_waking_late_counts_two_periods(self):
        f = self.figures(link(rx_from=200))
        self.assertEqual(f["errors"], sum(BITS[n] for n in range(FIRST, 200)))
        self.assertAlmostEqual(f["latency_ps"], 2000, delta=2)

    def test_late_ready(self):
        f = self.figures(link(rx_from=41, ready=150.3e-9))
        self.assertEqual(f["errors"], 150 - FIRST)
        self.assertAlmostEqual(f["wakeup_ns"], 150.8 - 5, delta=0.01)
        self.assertAlmostEqual(f["ready_ns"], 150.3 - 5, delta=0.01)

    def test_slot_zero_is_the_first_launch_at_or_after_first_ns(self):
        late = link(rx_from=41, ready=150.3e-9)     # slots checked before 150.3 ns are wrong
        rec = {n[2:-1] if n.startswith("v(") else n: c for n, c in zip(NAMES, late)}
        self.assertEqual(linkmeas.crossings(rec["time"], rec["clk_tx"], VDD / 2, True)[FIRST - 1], 105e-9)
        f = dict(linkmeas.measure(rec, VDD, 1000, 5, 105, SLOTS, 800))
        self.assertEqual(f["errors"], 150 - FIRST)
        shifted = [a if a != "105" else "105.5" for a in ARGS]
        # the power window moves too: gl_drv's triangle at 105.02 ns out, its larger one at 232.02 ns in
        f = self.figures(late, shifted, power="power_mw = 0.37509\n")
        self.assertEqual(f["errors"], 150 - FIRST - 1)
        self.assertAlmostEqual(f["power_drv_uw"], 180 + 1.2 * 200e-15 / 127e-9 * 1e6, delta=0.01)

    def test_no_ready(self):
        f = self.figures(link(ready=None))
        self.assertEqual(f["errors"], SLOTS)
        self.assertAlmostEqual(f["wakeup_ns"], CYCLES - 5, delta=0.01)
        self.assertAlmostEqual(f["ready_ns"], CYCLES - 5, delta=0.01)
        self.assertAlmostEqual(f["latency_ps"], 700, delta=2)
        self.assertAlmostEqual(f["eye_mv"], 100, delta=1)

    def test_no_ready_and_no_sampling_clock(self):
        f = self.figures(link(ready=None, rx=0.0, sa_from=CYCLES))
        self.assertEqual(list(f), ["errors", "latency_ps", "t_drv_ps", "wakeup_ns", "ready_ns", "slots"]
                         + POWER_ORDER)
        self.assertEqual(f["errors"], SLOTS)
        self.assertAlmostEqual(f["latency_ps"], 2000, delta=2)

    def test_bit_past_half_swing_at_the_check_instant(self):
        # rx_out's 40 ps edge is centred 790 ps after the launch: 75% of the swing at the 800 ps
        # check instant, at the rail 10 ps later. On time by the latency's own 50% point.
        f = self.figures(link(lat={n: 790e-12 for n in range(CYCLES)}))
        self.assertEqual(f["errors"], 0)
        self.assertAlmostEqual(f["latency_ps"], 790, delta=2)

    def test_late_bit(self):
        f = self.figures(link(lat={n: 850e-12 for n in range(CYCLES)}))
        self.assertEqual(f["errors"], TRANSITIONS)
        self.assertAlmostEqual(f["latency_ps"], 850, delta=2)

    # --- power ---
    def test_power_by_block_and_pin(self):
        f = self.figures(CLEAN)
        for name, value in POWER.items():
            self.assertAlmostEqual(f[name], value, delta=0.002, msg=name)

    def test_pin_power_counts_the_charging_current(self):
        for name, swapped in (("i_clk_tx", 36), ("i_clk_rx", 25)):
            cols = list(CLEAN)
            cols[NAMES.index(name)] = [-x for x in CLEAN[NAMES.index(name)]]
            f = self.figures(cols)
            self.assertAlmostEqual(f[f"power_{name[2:]}_pin_uw"], swapped, delta=0.002)
        cols = list(CLEAN)
        cols[NAMES.index("i_clk_rx")] = [2 * x for x in CLEAN[NAMES.index("i_clk_rx")]]
        f = self.figures(cols)
        self.assertAlmostEqual(f["power_clk_rx_pin_uw"], 140, delta=0.004)
        self.assertAlmostEqual(f["power_clk_with_pin_uw"], 212, delta=0.004)

    def test_positive_part_split_at_zero(self):
        # zeros at 0.25 and 3.5: positive triangles of 0.125 and 0.25, net -6
        t, v = [0.0, 1.0, 2.0, 4.0], [1.0, -3.0, -3.0, 1.0]
        self.assertAlmostEqual(linkmeas.integral(t, v, 0.0, 4.0), -6.0)
        self.assertAlmostEqual(linkmeas.integral(t, v, 0.0, 4.0, positive=True), 0.375)
        self.assertAlmostEqual(linkmeas.integral(t, v, 0.25, 3.5, positive=True), 0.0)
        self.assertAlmostEqual(linkmeas.integral(t, v, 0.1, 3.9), -6.0 - 0.08 - 0.09)
        self.assertAlmostEqual(linkmeas.integral(t, v, 0.1, 3.9, positive=True), 0.045 + 0.16)

    def test_blocks_must_add_up_to_power_mw(self):
        self.figures(CLEAN, power="power_mw = 0.37345\n")       # 0.07% over
        self.figures(CLEAN, power="power_mw = 0.37295\n")       # 0.07% under
        for power in ("power_mw = 0.3737\n", "power_mw = 0.3727\n", "power_mw = 0.7464\n",
                      "power_mw = -0.3732\n"):
            self.fails(CLEAN, power=power)
        for name, scale in (("i_drv", -1), ("i_rx", 2), ("i_clk", 0.5)):
            cols = list(CLEAN)
            cols[NAMES.index(name)] = [scale * x for x in CLEAN[NAMES.index(name)]]
            self.fails(cols)

    def test_power_file_missing_or_garbled(self):
        for power in (None, "", "power_mw = \n", "power_mw = nan\n", "power_mw 0.3732\n",
                      "power = 0.3732\n", "power_mw = 0.3732\npower_mw = 0.3732\n"):
            self.fails(CLEAN, power=power)
        with tempfile.TemporaryDirectory() as tmp:
            path = os.path.join(tmp, "link.txt")
            with open(path, "w") as f:
                f.write(text(CLEAN))
            p = subprocess.run([sys.executable, str(SCRIPT), path, *ARGS], capture_output=True, text=True)
            self.assertNotEqual(p.returncode, 0)
            self.assertEqual(p.stdout, "")

    def test_missing_or_garbled_current(self):
        for name in CURRENTS:
            i = NAMES.index(name)
            self.fails(text(CLEAN[:i] + CLEAN[i + 1:], NAMES[:i] + NAMES[i + 1:]))
            lines = text(CLEAN).splitlines()
            words = lines[3000].split()
            words[i] = "nan"
            self.fails("\n".join(lines[:3000] + ["  ".join(words)] + lines[3001:]))

    # --- stimuli ---
    def test_reverse_prbs7_and_run32_accepted(self):
        f = self.figures(link(bits=prbs7(CYCLES, reverse=True)), ARGS + ["--expect", "prbs7"])
        self.assertEqual(f["errors"], 0)
        run = BITS[:FIRST] + [1] * 32 + [0] * 32 + BITS[FIRST + 64:]
        f = self.figures(link(bits=run), ARGS + ["--expect", "run32"])
        self.assertEqual(f["errors"], 0)
        self.fails(CLEAN, ARGS + ["--expect", "run32"])

    def test_not_prbs7(self):
        flipped = BITS[:150] + [1 - BITS[150]] + BITS[151:]
        self.assertEqual(self.figures(link(bits=flipped))["errors"], 0)   # only --expect sees it
        self.fails(link(bits=flipped), ARGS + ["--expect", "prbs7"])
        zeros = [0] * CYCLES
        self.assertRaises(linkmeas.Bad, linkmeas.check_stimulus, [False] * SLOTS, "prbs7")
        self.fails(link(bits=zeros), ARGS + ["--expect", "prbs7"])

    # --- inputs that cannot be measured ---
    def test_missing_and_empty_files(self):
        self.fails(None)
        self.fails("")
        self.fails("\n\n")
        self.fails(" " + "  ".join(NAMES) + "\n")
        self.fails(text(CLEAN).split("\n", 1)[1])          # no header

    def test_missing_and_repeated_columns(self):
        i = NAMES.index("v(rx_out)")
        self.fails(text(CLEAN[:i] + CLEAN[i + 1:], NAMES[:i] + NAMES[i + 1:]))
        self.fails(text(CLEAN + [CLEAN[0]], NAMES + ["time"]))

    def test_missing_driver_outputs(self):
        for name in ("v(out_n)", "v(out_p)"):
            i = NAMES.index(name)
            self.fails(text(CLEAN[:i] + CLEAN[i + 1:], NAMES[:i] + NAMES[i + 1:]))
        lines = text(CLEAN).splitlines()
        words = lines[500].split()
        words[NAMES.index("v(out_n)")] = "nan"
        self.fails("\n".join(lines[:500] + ["  ".join(words)] + lines[501:]))

    def test_garbled_rows(self):
        lines = text(CLEAN).splitlines()
        for bad in ("1.2.3", "nan", "-nan", "inf", "0x1p3", ""):
            words = lines[500].split()
            words[5] = bad
            self.fails("\n".join(lines[:500] + ["  ".join(words)] + lines[501:]))
        self.fails("\n".join(lines[:500] + [lines[501], lines[500]] + lines[502:]))   # time backwards

    def test_too_short(self):
        n = sum(1 for x in CLEAN[0] if x <= 200e-9)
        self.fails(text([c[:n] for c in CLEAN]))
        n = sum(1 for x in CLEAN[0] if x <= (FIRST + SLOTS - 1 + 0.7) * T)   # clk_sa edge, no check
        self.fails(text([c[:n] for c in CLEAN]))

    def test_garbled_d(self):
        cols = [list(c) for c in CLEAN]
        for i, x in enumerate(cols[0]):
            if abs(x - 150 * T) < 100e-12:
                cols[NAMES.index("v(d)")][i] = VDD / 2
        self.fails(cols)

    def test_broken_sampling_clock(self):
        self.fails(link(sa_skip={150}))

    def test_en_not_as_told(self):
        cols = list(CLEAN)
        cols[NAMES.index("v(en)")] = [0.0] * len(CLEAN[0])
        self.fails(cols)
        self.fails(CLEAN, [a if a != "5" else "50" for a in ARGS])

    def test_crossings_at_a_sample_on_the_threshold(self):
        t, v = [0, 1, 2, 3, 4], [0.0, 0.6, 0.6, 1.2, 0.0]
        self.assertEqual(linkmeas.crossings(t, v, 0.6, True), [1.0])
        self.assertEqual(linkmeas.crossings(t, v, 0.6, False), [3.5])


if __name__ == "__main__":
    unittest.main()
