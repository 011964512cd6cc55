#!/usr/bin/env python3
#------------------------------------------------------------------------------
# run.py   Model bench: block parameters, receiver, channel and model runs
#------------------------------------------------------------------------------
"""Model bench at one corner: block parameters, the receiver's step and hysteresis and a channel run
on transistors, then the model and a calibration on the receiver model.

Definitions (vdd = $SIGNOFF_VDD, th = vdd/2, T = 1 ns, crossings interpolated linearly):
- t_drv: mean over both outputs and the launches that change the bit, from the clock pin's rising
  crossing to the output's first crossing in the bit's direction within T/2.
- R_d = tau_d/(C_1 + C_c), tau_d the mean over the same edges of (t90 - t50)/ln 5 of a driver whose
  pitchforks end on a held node (t90: 90% of the swing from the starting rail).
- Swing: mean |v(ip) - v(in)| at the first rising crossing of clk_sa in (launch, launch + T] of each
  slot, on the transistors; the model is sampled at launch + t_sample, t_sample being the mean of
  those delays.
- From the model's last step, settled from a run of zeros: spike_ratio is the near end's peak change
  over its settled change; the far end's settled change over 2 is its swing, held to
  V_s = vdd C_c/(C_c + C_w); its (t90 - t50)/ln 5 is its time constant, held to
  tau = R_d (C_1 + C_c) + R_w C_w/4.
- Receiver, from flip points bisected in clocked operation (each the middle of its last bracket):
  the step is the distance between the flip points after a 1 at codes 63 and 31 over 62 steps; the
  hysteresis H is the flip point after a 0 less that after a 1 at code 32 (magnitude 0, no trim
  load on, as at code 0), the sign gl_rx_model takes.
- cal_error_lsb: gl_cal around gl_rx_model with that step and H, woken once at each offset from -32
  to +32 steps in quarter steps (bench/logic/sweep_tb.sv); the worst distance of the trimmed
  threshold from its offset, in steps, over the offsets within full scale.

Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs in $SIGNOFF_DIR, which also
receives parameters.txt. Any failure to run, read or measure exits with status 1 and prints nothing on
stdout.
"""
import bisect
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# the link bench's record reader
sys.path.insert(0, os.path.join(ROOT, "bench"))
from linkmeas import Bad, number, read_record  # noqa: E402

BENCH = os.path.join(ROOT, "bench", "model")
PERIOD = 1e-9
FIRST_SLOT = 4.25e-9   # slot 0 leaves on the clock edge at 4.5 ns
SLOTS = 16
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# flip points of receiver.sp: (code, last decision)
FLIPS = ((63, 1), (32, 1), (32, 0), (31, 1))
PRECISION = 0.25e-3      # V, bound on the step's and the hysteresis's error
SWEEP_STEPS = 32         # offsets of the calibration sweep each side, in steps, a quarter step apart
# lines that name no failure: Icarus's note on each always_* process of gl_cal that it makes
# sensitive to a whole vector, and the calibration's line for each offset
ICARUS_NOTE = re.compile(r": sorry: constant selects in always_\* processes are not fully supported")
SWEEP_POINT = re.compile(r"^(point -?[0-9.]+ mV trim [0-9]+ sat [01] error [0-9.]+ LSB"
                         r"|worst_error_lsb = [0-9.]+)$")


#----- records ------------------------------------------------------------------
def value_at(time, values, t):
    """Linear interpolation of values at t, inside the record."""
    if not time[0] <= t <= time[-1]:
        raise Bad(f"{t:.4e} s is outside the record")
    i = bisect.bisect_right(time, t)
    if i >= len(time):
        return values[-1]
    t0, t1 = time[i - 1], time[i]
    if t1 == t0:
        return values[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)


def crossings(time, values, level, rising, start=None, stop=None):
    """Interpolated instants at which values passes level upwards (rising) or downwards."""
    found = []
    for i in range(1, len(time)):
        a, b = values[i - 1], values[i]
        if (a < level <= b) if rising else (a > level >= b):
            t = time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a)
            if (start is None or t > start) and (stop is None or t <= stop):
                found.append(t)
    return found


def first_crossing(time, values, level, rising, start, stop, what):
    found = crossings(time, values, level, rising, start, stop)
    if not found:
        raise Bad(f"no {what} crossing of {level:.4g} in ({start:.4e}, {stop:.4e}] s")
    return found[0]


#----- driver -------------------------------------------------------------------
def measure_driver(record, vdd):
    """t_drv and tau_d from driver.dat."""
    time, th = record["time"], vdd / 2
    edges = crossings(time, record["clk_link"], th, True)
    delays, taus = [], []
    previous = None
    for edge in edges:
        level = value_at(time, record["d"], edge)
        if abs(level - th) < 0.1 * vdd:
            raise Bad(f"d garbled at the launch at {edge:.4e} s")
        bit = level > th
        if previous is not None and bit != previous and edge + PERIOD / 2 <= time[-1]:
            for out, rising in (("out_p", bit), ("out_n", not bit)):
                cross = first_crossing(time, record[out], th, rising, edge, edge + PERIOD / 2, out)
                delays.append(cross - edge)
            for out, rising in (("edge_p", bit), ("edge_n", not bit)):
                t50 = first_crossing(time, record[out], th, rising, edge, edge + PERIOD / 2, out)
                t90 = first_crossing(time, record[out], (0.9 if rising else 0.1) * vdd, rising,
                                     t50, edge + PERIOD / 2, out)
                taus.append((t90 - t50) / math.log(5))
        previous = bit
    if len(delays) < 4:
        raise Bad("driver.dat: fewer than 2 launches that change the bit")
    return sum(delays) / len(delays), sum(taus) / len(taus)


#----- channel ------------------------------------------------------------------
def measure_channel(record, vdd):
    """Bits, samples and sampling delay of the transistor channel run. The bit held before slot 0
    is None when both outputs are still high (the driver fired nothing on waking)."""
    time, th = record["time"], vdd / 2
    launches = crossings(time, record["clk_tx"], th, True, FIRST_SLOT)[:SLOTS]
    if len(launches) < SLOTS:
        raise Bad(f"channel.dat: {len(launches)} launches after {FIRST_SLOT:.3e} s, {SLOTS} needed")
    out_p = value_at(time, record["out_p"], launches[0])
    out_n = value_at(time, record["out_n"], launches[0])
    if out_p > th and out_n > th:
        held = None
    elif (out_p > th) != (out_n > th):
        held = out_p > th
    else:
        raise Bad("channel.dat: both driver outputs low before slot 0")
    bits, samples, delays = [], [], []
    for launch in launches:
        level = value_at(time, record["d"], launch)
        if abs(level - th) < 0.1 * vdd:
            raise Bad(f"channel.dat: d garbled at the launch at {launch:.4e} s")
        bit = level > th
        if (value_at(time, record["out_p"], launch + PERIOD / 2) > th) != bit:
            raise Bad(f"channel.dat: out_p does not carry the bit launched at {launch:.4e} s")
        sample = first_crossing(time, record["clk_sa"], th, True, launch, launch + PERIOD, "clk_sa")
        bits.append(bit)
        samples.append(value_at(time, record["ip"], sample) - value_at(time, record["in"], sample))
        delays.append(sample - launch)
    return held, bits, samples, sum(delays) / len(delays)


#----- model --------------------------------------------------------------------
def measure_step(wave):
    """Spike ratio, settled far-end swing and far-end time constant of the model's last step."""
    if len(wave) < 100:
        raise Bad("model: the last step's record is short")
    time = [w[0] for w in wave]
    near = [w[1] for w in wave]
    far = [w[2] for w in wave]
    near_step = near[-1] - near[0]
    far_step = far[-1] - far[0]
    if near_step <= 0 or far_step <= 0:
        raise Bad("model: the last step does not rise")
    spike = (max(near) - near[0]) / near_step
    t50 = first_crossing(time, far, far[0] + 0.5 * far_step, True, None, None, "far end 50%")
    t90 = first_crossing(time, far, far[0] + 0.9 * far_step, True, None, None, "far end 90%")
    return spike, far_step / 2, (t90 - t50) / math.log(5)


def read_model_log(path, slots):
    samples, wave = {}, []
    with open(path) as f:
        for line in f:
            words = line.split()
            if words[:1] == ["sample"] and len(words) == 3:
                value = number(words[2])
                if value is None or not words[1].isdigit():
                    raise Bad(f"{path}: garbled line: {line.strip()}")
                samples[int(words[1])] = value
            elif words[:1] == ["wave"] and len(words) == 4:
                values = [number(w) for w in words[1:]]
                if None in values:
                    raise Bad(f"{path}: garbled line: {line.strip()}")
                wave.append(values)
    if sorted(samples) != list(range(slots)):
        raise Bad(f"{path}: samples of {len(samples)} slots, {slots} expected")
    return [samples[k] for k in range(slots)], wave


#----- receiver -----------------------------------------------------------------
def read_flips(text):
    """Brackets of the flip points that receiver.sp prints as lines
    'flip CODE LAST LO HI START STOP' (volts), keyed by (code, last decision)."""
    flips = {}
    for line in text.splitlines():
        words = line.replace('"', " ").split()
        if words[:1] != ["flip"]:
            continue
        values = [number(w) for w in words[1:]]
        if len(values) != 6 or None in values:
            raise Bad(f"receiver: garbled line: {line.strip()}")
        key = (round(values[0]), round(values[1]))
        if key not in FLIPS:
            raise Bad(f"receiver: unexpected flip point: {line.strip()}")
        if key in flips:
            raise Bad(f"receiver: flip point at code {key[0]} after a {key[1]} printed twice")
        lo, hi, start, stop = values[2:]
        if not start <= lo < hi <= stop:
            raise Bad(f"receiver: bracket outside its search: {line.strip()}")
        if lo == start or hi == stop:
            raise Bad(f"receiver: flip point at code {key[0]} after a {key[1]} at the end of its "
                      f"search ({start:.4g} to {stop:.4g} V)")
        flips[key] = (lo, hi)
    missing = [f"code {c} after a {a}" for c, a in FLIPS if (c, a) not in flips]
    if missing:
        raise Bad(f"receiver: no flip point at {', '.join(missing)}")
    return flips


def receiver_figures(flips):
    """Step, hysteresis and the threshold at magnitude 0 (V) from read_flips' brackets."""
    middle = {key: (lo + hi) / 2 for key, (lo, hi) in flips.items()}
    width = {key: hi - lo for key, (lo, hi) in flips.items()}
    lsb = (middle[63, 1] - middle[31, 1]) / 62
    hysteresis = middle[32, 0] - middle[32, 1]
    if lsb <= 0:
        raise Bad(f"receiver: code 63 flips {-62e3 * lsb:.3f} mV below code 31")
    lsb_error = (width[63, 1] + width[31, 1]) / (2 * 62)
    hysteresis_error = (width[32, 0] + width[32, 1]) / 2
    if max(lsb_error, hysteresis_error) > PRECISION * (1 + 1e-6):
        raise Bad(f"receiver: brackets too wide (step within {1e3 * lsb_error:.3f} mV, hysteresis "
                  f"within {1e3 * hysteresis_error:.3f} mV)")
    return lsb, hysteresis, (middle[32, 0] + middle[32, 1]) / 2


#----- runs ---------------------------------------------------------------------
def run(command, log, where, allowed=None):
    """Runs command in where into log; a line naming an error fails it, unless allowed matches."""
    with open(log, "w") as f:
        result = subprocess.run(command, cwd=where, stdout=f, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as f:
        text = f.read()
    if result.returncode != 0:
        raise Bad(f"{' '.join(command)} exited {result.returncode} (see {log})")
    for line in text.splitlines():
        lower = line.lower()
        if allowed is not None and allowed.search(line):
            continue
        if "error" in lower or "fatal" in lower or "sorry" in lower:
            raise Bad(f"{log}: {line.strip()}")
    return text


def printed_values(text, names):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].lower() in names:
            value = number(words[2])
            if value is None:
                raise Bad(f"garbled figure: {line.strip()}")
            values[words[0].lower()] = value
    missing = [n for n in names if n not in values]
    if missing:
        raise Bad(f"not printed: {', '.join(missing)}")
    return values


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise Bad(f"not set: {', '.join(missing)}")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise Bad(f"{tool} not found")
    vdd = number(os.environ["SIGNOFF_VDD"])
    if vdd is None or vdd <= 0:
        raise Bad("SIGNOFF_VDD is not a positive number")
    return os.environ["SIGNOFF_DIR"], vdd


def main():
    where, vdd = environment()
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(where, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        for name in OSDI:
            f.write(f"osdi {os.path.join(osdi, name)}\n")

    # block parameters
    text = run(["ngspice", "-b", os.path.join(BENCH, "passives.sp")], os.path.join(where, "passives.log"), where)
    passive = printed_values(text, ("c_c", "c_1", "c_w", "r_w"))
    run(["ngspice", "-b", os.path.join(BENCH, "driver.sp")], os.path.join(where, "driver.log"), where)
    needed = ("time", "clk_link", "out_p", "out_n", "edge_p", "edge_n", "d")
    t_drv, tau_d = measure_driver(read_record(os.path.join(where, "driver.dat"), needed), vdd)
    C_c, C_1, C_w, R_w = passive["c_c"], passive["c_1"], passive["c_w"], passive["r_w"]
    R_d = tau_d / (C_1 + C_c)

    # receiver step and hysteresis
    text = run(["ngspice", "-b", os.path.join(BENCH, "receiver.sp")], os.path.join(where, "receiver.log"), where)
    rx_lsb, rx_hysteresis, rx_threshold = receiver_figures(read_flips(text))

    # transistor channel
    run(["ngspice", "-b", os.path.join(BENCH, "channel.sp")], os.path.join(where, "channel.log"), where)
    needed = ("time", "clk_tx", "clk_sa", "ip", "in", "out_p", "out_n", "d")
    held, bits, transistor, t_sample = measure_channel(read_record(os.path.join(where, "channel.dat"), needed), vdd)

    # model
    with open(os.path.join(where, "pattern.mem"), "w") as f:
        f.write("".join(f"{int(b)}\n" for b in [bool(held)] + bits))
    parameters = {"VDD": vdd, "t_drv": t_drv, "R_d": R_d, "C_1": C_1, "C_c": C_c, "R_w": R_w,
                  "C_w": C_w, "t_sample": t_sample}
    top = "gl_link_model_tb"
    command = ["iverilog", "-g2012", "-Wall", "-o", "model_tb.vvp", f"-P{top}.bits={SLOTS}",
               f"-P{top}.asleep={int(held is None)}"]
    command += [f"-P{top}.{name}={value:.9e}" for name, value in parameters.items()]
    command += [os.path.join(ROOT, "model", "gl_link_model.sv"), os.path.join(BENCH, f"{top}.sv")]
    run(command, os.path.join(where, "model_compile.log"), where)
    run(["vvp", "-n", "model_tb.vvp"], os.path.join(where, "model_run.log"), where)
    model, wave = read_model_log(os.path.join(where, "model_run.log"), SLOTS)

    # calibration on the receiver model
    lsb_mv, hysteresis_mv = 1e3 * rx_lsb, 1e3 * rx_hysteresis
    top = "sweep_tb"
    command = ["iverilog", "-g2012", "-Wno-timescale", "-o", "cal_tb.vvp",
               f"-P{top}.LSB={lsb_mv:.6f}", f"-P{top}.H={hysteresis_mv:.6f}",
               f"-P{top}.V_FROM={-SWEEP_STEPS * lsb_mv:.6f}", f"-P{top}.V_STEP={lsb_mv / 4:.6f}",
               f"-P{top}.POINTS={8 * SWEEP_STEPS + 1}"]
    command += [os.path.join(ROOT, "bench", "logic", f"{top}.sv"),
                os.path.join(ROOT, "model", "gl_rx_model.sv"), os.path.join(ROOT, "rtl", "gl_cal.sv")]
    run(command, os.path.join(where, "cal_compile.log"), where, ICARUS_NOTE)
    text = run(["vvp", "-n", "cal_tb.vvp"], os.path.join(where, "cal_run.log"), where, SWEEP_POINT)
    cal = printed_values(text, ("worst_error_lsb",))

    # figures
    swing_transistor = sum(abs(v) for v in transistor) / SLOTS
    swing_model = sum(abs(v) for v in model) / SLOTS
    spike, settled, tau_model = measure_step(wave)
    V_s = vdd * C_c / (C_c + C_w)
    tau = R_d * (C_1 + C_c) + R_w * C_w / 4

    with open(os.path.join(where, "parameters.txt"), "w") as f:
        for name, value in list(parameters.items()) + [
                ("tau_d", tau_d), ("V_s", V_s), ("tau", tau), ("tau_model", tau_model),
                ("settled_swing", settled), ("swing_transistor", swing_transistor),
                ("swing_model", swing_model), ("rx_lsb", rx_lsb), ("rx_hysteresis", rx_hysteresis),
                ("rx_threshold", rx_threshold)]:
            f.write(f"{name:18s} {value:.6e}\n")
        f.write("slot  bit  transistor_mv  model_mv\n")
        for k in range(SLOTS):
            f.write(f"{k:4d}  {int(bits[k]):3d}  {1e3 * transistor[k]:13.3f}  {1e3 * model[k]:8.3f}\n")

    # model against the transistors
    print(f"swing_error_pct = {100 * abs(swing_model - swing_transistor) / swing_transistor:.3f}")
    # model alone
    print(f"spike_ratio = {spike:.4f}")
    # model against the capacitive divider
    print(f"divider_error_pct = {100 * abs(settled - V_s) / V_s:.3f}")
    # model against R_d (C_1 + C_c) + R_w C_w/4
    print(f"tau_error_pct = {100 * abs(tau_model - tau) / tau:.3f}")
    # receiver, measured for the model, and the calibration on the model
    print(f"rx_lsb_mv = {lsb_mv:.4f}")
    print(f"rx_hysteresis_mv = {hysteresis_mv:.4f}")
    print(f"cal_error_lsb = {cal['worst_error_lsb']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (Bad, OSError) as e:
        print(f"run.py: {e}", file=sys.stderr)
        sys.exit(1)
