"""Parameters of the loop model from the block benches, run through signoff's header and netlist at one corner and sample."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import scipy.signal

from . import waves
from .measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 7.8125e-6
DECKS = {
    "dac_pulse": "benches/model/dac_pulse.sp",
    "loop_filter": "benches/model/loop_filter.sp",
    "comparators": "benches/model/comparators.sp",
    "noise": "benches/noise.sp",
}
SUPPLIES = ["refp", "bias", "gm1", "gm2", "gm3", "trim"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this from a signoff command bench")
    return value


def deck_lines(deck):
    """The deck's lines with the project's own includes inlined."""
    path = ROOT / deck
    body = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            body.extend((path.parent / words[1]).read_text().splitlines())
        else:
            body.append(line)
    return body


def compose(deck, parameters=()):
    """The deck's text with signoff's header and netlist in front, the project's own includes inlined, and
    the corner's parameters and then the given ones (lines of .param) at the end."""
    header = environment("SIGNOFF_HEADER")
    body = deck_lines(deck)
    # the corner's parameters go in again at the end, as signoff does for a deck, so that a deck's
    # own defaults for running alone give way to them
    corner = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    lines = [body[0], f".include {header}", f".include {environment('SIGNOFF_NETLIST')}", ".include standard_cells.spice", *body[1:], *corner, *parameters, ".end"]
    return "\n".join(lines).replace("$ROOT", str(ROOT)) + "\n"


def standard_cells(texts, folder):
    """Copy the kit's standard cells that the decks use into folder."""
    library = Path(environment("PDK_ROOT")) / os.environ.get("PDK", "sky130A") / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise MeasurementError(f"{library} is missing")
    wanted = set()
    for text in texts:
        wanted |= set(re.findall(r"sky130_fd_sc_hd__\w+", text))
    found, keep, lines = set(), False, []
    for line in library.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in wanted:
            keep = True
            found.add(words[1])
        if keep:
            lines.append(line)
        if keep and words and words[0].lower() == ".ends":
            keep = False
    if found != wanted:
        raise MeasurementError(f"the kit lacks {', '.join(sorted(wanted - found))}")
    (Path(folder) / "standard_cells.spice").write_text("\n".join(lines) + "\n")


def simulate(name, text, folder):
    """Run one composed deck in folder."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    # no time-out of its own: a deck's cost is its count of clocks, and the bench's time-out is signoff's
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text()
    failed = [line for line in output.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "aborted" in line]
    if done.returncode != 0 or failed:
        raise MeasurementError(f"{name} failed in ngspice (exit {done.returncode}): {' / '.join(failed[:3])}; see {log}")
    return output


def run_all(decks, folder, parameters=()):
    """Compose and run the named decks in folder, one after another, and return their logs."""
    texts = {name: compose(decks[name], parameters) for name in decks}
    standard_cells(texts.values(), folder)
    return {name: simulate(name, text, folder) for name, text in texts.items()}


def accepted_points(log):
    """The accepted time points of a transient, from the log of a deck that ran rusage."""
    match = re.search(r"^Accepted timepoints\s*=\s*(\d+)", log, re.MULTILINE)
    if match is None:
        raise MeasurementError("the log gives no accepted time points")
    return int(match.group(1))


def printed(text, names):
    """Values that an ngspice print wrote as 'name = number'."""
    values = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if match is None:
            raise MeasurementError(f"no value of {name} was printed")
        values[name] = float(match.group(1))
    return values


# each node's sweep is fitted to fifth order within its reach, and its departure from a line read within the
# node's differential swing while the loop converts a -1 dBFS tone (node 2 between the sampling edges)
BEND_ORDER = 5
BEND1_REACH = 0.2
BEND1_SWING = 0.15
BEND2_REACH = 0.6
BEND2_SWING = 0.4


def fit_line(x, y, reach):
    """Slope and intercept of y over |x| <= reach."""
    inside = np.abs(x) <= reach * (1 + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("a line fit needs three points in its range")
    slope, intercept = np.polyfit(x[inside], y[inside], 1)
    return float(slope), float(intercept)


def loop_filter(folder, trims=True):
    supply = printed((Path(folder) / "supply.txt").read_text(), [f"{name}_ua" for name in SUPPLIES])
    capacitance = printed((Path(folder) / "capacitance.txt").read_text(), ["c1_pf", "c2_pf"])
    names = ["gm1", "trim"]
    inputs = waves.load("input_sweep.txt", names, scale="v-sweep", folder=folder)
    node1 = waves.load("node1_sweep.txt", ["gm1", "c1", "gm3", "trim", "gm2"], scale="v-sweep", folder=folder)
    node2 = waves.load("node2_sweep.txt", ["gm2", "c2", "gm3"], scale="v-sweep", folder=folder)
    trim_table = None
    if trims:
        codes = waves.load("trim_sweep.txt", ["trim"], scale="v-sweep", folder=folder)
        if not np.array_equal(np.round(codes["v-sweep"]), np.arange(128)):
            raise MeasurementError("the trim sweep does not hold the codes 0 to 127")
        trim_table = codes["trim"]

    vin = inputs["v-sweep"]
    inside = np.abs(vin) <= 15.01e-3
    gm1 = np.polynomial.polynomial.polyfit(vin[inside], inputs["gm1"][inside], 5)
    # node 1 swings about 0.1 V a unit of the plan's x1, node 2 up to twice its outer level
    v1, v2 = node1["v-sweep"], node2["v-sweep"]
    load1 = node1["gm1"] + node1["c1"] + node1["gm3"] + node1["trim"]
    load2 = node2["gm2"] + node2["c2"]
    if np.max(np.abs(v1)) < BEND1_REACH * (1 - 1e-9):
        raise MeasurementError(f"the node 1 sweep does not reach {BEND1_REACH} V")
    if np.max(np.abs(v2)) < BEND2_REACH * (1 - 1e-9):
        raise MeasurementError(f"the node 2 sweep does not reach {BEND2_REACH} V")
    # each node's own current as a line and its bend, the terms above the line
    g1, bend1 = node_curve(v1, load1, BEND1_REACH)
    g2, bend2 = node_curve(v2, load2, BEND2_REACH)
    # the lines are fitted where node 2 is sampled, and read against the whole sweep to its swing between edges
    leak2, leak2_offset = fit_line(v2, load2, 0.3)
    gm2, gm2_offset = fit_line(v1, node1["gm2"], 0.15)
    gm3, gm3_offset = fit_line(v2, node2["gm3"], 0.3)
    return {
        "gm1": gm1,
        "bend1": bend1,
        "bend2": bend2,
        "node1_bend_na": line_departure(v1, load1, BEND1_SWING) * 1e9,
        "node2_bend_na": line_departure(v2, load2, BEND2_SWING) * 1e9,
        "trim": float(np.mean(inputs["trim"])),
        "trim_table": trim_table,
        "g1": g1,
        "g2": g2,
        "gm2": gm2,
        "gm2_offset": gm2_offset,
        "gm3": gm3,
        "gm3_offset": gm3_offset,
        "c1": capacitance["c1_pf"] * 1e-12,
        "c2": capacitance["c2_pf"] * 1e-12,
        "g2_dev_pct": line_deviation(v2, load2, leak2, leak2_offset),
        "gm3_dev_pct": line_deviation(v2, node2["gm3"], gm3, gm3_offset),
    }, supply


def node_curve(x, y, reach):
    """A node's conductance and bend: the slope at zero of a fifth-order fit within reach, negated, and the
    fit's terms above the line."""
    within = np.abs(x) <= reach * (1 + 1e-9)
    curve = np.polynomial.polynomial.polyfit(x[within], y[within], BEND_ORDER)
    return -float(curve[1]), np.concatenate([[0.0, 0.0], curve[2:]])


def line_departure(x, y, reach):
    """Largest departure of y from its least-squares line within reach."""
    slope, intercept = fit_line(x, y, reach)
    within = np.abs(x) <= reach * (1 + 1e-9)
    return float(np.max(np.abs(y[within] - (slope * x[within] + intercept))))


def line_deviation(x, y, slope, intercept):
    """Largest departure of y from the line over the whole sweep, in % of the line's reach at the sweep's end."""
    return float(np.max(np.abs(y - (slope * x + intercept))) / (abs(slope) * np.max(np.abs(x))) * 100)


def integral(wave, time):
    return float(np.sum((wave[1:] + wave[:-1]) * np.diff(time)) / 2)


def window_mean(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("a current window holds fewer than two points")
    return float(integral(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def charge(time, wave, start, stop):
    """The integral of the piecewise-linear wave from start to stop over its own time points. A uniform grid
    would step over the switching spikes at the pulse edges, which are under a nanosecond wide, and catch or
    miss them by where the solver's points fall."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return integral(np.interp(grid, time, wave), grid)


# the codes of the deck's clocks 20 to 43, one a clock as the loop applies them
CODE_CLOCKS = 20
CODES = [0, 7, 0, 7, 1, 6, 1, 6, 2, 5, 2, 5, 3, 4, 3, 4, 0, 1, 2, 3, 4, 5, 6, 7]


def dac_pulse(folder, vdd, codes=True):
    bits = [f"v(t{bit})" for bit in range(7)]
    record = waves.load("dac_pulse.txt", ["v(clki)", *bits, "dac1", "dac2", "i(vsdac1)", "i(vsdac2)", "i(vsdrivers)", "node1", "node2"], folder=folder)
    time = record["time"]
    edges = waves.rising(record, "v(clki)", vdd / 2)
    clocks = CODE_CLOCKS + (len(CODES) if codes else 0) + 1
    if edges.size < clocks:
        raise MeasurementError(f"the dac pulse bench shows {edges.size} rising clock edges, not {clocks}")
    if codes:
        # the code held through each pulse, read from the bits at mid-pulse
        middle = edges[CODE_CLOCKS:CODE_CLOCKS + len(CODES)] + 3 * PERIOD / 4
        held = sum((np.interp(middle, time, record[bit]) > vdd / 2).astype(int) for bit in bits)
        if not np.array_equal(held, CODES):
            raise MeasurementError(f"the dac pulse bench held the codes {held.tolist()}, not {CODES}")
    # the second clock of each state: all low, bit k alone, all high
    states = [3] + [5 + 2 * bit for bit in range(7)] + [19]
    found = {}
    for name in ("dac1", "dac2"):
        current = record[name]
        rows = []
        for index in states:
            edge = edges[index]
            rows.append((
                charge(time, current, edge + PERIOD / 4, edges[index + 1] + PERIOD / 4),
                window_mean(time, current, edge + PERIOD / 8, edge + 3 * PERIOD / 8),
                window_mean(time, current, edge + 5 * PERIOD / 8, edge + 7 * PERIOD / 8),
            ))
        rows = np.array(rows)
        low, high = rows[0], rows[-1]
        # the pulse is the width and centre that carry the charge of the all-high state over the all-low one
        width = ((high[0] - low[0]) - (high[1] - low[1]) * PERIOD) / ((high[2] - low[2]) - (high[1] - low[1]))
        offset = [time - edges[index] for index in (states[0], states[-1])]
        offset = np.unique(np.concatenate([[PERIOD / 4, 5 * PERIOD / 4], *[o[(o > PERIOD / 4) & (o < 5 * PERIOD / 4)] for o in offset]]))
        difference = (np.interp(edges[states[-1]] + offset, time, current) - high[1]) - (np.interp(edges[states[0]] + offset, time, current) - low[1])
        centre = integral(offset * difference, offset) / integral(difference, offset)
        pulse = rows[:, 1] + (rows[:, 0] - rows[:, 1] * PERIOD) / width
        idle = pulse[0]
        steps = pulse[1:8] - idle
        found[name] = {
            "idle": float(idle),
            "step": steps,
            "off": float(low[1]),
            "width": float(width),
            "centre": centre,
            "superposition": float((pulse[8] - idle - steps.sum()) / (pulse[8] - idle)),
        }
        if codes:
            # each code's charge over its clock against the all-low charge plus the bit-alone steps of its bits
            sequence = np.array([charge(time, current, edges[index] + PERIOD / 4, edges[index + 1] + PERIOD / 4) for index in range(CODE_CLOCKS, CODE_CLOCKS + len(CODES))])
            expected = low[0] + np.concatenate([[0.0], np.cumsum(rows[1:8, 0] - low[0])])[CODES]
            unit = abs(np.mean(rows[1:8, 0] - low[0]))
            departure = (sequence - expected) / unit
            found[name]["codes"] = np.array([sequence[np.array(CODES) == code].mean() for code in range(8)]) / PERIOD
            found[name]["code_departure"] = float(np.max(np.abs(departure)))
            found[name]["code_spread"] = float(max(np.ptp(departure[np.array(CODES) == code]) for code in range(8)))
    for name in ("dac1", "dac2", "drivers"):
        found[f"{name}_ua"] = window_mean(time, record[f"i(vs{name})"], edges[2], edges[20]) * 1e6
    for name in ("node1", "node2"):
        found[f"{name}_cm"] = window_mean(time, record[name], edges[2], edges[20])
    return found


SETTLE = 16
FAST = 28
SLEW = 30e3
GRID = 10e-9


def crossing(level, decision, name):
    """The level halfway between the last low and the first high decision, with the levels sorted."""
    order = np.argsort(level)
    level, decision = level[order], decision[order]
    zeros = int(np.count_nonzero(~decision))
    if zeros in (0, level.size):
        raise MeasurementError(f"{name} did not change over its ramp of {level[0] * 1e3:.1f} to {level[-1] * 1e3:.1f} mV")
    if decision[0] or not decision[-1]:
        raise MeasurementError(f"{name} decides the wrong way at the ends of its ramp")
    return (level[zeros - 1] + level[zeros]) / 2


def lagged(time, wave, instants, lag, start):
    """The wave through a first-order lag, dq/dt = (wave - q)/lag from q = wave at start, at the instants;
    exact for the wave linear between the points of a 10 ns grid."""
    if lag <= 0:
        return np.interp(instants, time, wave)
    grid = np.arange(start, instants.max() + GRID, GRID)
    values = np.interp(grid, time, wave)
    decay = np.exp(-GRID / lag)
    ramp = lag * (1 - decay) / GRID
    q = scipy.signal.lfilter([1 - ramp, ramp - decay], [1, -decay], values, zi=[ramp * values[0]])[0]
    return np.interp(instants, grid, q)


def solve_lag(reading, target, rising, longest=5e-6):
    """The lag at which reading(lag) meets target, by bisection; a rising ramp reads lower with more lag."""
    low, high = 0.0, longest
    if (reading(low) - target) * (reading(high) - target) > 0:
        raise MeasurementError(f"no lag up to {longest * 1e6:.0f} us explains a threshold of {target * 1e3:.2f} mV on the fast ramp")
    for _ in range(40):
        middle = (low + high) / 2
        if (reading(middle) > target) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def decision_delay(time, latch, instants, vdd):
    """Time from each rising clock edge to the latch's outputs parting by half the supply."""
    delays = []
    for instant in instants:
        inside = (time >= instant) & (time <= instant + PERIOD / 2)
        found = waves.edges(time[inside], np.abs(latch[inside]), vdd / 2)
        delays.append(found[0] - instant if found.size else np.nan)
    return np.array(delays)


def comparators(folder, vdd, clocks=80):
    """Thresholds and hysteresis from the slow ramps, the lag from the fast triangles (one value a comparator,
    the mean of both signs), the decision delay at 1 mV overdrive of each comparator, and the supply current."""
    bits = [f"v(t{bit})" for bit in range(7)]
    inputs = [f"in{bit + 1}" for bit in range(7)]
    latches = [f"latch{bit + 1}" for bit in range(7)]
    record = waves.load("comparators.txt", ["i(vscomparators)", "v(clki)", *bits, *inputs, *latches], folder=folder)
    time = record["time"]
    clock = waves.rising(record, "v(clki)", vdd / 2)
    start = SETTLE + 2 * clocks
    if clock.size < start + 1 + 2 * FAST:
        raise MeasurementError(f"the comparator bench shows {clock.size} rising clock edges, not {start + 1 + 2 * FAST}")
    ramps = (clock[SETTLE:SETTLE + clocks], clock[SETTLE + clocks:start])
    # the first clock of the falling triangles starts from the rising ones' level
    fast = (clock[start + 1:start + 1 + FAST], clock[start + 2 + FAST:start + 1 + 2 * FAST])
    origin = clock[SETTLE // 2]

    def decisions(instants, bit):
        return np.interp(instants + PERIOD / 4, time, record[bit]) > vdd / 2

    thresholds, hysteresis, lags, resolution = [], [], [], []
    for bit, name, latch in zip(bits, inputs, latches):
        label = f"comparator {bit[3]}"
        lag = 0.0
        # the slow ramps' levels carry the lag too, so the static reads and the lag are solved twice
        for _ in range(2):
            static = [crossing(lagged(time, record[name], ramp, lag, origin), decisions(ramp, bit), label) for ramp in ramps]
            found = []
            for rising, instants, target in zip((True, False), fast, static):
                def reading(trial, instants=instants):
                    return crossing(lagged(time, record[name], instants, trial, origin), decisions(instants, bit), f"{label} on the fast triangle")
                found.append(solve_lag(reading, target, rising))
            lag = float(np.mean(found))
        # the rising ramp reads the threshold plus the hysteresis, the falling one minus it
        thresholds.append((static[0] + static[1]) / 2)
        hysteresis.append(max((static[0] - static[1]) / 2, 0.0))
        lags.append(found)

        # overdrive against the threshold in force, which the previous decision moved
        instants = np.concatenate(ramps)
        level = lagged(time, record[name], instants, lag, origin)
        high = decisions(instants, bit)
        previous = np.concatenate([[False], high[:-1]])
        overdrive = np.abs(level - thresholds[-1] - np.where(previous, -1, 1) * hysteresis[-1])
        delay = decision_delay(time, record[latch], instants, vdd)
        near = (overdrive > 0.2e-3) & (overdrive < 10e-3) & np.isfinite(delay)
        if np.count_nonzero(near) < 4:
            raise MeasurementError(f"{label} has {np.count_nonzero(near)} decisions within 0.2 to 10 mV of its threshold, not 4")
        slope, intercept = np.polyfit(np.log(overdrive[near] / 1e-3), delay[near], 1)
        resolution.append(intercept)
    current = window_mean(time, record["i(vscomparators)"], clock[SETTLE], clock[-1]) * 1e6
    return np.array(thresholds), np.array(hysteresis), np.array(lags), np.array(resolution), current


def noise(folder, text):
    record = waves.load("noise_density.txt", ["inoise_spectrum"], scale="frequency", folder=folder)
    frequency, density = record["frequency"], record["inoise_spectrum"] ** 2
    # density = white * (1 + corner / f), fitted in relative error
    rows = np.column_stack([1 / density, 1 / (frequency * density)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(frequency), rcond=None)
    if white <= 0 or flicker < 0:
        raise MeasurementError(f"the noise density does not fit a white floor and a flicker slope ({white:.3g}, {flicker:.3g})")
    return float(white), float(flicker / white), printed(text, ["vn_uv"])["vn_uv"]


def measure(folder, noisy=True, reach=40, codes=True, trims=True):
    """Run every block bench in folder and return the model's parameters (trim at code 64), the trim DAC's
    current at each code and the benches' own figures. Without noisy the noise bench is not run and the
    model has no input noise; reach is the comparator ramps' half span in mV, at 1 mV a clock; without codes
    the DAC pulse bench applies no code sequence, which the model does not read; without trims the loop
    filter deck does not sweep the trim code, and no trim currents are returned."""
    folder = Path(folder)
    vdd = float(environment("SIGNOFF_VDD"))
    # the dac pulse bench finds the nodes' common mode in the loop, and the others hold the nodes there
    texts = run_all({"dac_pulse": DECKS["dac_pulse"]}, folder, [] if codes else [".param code_clocks=0"])
    dacs = dac_pulse(folder, vdd, codes)
    common = [
        f".param node1_cm={dacs['node1_cm']:.6f} node2_cm={dacs['node2_cm']:.6f}",
        f".param span={2 * reach}m clocks={2 * reach}",
        f".param trim_sweep={int(trims)}",
    ]
    rest = {name: deck for name, deck in DECKS.items() if name != "dac_pulse" and (noisy or name != "noise")}
    texts.update(run_all(rest, folder, common))
    filter_values, supply = loop_filter(folder, trims)
    thresholds, hysteresis, lags, resolution, comparators_ua = comparators(folder, vdd, 2 * reach)
    white, corner, noise_uv = noise(folder, texts["noise"]) if noisy else (0.0, 0.0, 0.0)
    dac1, dac2 = dacs["dac1"], dacs["dac2"]
    from . import model
    parameters = model.Parameters(
        period=PERIOD,
        c1=filter_values["c1"],
        c2=filter_values["c2"],
        g1=filter_values["g1"],
        g2=filter_values["g2"],
        gm1=filter_values["gm1"],
        gm2=filter_values["gm2"],
        gm2_offset=filter_values["gm2_offset"],
        gm3=filter_values["gm3"],
        gm3_offset=filter_values["gm3_offset"],
        trim=filter_values["trim"],
        dac1_idle=dac1["idle"],
        dac1_step=dac1["step"],
        dac1_off=dac1["off"],
        dac2_idle=dac2["idle"],
        dac2_step=dac2["step"],
        dac2_off=dac2["off"],
        pulse_on=dac1["centre"] - dac1["width"] / 2,
        pulse_off=dac1["centre"] + dac1["width"] / 2 - PERIOD,
        thresholds=thresholds,
        noise_white=white,
        noise_corner=corner,
        hysteresis=hysteresis,
        lag=float(lags.mean()),
        bend1=filter_values["bend1"],
        bend1_reach=BEND1_REACH,
        bend2=filter_values["bend2"],
        bend2_reach=BEND2_REACH,
    )
    figures = {
        "gm1_us": float(filter_values["gm1"][1] * 1e6),
        "gm2_us": filter_values["gm2"] * 1e6,
        "gm3_ns": filter_values["gm3"] * 1e9,
        "c1_pf": filter_values["c1"] * 1e12,
        "c2_pf": filter_values["c2"] * 1e12,
        "gain1": float(filter_values["gm1"][1] / filter_values["g1"]),
        "node1_bend_na": filter_values["node1_bend_na"],
        "node2_bend_na": filter_values["node2_bend_na"],
        "gain2": filter_values["gm2"] / filter_values["g2"],
        "dac1_unit_na": float(np.mean(dac1["step"]) / 2 * 1e9),
        "dac1_spread_pct": float(np.std(dac1["step"], ddof=1) / np.mean(dac1["step"]) * 100),
        "dac2_unit_na": float(np.mean(dac2["step"]) / 2 * 1e9),
        "pulse_width_ns": dac1["width"] * 1e9,
        "pulse_delay_ns": (dac1["centre"] - dac1["width"] / 2 - PERIOD / 2) * 1e9,
        "dac1_superposition_pct": dac1["superposition"] * 100,
        "trim_na": filter_values["trim"] * 1e9,
        "threshold_offset_mv": float(np.max(np.abs(thresholds - (3 - np.arange(7)) * 0.0625)) * 1e3),
        "hysteresis_mv": float(np.max(hysteresis) * 1e3),
        **{f"threshold{bit}_mv": float(value * 1e3) for bit, value in enumerate(thresholds)},
        "lag_ns": float(lags.mean() * 1e9),
        "lag_rising_ns": float(lags[:, 0].mean() * 1e9),
        "lag_falling_ns": float(lags[:, 1].mean() * 1e9),
        "lag_spread_ns": float((lags.max() - lags.min()) * 1e9),
        "resolution_ns": float(resolution.max() * 1e9),
        "ntf_zero_khz": float(np.abs(model.ntf_zeros(parameters).imag).max() / 1e3),
        "noise_white_nv": float(np.sqrt(white) * 1e9),
        "noise_corner_hz": corner,
        "noise_uv": noise_uv,
        "node1_cm_v": dacs["node1_cm"],
        "node2_cm_v": dacs["node2_cm"],
        "g2_dev_pct": filter_values["g2_dev_pct"],
        "gm3_dev_pct": filter_values["gm3_dev_pct"],
    }
    if codes:
        figures.update({"dac1_code_pct": dac1["code_departure"] * 100, "dac2_code_pct": dac2["code_departure"] * 100, "dac1_history_pct": dac1["code_spread"] * 100})
    supply.update({"dac1_ua": dacs["dac1_ua"], "dac2_ua": dacs["dac2_ua"], "drivers_ua": dacs["drivers_ua"], "comparators_ua": comparators_ua})
    figures.update({f"supply_{name}": value for name, value in supply.items()})
    if trims:
        figures["trim_step_na"] = float((filter_values["trim_table"][0] - filter_values["trim_table"][127]) / 127 * 1e9)
    return parameters, filter_values["trim_table"], figures


def as_dictionary(parameters):
    """The parameters as plain numbers and lists, for a JSON record."""
    return {name: (value.tolist() if isinstance(value, np.ndarray) else float(value)) for name, value in vars(parameters).items()}
