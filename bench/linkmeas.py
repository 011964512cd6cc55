#!/usr/bin/env python3
#------------------------------------------------------------------------------
# linkmeas.py   Link bench figures from a wrdata record
#------------------------------------------------------------------------------
"""Link bench figures from an ngspice wrdata record: bit errors, latency, wake-up, eye, swing, power.

Input: a file written by ngspice `wrdata` with `set wr_singlescale` and `set wr_vecnames`: one header
line of vector names, then rows of numbers, time steps non-uniform. A name is taken bare or as v(name);
the record needs time, clk_tx (the driver's clock pin), clk_sa (the receiver's sampling clock), ip, in
(receiver inputs), rx_out, ready, d (the driver's data pin), en, out_p and out_n (the driver's outputs),
and the currents i_drv, i_rx, i_clk and i_bias (each into its block's vdd pin) and i_clk_tx and i_clk_rx
(from the bench's clock buffer into the pin). --power names the deck's file holding `power_mw = value`,
the vdd supply's average power over the same window.
Values between rows are interpolated linearly. th = vdd/2 is every threshold: a signal is high at or
above th, and a crossing is the interpolated instant at which it passes th. T = --period-ps.

Definitions:
- en rises once (one rising crossing, no falling one), within T of --en-ns; t_en is that crossing, and
  --first-ns must come after it. Record length from en = last time - t_en.
- Launch edges: every rising crossing of clk_tx. Slot k (k = 0..slots-1) is the k-th launch edge at or
  after --first-ns (1 fs allowed for rounding). The bit sent in a slot is d's level at its launch edge;
  d within 0.1*vdd of th there is garbled: an error exit in a fixed slot, a wrong slot before them.
- --expect prbs7: the sent bits are a stretch of PRBS7 x^7 + x^6 + 1, any phase, in either ordering of
  the LFSR output: b[n] = b[n-6] ^ b[n-7] for all n >= 7, or the reverse, b[n] = b[n-1] ^ b[n-7]; not
  all zero; at least 14 slots. --expect run32: the sent bits start with 32 ones then 32 zeros. Sent bits
  that do not match are a broken stimulus: an error exit, never a score.
- A slot is correct when, at its check instant (launch + --check-ps), ready is high and rx_out is on
  the side of th of the bit sent (the 50% point that latency_ps uses too), and a quarter period later
  rx_out is within 0.2*vdd of that bit's rail (an output stuck mid-rail is wrong). A missing or late
  bit is therefore wrong. errors = wrong fixed slots; ready never high gives errors = slots.
- latency_ps: for every fixed slot k >= 1 whose bit differs from slot k-1's, the time from its launch to
  the first crossing of rx_out in the bit's direction in (launch, launch + 2T); none counts 2T.
  latency_ps = the worst (max) over all such transitions.
- t_drv_ps: for the same transitions, the time from the launch to out_p's first crossing in the bit's
  direction and to out_n's first crossing in the other, each in (launch, launch + T); none counts T.
  t_drv_ps = the worst (max) over both outputs and all such transitions.
- wakeup_ns: the slots counted here are all launch edges after t_en up to the last fixed slot. From
  t_en to the check instant of the first slot of the unbroken run of correct slots that ends with the
  last fixed slot; if the last fixed slot is wrong, the record length from en.
- Sampling instant of a slot: the first rising crossing of clk_sa in (launch, launch + T]; there
  vdiff = v(ip) - v(in). swing_mv = mean |vdiff| over the fixed slots. eye_mv = least vdiff of a slot
  sending 1 minus greatest vdiff of a slot sending 0 (negative when closed).
- ready_ns: from t_en to ready's first high instant at or after t_en. If ready is never high there,
  ready_ns is the record length from en, and a fixed slot with no clk_sa edge omits eye and swing
  (both said on stderr); with ready, that slot is an error exit (broken clock).
- Power window: from --first-ns for slots periods, the window of the deck's power_mw. Currents are
  integrated over it by the trapezoid rule, a segment that changes sign split at its zero.
  power_drv_uw, power_rx_uw, power_clk_uw, power_bias_uw = vdd times the block's mean current.
  power_clk_tx_pin_uw, power_clk_rx_pin_uw = vdd times the integral of the pin's positive (charging)
  current, divided by the window: what the chip pays to drive the pin. power_clk_with_pin_uw =
  power_clk_uw + power_clk_rx_pin_uw. The four blocks must add up to power_mw within SUM_TOLERANCE
  of it (0.1%): the blocks are all that vdd feeds, and a larger gap is a broken record or window.

Error exit (status 1, nothing on stdout, the reason on stderr): a missing or unreadable file, no header,
a missing or repeated column, a row of the wrong length, a non-number, NaN or infinity, time going
backwards, fewer than 2 rows, fewer launch edges than slots after --first-ns or a check instant past
the record's end, a garbled d, en not as above, a stimulus that is not the expected one, fixed slots
without a 1, a 0 or a transition, a missing or non-positive --vdd, a record that ends before the power
window, a power file without one finite power_mw, blocks that do not add up to it.

Usage: linkmeas.py FILE --vdd 1.2 --period-ps 1000 --en-ns 5 --first-ns 105 --slots 127 --check-ps 800
                   --power power.txt [--expect prbs7|run32]        (--vdd defaults to $SIGNOFF_VDD)
Prints errors, latency_ps, t_drv_ps, wakeup_ns, eye_mv, swing_mv, ready_ns, slots, then the power
figures in the order above: one `name = value` a line.
"""
import argparse
import bisect
import math
import os
import sys

NEEDED = ("time", "clk_tx", "clk_sa", "ip", "in", "rx_out", "ready", "d", "en", "out_p", "out_n",
          "i_drv", "i_rx", "i_clk", "i_bias", "i_clk_tx", "i_clk_rx")
BLOCKS = ("drv", "rx", "clk", "bias")
SUM_TOLERANCE = 0.001


class Bad(Exception):
    """The record or the command line cannot be measured."""


def read_record(path, needed=NEEDED):
    """Columns of needed from a wrdata file (wr_singlescale, wr_vecnames), as lists of floats."""
    try:
        with open(path) as f:
            lines = [(n, line.split()) for n, line in enumerate(f, 1)]
    except (OSError, UnicodeDecodeError) as e:
        raise Bad(f"cannot read {path}: {e}")
    lines = [(n, words) for n, words in lines if words]
    if not lines:
        raise Bad(f"{path}: empty file")
    names = [w.lower()[2:-1] if w.lower().startswith("v(") and w.endswith(")") else w.lower()
             for w in lines[0][1]]
    if any(number(w) is not None for w in names):
        raise Bad(f"{path}: no header of vector names (set wr_vecnames)")
    repeated = sorted({w for w in names if names.count(w) > 1})
    if repeated:
        raise Bad(f"{path}: repeated columns {repeated} (set wr_singlescale)")
    missing = [w for w in needed if w not in names]
    if missing:
        raise Bad(f"{path}: missing columns {missing}")
    cols = {w: [] for w in needed}
    where = {w: names.index(w) for w in needed}
    for n, words in lines[1:]:
        values = [number(w) for w in words]
        if len(values) != len(names) or None in values:
            raise Bad(f"{path}:{n}: not {len(names)} finite numbers: {' '.join(words)[:80]}")
        for w, i in where.items():
            cols[w].append(values[i])
    t = cols["time"]
    if len(t) < 2:
        raise Bad(f"{path}: fewer than 2 rows")
    if any(b < a for a, b in zip(t, t[1:])):
        raise Bad(f"{path}: time goes backwards")
    return cols


def number(word):
    """A finite float, or None."""
    try:
        x = float(word)
    except ValueError:
        return None
    return x if math.isfinite(x) else None


def crossings(t, v, th, rising):
    """Interpolated instants at which v rises (or falls) through th."""
    out = []
    high = v[0] >= th
    for i in range(1, len(v)):
        if (v[i] >= th) != high:
            high = not high
            if high == rising:
                out.append(t[i - 1] + (th - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return out


def delay(edges, x, limit):
    """From x to the first of edges in (x, x + limit), or limit if there is none."""
    i = bisect.bisect_right(edges, x)
    return edges[i] - x if i < len(edges) and edges[i] < x + limit else limit


def at(t, v, x):
    """v at instant x, interpolated linearly (t[0] <= x <= t[-1])."""
    i = min(max(bisect.bisect_left(t, x), 1), len(t) - 1)
    if t[i] == t[i - 1]:
        return v[i]
    return v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])


def integral(t, v, start, stop, positive=False):
    """Integral of v (or of its positive part) over [start, stop], linear between rows."""
    i, j = bisect.bisect_right(t, start), bisect.bisect_left(t, stop)
    points = [(start, at(t, v, start))] + list(zip(t[i:j], v[i:j])) + [(stop, at(t, v, stop))]
    total = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if not positive or (v0 >= 0 and v1 >= 0):
            total += (v0 + v1) / 2 * (t1 - t0)
        elif v0 > 0 or v1 > 0:
            zero = t0 + v0 * (t1 - t0) / (v0 - v1)
            total += v0 / 2 * (zero - t0) if v0 > 0 else v1 / 2 * (t1 - zero)
    return total


def read_power(path):
    """power_mw from the deck's power file."""
    try:
        with open(path) as f:
            lines = [line.split("=") for line in f if line.strip()]
    except (OSError, UnicodeDecodeError) as e:
        raise Bad(f"cannot read {path}: {e}")
    values = [number(words[1]) for words in lines if len(words) == 2 and words[0].strip() == "power_mw"]
    if len(values) != 1 or len(lines) != 1 or values[0] is None:
        raise Bad(f"{path}: not one line `power_mw = number`")
    return values[0]


def power(rec, vdd, period_ps, first_ns, slots, supply_mw):
    """Power figures in print order, as (name, value), over the power window."""
    t = rec["time"]
    start = first_ns * 1e-9
    stop = start + slots * period_ps * 1e-12
    if t[0] > start or t[-1] < stop:
        raise Bad(f"record too short: it ends before the power window, {first_ns} to {stop * 1e9:.3f} ns")
    uw = lambda name, positive=False: vdd * integral(t, rec["i_" + name], start, stop, positive) \
        / (stop - start) * 1e6
    blocks = [(f"power_{name}_uw", uw(name)) for name in BLOCKS]
    total = sum(value for _, value in blocks)
    if abs(total - supply_mw * 1e3) > SUM_TOLERANCE * abs(supply_mw * 1e3):
        raise Bad(f"the blocks add up to {total:.3f} uW against power_mw = {supply_mw * 1e3:.3f} uW "
                  f"(tolerance {SUM_TOLERANCE:.1%})")
    clk_tx, clk_rx = uw("clk_tx", True), uw("clk_rx", True)
    return blocks + [("power_clk_tx_pin_uw", clk_tx), ("power_clk_rx_pin_uw", clk_rx),
                     ("power_clk_with_pin_uw", dict(blocks)["power_clk_uw"] + clk_rx)]


def check_stimulus(bits, expect):
    if expect == "prbs7":
        if len(bits) < 14 or not any(bits):
            raise Bad(f"{len(bits)} sent bits cannot be checked as PRBS7 (at least 14, not all zero)")
        for taps in ((6, 7), (1, 7)):
            if all(bits[n] == bits[n - taps[0]] ^ bits[n - taps[1]] for n in range(7, len(bits))):
                return
        raise Bad("the sent bits are not PRBS7 x^7 + x^6 + 1 (either ordering)")
    if expect == "run32":
        if bits[:64] != [True] * 32 + [False] * 32:
            raise Bad("the sent bits do not start with 32 ones then 32 zeros")


def measure(rec, vdd, period_ps, en_ns, first_ns, slots, check_ps, expect=None):
    """Figures in print order, as (name, value); notes go to stderr."""
    th, T, check = vdd / 2, period_ps * 1e-12, check_ps * 1e-12
    t = rec["time"]
    end = t[-1]
    level = lambda name, x: at(t, rec[name], x)
    rise = lambda name: crossings(t, rec[name], th, True)

    en_up, en_down = rise("en"), crossings(t, rec["en"], th, False)
    if len(en_up) != 1 or en_down or abs(en_up[0] - en_ns * 1e-9) > T:
        raise Bad(f"en must rise once, within one period of {en_ns} ns, and stay high "
                  f"(rises at {[round(x * 1e9, 3) for x in en_up]} ns, falls {len(en_down)} times)")
    t_en = en_up[0]
    if first_ns * 1e-9 <= t_en:
        raise Bad("--first-ns must come after en")

    launch = rise("clk_tx")
    first = bisect.bisect_left(launch, first_ns * 1e-9 - 1e-15)
    if len(launch) - first < slots:
        raise Bad(f"record too short: {len(launch) - first} launch edges after {first_ns} ns, need {slots}")
    if launch[first + slots - 1] + check + T / 4 > end:
        raise Bad("record too short: it ends before the last slot's check instant")
    woke = bisect.bisect_right(launch, t_en)
    edges = launch[woke:first + slots]          # every slot from en to the last fixed one
    fixed = launch[first:first + slots]

    def sent(x):
        v = level("d", x)
        return None if abs(v - th) < 0.1 * vdd else v > th

    def correct(x):
        b, s = sent(x), x + check
        if b is None or level("ready", s) < th:
            return False
        v, settled = level("rx_out", s), level("rx_out", s + T / 4)
        if b:
            return v > th and settled >= 0.8 * vdd
        return v < th and settled <= 0.2 * vdd

    bits = [sent(x) for x in fixed]
    if None in bits:
        raise Bad(f"d is mid-rail at the launch edge of slot {bits.index(None)}")
    check_stimulus(bits, expect)
    if all(bits) or not any(bits):
        raise Bad("the fixed slots need both a 1 and a 0")

    ok = [correct(x) for x in edges]
    errors = ok[first - woke:].count(False)
    if ok[-1]:
        start = len(ok) - 1
        while start > 0 and ok[start - 1]:
            start -= 1
        wakeup = edges[start] + check - t_en
    else:
        wakeup = end - t_en

    ready = t_en if level("ready", t_en) >= th else next((x for x in rise("ready") if x > t_en), None)
    no_ready = ready is None
    if no_ready:
        print("linkmeas: ready never rises: errors = slots, wakeup_ns and ready_ns = record length",
              file=sys.stderr)
        ready = end

    moves = [k for k in range(1, slots) if bits[k] != bits[k - 1]]
    if not moves:
        raise Bad("no transition among the fixed slots")
    crossed = {name: {True: rise(name), False: crossings(t, rec[name], th, False)}
               for name in ("rx_out", "out_p", "out_n")}
    latency = max(delay(crossed["rx_out"][bits[k]], fixed[k], 2 * T) for k in moves)
    drive = max(max(delay(crossed["out_p"][bits[k]], fixed[k], T),
                    delay(crossed["out_n"][not bits[k]], fixed[k], T)) for k in moves)

    figures = [("errors", errors), ("latency_ps", latency * 1e12), ("t_drv_ps", drive * 1e12),
               ("wakeup_ns", wakeup * 1e9)]
    sa = rise("clk_sa")
    vdiff = []
    for k, x in enumerate(fixed):
        i = bisect.bisect_right(sa, x)
        if i == len(sa) or sa[i] > x + T:
            if not no_ready:
                raise Bad(f"no clk_sa edge within one period of slot {k}'s launch (broken clock)")
            print(f"linkmeas: no clk_sa edge after slot {k}: eye_mv and swing_mv omitted", file=sys.stderr)
            break
        vdiff.append(level("ip", sa[i]) - level("in", sa[i]))
    else:
        eye = min(v for v, b in zip(vdiff, bits) if b) - max(v for v, b in zip(vdiff, bits) if not b)
        figures += [("eye_mv", eye * 1e3), ("swing_mv", sum(map(abs, vdiff)) / slots * 1e3)]
    return figures + [("ready_ns", (ready - t_en) * 1e9), ("slots", slots)]


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("file")
    p.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    for name in ("--period-ps", "--en-ns", "--first-ns", "--check-ps"):
        p.add_argument(name, type=float, required=True)
    p.add_argument("--slots", type=int, required=True)
    p.add_argument("--power", required=True)
    p.add_argument("--expect", choices=("prbs7", "run32"))
    a = p.parse_args(argv)
    try:
        numbers = (a.vdd, a.period_ps, a.check_ps)
        if a.vdd is None or not all(math.isfinite(x) and x > 0 for x in numbers) or a.slots < 1 \
                or not (math.isfinite(a.en_ns) and math.isfinite(a.first_ns)):
            raise Bad("need --vdd (or SIGNOFF_VDD), --period-ps, --check-ps > 0, --slots >= 1, finite times")
        record = read_record(a.file)
        figures = measure(record, a.vdd, a.period_ps, a.en_ns, a.first_ns, a.slots, a.check_ps, a.expect)
        figures += power(record, a.vdd, a.period_ps, a.first_ns, a.slots, read_power(a.power))
    except Bad as e:
        print(f"linkmeas: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        text = str(value) if isinstance(value, int) else f"{value:.3f}"
        print(f"{name} = {'0.000' if text == '-0.000' else text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
