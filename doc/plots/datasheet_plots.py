#!/usr/bin/env python3
#------------------------------------------------------------------------------
# datasheet_plots.py   Datasheet plots from a sign-off run folder
#------------------------------------------------------------------------------
import argparse
import bisect
import importlib.util
import os
import re
import sys

PLOTS = os.path.dirname(os.path.abspath(__file__))
ROOT  = os.path.dirname(os.path.dirname(PLOTS))

CORNERS   = ("tt", "ss_hot", "ss_cold", "ff_hot")
SAMPLES   = 16       # mismatch samples a corner
LIMIT_MV  = 4.0      # offset after trim
LENGTH_MM = 4.0
RATE      = 1.0e9    # bit/s
SIZE_IN   = (6.4, 4.0)
DPI       = 100
MAX_BYTES = 60000


class Bad(Exception):
    """A record is missing or cannot be read."""


#----- model bench ------------------------------------------------------------
# Its readers, slot window and Bad come from bench/model/run.py, so that the plot takes the
# channel's slots exactly as the bench does.
def load_model_bench():
    path = os.path.join(ROOT, "bench", "model", "run.py")
    spec = importlib.util.spec_from_file_location("model_bench", path)
    if spec is None or not os.path.isfile(path):
        raise Bad(f"{path} not found")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


try:
    bench = load_model_bench()
except (Bad, OSError, SyntaxError) as e:
    sys.exit(f"datasheet_plots: bench/model/run.py cannot be loaded: {e}")
ERRORS = (Bad, bench.Bad, OSError, UnicodeDecodeError)


#----- records ----------------------------------------------------------------
def need_file(*parts):
    path = os.path.join(*parts)
    if not os.path.isfile(path):
        raise Bad(f"{path} is missing")
    return path


def printed(path, name):
    """The one `name = value` line of an ngspice log."""
    with open(path, errors="replace") as f:
        found = [line.split() for line in f if line.split()[:2] == [name, "="]]
    if len(found) != 1 or len(found[0]) != 3:
        raise Bad(f"{path}: {len(found)} lines '{name} = value', one expected")
    value = bench.number(found[0][2])
    if value is None:
        raise Bad(f"{path}: {name} is not a number")
    return value


def conditions(path):
    """Supply (V) and temperature (C) set in a deck."""
    with open(path, errors="replace") as f:
        text = f.read()
    supply = set(re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I))
    temperature = set(re.findall(r"^\.temp\s+(\S+)", text, re.M | re.I))
    if len(supply) != 1 or len(temperature) != 1:
        raise Bad(f"{path}: no single .param vdd and .temp")
    vdd, temp = bench.number(supply.pop()), bench.number(temperature.pop())
    if vdd is None or vdd <= 0 or temp is None:
        raise Bad(f"{path}: vdd or temperature is not a number")
    return vdd, temp


def option(path, name):
    """A numeric --name value on a logged command line."""
    with open(path, errors="replace") as f:
        match = re.search(rf"--{name}[ =](\S+)", f.read())
    value = bench.number(match.group(1)) if match else None
    if value is None:
        raise Bad(f"{path}: no numeric --{name}")
    return value


def read_trace(path):
    """The model's far end over the pattern (trace lines), or None in a log without them."""
    trace = []
    with open(path, errors="replace") as f:
        for line in f:
            words = line.split()
            if words[:1] == ["trace"]:
                values = [bench.number(w) for w in words[1:]]
                if len(values) != 2 or None in values:
                    raise Bad(f"{path}: garbled line: {line.strip()}")
                trace.append(values)
    if trace and any(b[0] <= a[0] for a, b in zip(trace, trace[1:])):
        raise Bad(f"{path}: trace time does not increase")
    return trace or None


def sent_bits(time, d, launches, vdd):
    """The level of d at each launch, as linkmeas.py takes it."""
    bits = []
    for launch in launches:
        level = bench.value_at(time, d, launch)
        if abs(level - vdd / 2) < 0.1 * vdd:
            raise Bad(f"d is mid-rail at the launch at {launch * 1e9:.3f} ns")
        bits.append(int(level > vdd / 2))
    return bits


def sampling_instants(time, clk_sa, launches, vdd, period):
    """First rising clk_sa crossing in (launch, launch + period] of each launch."""
    rising = bench.crossings(time, clk_sa, vdd / 2, True)
    instants = []
    for launch in launches:
        i = bisect.bisect_right(rising, launch)
        if i == len(rising) or rising[i] > launch + period:
            raise Bad(f"no clk_sa edge within a period of the launch at {launch * 1e9:.3f} ns")
        instants.append(rising[i])
    return instants


#----- figures ----------------------------------------------------------------
def figure(plt, title, source):
    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(title, fontsize=10)
    fig.text(0.01, 0.01, f"Source: {source}", fontsize=7, color="0.35", ha="left", va="bottom")
    axes.grid(True, color="0.9", linewidth=0.6)
    axes.tick_params(labelsize=8)
    return fig, axes


def save(plt, fig, name):
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    path = os.path.join(PLOTS, name)
    draft = path + ".draft.png"
    fig.savefig(draft, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    size = os.path.getsize(draft)
    if size > MAX_BYTES:
        os.remove(draft)
        raise Bad(f"{path}: {size} bytes, over {MAX_BYTES}")
    os.replace(draft, path)
    print(f"{name} {size} bytes")


#----- far end against the model ----------------------------------------------
def read_far_end(run_folder):
    where = os.path.join(run_folder, "spec", "model", "tt")
    vdd, temp = conditions(need_file(where, "header.spice"))
    needed = ("time", "clk_tx", "clk_sa", "ip", "in", "d")
    path = need_file(where, "channel.dat")
    record = bench.read_record(path, needed)
    log = need_file(where, "model_run.log")
    model, _ = bench.read_model_log(log, bench.SLOTS)
    trace = read_trace(log)
    time = record["time"]

    launches = bench.crossings(time, record["clk_tx"], vdd / 2, True, bench.FIRST_SLOT)[:bench.SLOTS]
    if len(launches) < bench.SLOTS:
        raise Bad(f"{path}: {len(launches)} launches after {bench.FIRST_SLOT * 1e9:g} ns, "
                  f"{bench.SLOTS} needed")
    instants = sampling_instants(time, record["clk_sa"], launches, vdd, bench.PERIOD)
    start = launches[0] - bench.PERIOD
    stop = launches[-1] + 1.5 * bench.PERIOD
    if stop > time[-1]:
        raise Bad(f"{path} ends before the last slot's window")
    first, last = bisect.bisect_left(time, start), bisect.bisect_right(time, stop)
    return {"vdd": vdd, "temp": temp, "start": start, "stop": stop, "launches": launches,
            "bits": sent_bits(time, record["d"], launches, vdd), "instants": instants,
            "model": model, "trace": trace, "time": time[first:last],
            "far": [p - n for p, n in zip(record["ip"][first:last], record["in"][first:last])]}


def draw_far_end(plt, data, source):
    fig, axes = figure(plt, "Far-end differential voltage at tt: transistors and model",
                       f"{source}, model bench at tt ({data['vdd']:g} V, {data['temp']:g} C), "
                       f"{len(data['bits'])} bits at {1e-9 / bench.PERIOD:g} Gb/s")
    far = [1e3 * v for v in data["far"]]
    axes.plot([1e9 * t for t in data["time"]], far, color="tab:blue", linewidth=1.2,
              label="transistors, v(ip) - v(in)")
    # The model's trace runs from slot 0's clock edge and is laid on the transistors' launch of
    # slot 0, both being the driver's clock pin. A log without trace lines gives the samples alone.
    if data["trace"]:
        axes.plot([1e9 * (data["launches"][0] + t) for t, _ in data["trace"]],
                  [1e3 * v for _, v in data["trace"]], color="tab:red", linewidth=0.9,
                  label="model, far end")
    axes.plot([1e9 * t for t in data["instants"]], [1e3 * v for v in data["model"]], "o",
              color="tab:red", markersize=4.5, label="model at each sampling instant")
    axes.axhline(0, color="0.5", linewidth=0.6)

    # bits above their slots
    peak = max(map(abs, far))
    for launch, bit in zip(data["launches"], data["bits"]):
        axes.text(1e9 * (launch + bench.PERIOD / 2), 1.15 * peak, str(bit), ha="center",
                  fontsize=8, color="0.3")

    axes.set_ylim(-1.25 * peak, 1.75 * peak)
    axes.set_xlim(1e9 * data["start"], 1e9 * data["stop"])
    axes.set_xlabel("time (ns)", fontsize=9)
    axes.set_ylabel("v(ip) - v(in) (mV)", fontsize=9)
    axes.legend(fontsize=8, loc="upper center", ncol=3, framealpha=0.9)
    save(plt, fig, "far_end_model.png")
    if not data["trace"]:
        print("far_end_model.png: model_run.log holds no trace lines, the model is drawn as its samples")


#----- eye at ss_hot ----------------------------------------------------------
def read_eye(run_folder):
    where = os.path.join(run_folder, "spec", "link", "ss_hot")
    vdd, temp = conditions(need_file(where, "run.sp"))
    command = need_file(where, "post.log.cmd")
    period = option(command, "period-ps") * 1e-12
    first_ns, slots = option(command, "first-ns"), int(option(command, "slots"))
    needed = ("time", "clk_tx", "clk_sa", "ip", "in", "d")
    path = need_file(where, "link.dat")
    record = bench.read_record(path, needed)
    time = record["time"]

    # fixed slots as the link bench takes them
    launches = bench.crossings(time, record["clk_tx"], vdd / 2, True)
    k = bisect.bisect_left(launches, first_ns * 1e-9 - 1e-15)
    launches = launches[k:k + slots]
    if len(launches) < slots:
        raise Bad(f"{path}: {len(launches)} launches after {first_ns:g} ns, {slots} needed")
    instants = sampling_instants(time, record["clk_sa"], launches, vdd, period)
    bits = sent_bits(time, record["d"], launches, vdd)

    # fold on the sampling instants
    traces, ones, zeros = [], [], []
    for bit, instant in zip(bits, instants):
        if instant + period > time[-1]:
            raise Bad(f"{path} ends inside the last slot's window")
        first = bisect.bisect_left(time, instant - period)
        last = bisect.bisect_right(time, instant + period)
        traces.append([(time[i] - instant, record["ip"][i] - record["in"][i])
                       for i in range(first, last)])
        at = bench.value_at(time, record["ip"], instant) - bench.value_at(time, record["in"], instant)
        (ones if bit else zeros).append(at)
    if not ones or not zeros:
        raise Bad(f"{path}: the fixed slots need both a 1 and a 0")
    return {"vdd": vdd, "temp": temp, "period": period, "slots": slots, "traces": traces,
            "low": max(zeros), "high": min(ones)}


def draw_eye(plt, data, source):
    from matplotlib.collections import LineCollection

    period = data["period"]
    title = f"Eye of v(ip) - v(in) at ss_hot, {data['slots']} PRBS7 bits at {1e-9 / period:g} Gb/s"
    fig, axes = figure(plt, title, f"{source}, link bench at ss_hot ({data['vdd']:g} V, {data['temp']:g} C)")
    traces = [[(1e12 * t, 1e3 * v) for t, v in trace] for trace in data["traces"]]
    axes.add_collection(LineCollection(traces, colors="tab:blue", linewidths=0.6, alpha=0.35))
    axes.axvline(0, color="tab:red", linestyle="--", linewidth=1.0, label="sampling instant (clk_sa)")
    low, high = 1e3 * data["low"], 1e3 * data["high"]
    axes.plot([0, 0], [low, high], color="black", linewidth=2.5, label=f"inner eye {high - low:.1f} mV")
    peak = max(abs(v) for trace in traces for _, v in trace)
    axes.set_xlim(-1e12 * period, 1e12 * period)
    axes.set_ylim(-1.2 * peak, 1.6 * peak)
    axes.set_xlabel("time from the sampling instant (ps)", fontsize=9)
    axes.set_ylabel("v(ip) - v(in) (mV)", fontsize=9)
    axes.legend(fontsize=8, loc="upper center", ncol=2, framealpha=0.9)
    save(plt, fig, "eye_ss_hot.png")


#----- offsets before and after trim -----------------------------------------
def read_trim(run_folder):
    raw, trimmed = {}, {}
    for corner in CORNERS:
        for n in range(1, SAMPLES + 1):
            log = need_file(run_folder, "spec", "trim", f"{corner}_sample_{n}", "run.log")
            raw[corner, n] = printed(log, "offset_raw_mv")
            trimmed[corner, n] = printed(log, "offset_trimmed_mv")
    return {"raw": raw, "trimmed": trimmed}


def draw_trim(plt, data, source):
    raw, trimmed = data["raw"], data["trimmed"]
    fig, axes = figure(plt, f"Receiver offset before and after trim, {SAMPLES} mismatch samples a corner",
                       f"{source}, trim bench")
    samples = range(1, SAMPLES + 1)
    for i, corner in enumerate(CORNERS):
        x = [i + (n - (SAMPLES + 1) / 2) * 0.045 for n in samples]
        before = [raw[corner, n] for n in samples]
        after = [trimmed[corner, n] for n in samples]
        axes.vlines(x, before, after, color="0.8", linewidth=0.6)
        axes.plot(x, before, "o", markerfacecolor="none", markeredgecolor="0.4", markersize=4,
                  label="before trim, signed" if i == 0 else None)
        axes.plot(x, after, "o", color="tab:blue", markersize=4,
                  label="after trim, magnitude" if i == 0 else None)
    axes.axhline(LIMIT_MV, color="tab:red", linestyle="--", linewidth=1.0,
                 label=f"{LIMIT_MV:g} mV limit after trim")
    axes.axhline(0, color="0.5", linewidth=0.6)
    peak = max(map(abs, list(raw.values()) + list(trimmed.values())))
    axes.set_xticks(range(len(CORNERS)), CORNERS, fontsize=9)
    axes.set_xlim(-0.6, len(CORNERS) - 0.4)
    axes.set_ylim(-1.15 * peak, 1.6 * peak)
    axes.set_ylabel("offset (mV)", fontsize=9)
    axes.legend(fontsize=8, loc="upper center", ncol=3, framealpha=0.9)
    save(plt, fig, "trim_offsets.png")


#----- energy against the repeated wire ---------------------------------------
def read_energy(run_folder):
    vdd, temp = conditions(need_file(run_folder, "spec", "link", "tt", "run.sp"))
    link = printed(need_file(run_folder, "spec", "link", "tt", "run.log"), "power_mw")
    post = need_file(run_folder, "spec", "link", "tt", "post.log")
    pins = 1e-3 * (printed(post, "power_clk_tx_pin_uw") + printed(post, "power_clk_rx_pin_uw"))
    repeated = printed(need_file(run_folder, "spec", "repeated", "tt", "run.log"), "power_mw")
    return {"vdd": vdd, "temp": temp, "link": link, "pins": pins, "repeated": repeated}


def draw_energy(plt, data, source):
    # the link's bar stacks the charge into its two clock pins on its vdd power
    fj = lambda mw: 1e-3 * mw / RATE / LENGTH_MM * 1e15
    link, pins, repeated = data["link"], data["pins"], data["repeated"]
    fig, axes = figure(plt, f"Energy at {RATE / 1e9:g} Gb/s over {LENGTH_MM:g} mm, PRBS7 at tt",
                       f"{source}, link and repeated-wire benches at tt "
                       f"({data['vdd']:g} V, {data['temp']:g} C)")
    names = ["gomlink", "repeated full-swing wire"]
    axes.bar(names[0], fj(link), width=0.5, color="tab:blue", label="gomlink, vdd")
    axes.bar(names[0], fj(pins), bottom=fj(link), width=0.5, color="lightsteelblue",
             label="gomlink, clk_tx and clk_rx pins")
    axes.bar(names[1], fj(repeated), width=0.5, color="0.6")
    for name, total, text in ((names[0], link + pins, f"({link:.3f} + {pins:.3f} mW)"),
                              (names[1], repeated, f"({repeated:.3f} mW)")):
        axes.text(name, fj(total), f"{fj(total):.1f} fJ/bit/mm\n{text}",
                  ha="center", va="bottom", fontsize=8)
    axes.set_ylim(0, 1.3 * fj(max(link + pins, repeated)))
    axes.set_ylabel("energy (fJ/bit/mm)", fontsize=9)
    axes.tick_params(axis="x", labelsize=9)
    axes.grid(False, axis="x")
    axes.legend(fontsize=8, loc="upper right")
    save(plt, fig, "energy.png")


#----- main -------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run folder")
    parser.add_argument("folder", help="run folder, e.g. build/signoff/gomlink")
    parser.add_argument("--run", required=True,
                        help='source named on every plot, e.g. "CI run of commit 263d166"')
    args = parser.parse_args()
    if not args.run.strip():
        raise Bad("--run is empty")
    if not os.path.isdir(os.path.join(args.folder, "spec")):
        raise Bad(f"{args.folder} holds no spec folder")
    try:
        import matplotlib
    except ImportError:
        raise Bad("matplotlib is not installed (make datasheet-plots installs it in build/venv)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # every record is read before the first plot is written
    data = [(draw_far_end, read_far_end(args.folder)), (draw_eye, read_eye(args.folder)),
            (draw_trim, read_trim(args.folder)), (draw_energy, read_energy(args.folder))]
    for draw, record in data:
        draw(plt, record, args.run)


if __name__ == "__main__":
    try:
        main()
    except ERRORS as e:
        print(f"datasheet_plots: {e}", file=sys.stderr)
        sys.exit(1)
