"""Block measurements for the model: reference trims, segment delay tables and detector offset."""

import math
import re

from loop_model import CODES, MEASURED_FINE_TAPS, TAPS, WALK_FINE, MeasureError
from spice import (ROOT, clock_source, code_levels, crossings, deck_head, delay_ps, read_wrdata,
                   run_ngspice)

BIAS_INCLUDE = ROOT / "benches" / "bias.inc"
SEGMENT_RATE_MHZ = 800
# A first-edge run stops on its output's rise, so this bounds only a run whose output never rises.
SEGMENT_STOP_NS = 3.0
# The fine stage's tail bias settles over several input cycles at 800 MHz: from
# the operating point, the first rising edge at tt came 27 ps before the settled
# one at tap 0, code 50, and about 100 ps at code 63, while the loop runs
# settled. A settled run lasts ten input cycles, and its delay is extrapolated
# from its last three rising edges.
SETTLE_STOP_NS = 12.6
# codes at which the settling is measured for whole tables, at tap 0, since it
# belongs to the fine stage (0.3 ps apart between taps 0, 3 and 5 at code 20)
DRIFT_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
# a run whose last edges still move by this much with no geometric convergence has not settled
UNSETTLED_PS = 0.5
SETTLED_RATIO = 0.9
# Halving it moved no delay of the lock window by more than a tenth of the fine
# step row's 8 ps (Transistor loop runs, Step limits).
SEGMENT_TMAX_PS = 5
DETECTOR_RATE_MHZ = 800
# A run stops on its first load after the shift register has filled, so this bounds only a divider that never loads.
DETECTOR_CYCLES = 24
# The offset measured 0.6 to 1.8 ps at every corner, so a bracket of 40 ps and
# six halvings (1.25 ps) do the work of the 300 ps and nine that came first.
OFFSET_BRACKET_PS = 40.0
OFFSET_STEPS = 6
OFFSET_POINTS = 2 ** OFFSET_STEPS
WORD_BITS = 8
TRIM_I_CODES = 32
TRIM_TC_CODES = 16
FINE_STAGE_DIODE = "sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6"
BIAS_ECHO = re.compile(r"^\s*(trim_i_code|trim_tc_code|ib_ua)\s*=\s*(\S+)\s*$", re.M)


# Reference at the bring-up trims

def parse_bias(log):
    """trim_i_code, trim_tc_code and ib_ua as the bias include echoes them."""
    found = {}
    for name, text in BIAS_ECHO.findall(log):
        if name in found:
            raise MeasureError(f"the bias include echoed {name} twice")
        found[name] = text
    missing = {"trim_i_code", "trim_tc_code", "ib_ua"} - set(found)
    if missing:
        raise MeasureError(f"the bias include did not echo {sorted(missing)}")
    bias = {}
    for name, limit in (("trim_i_code", TRIM_I_CODES), ("trim_tc_code", TRIM_TC_CODES)):
        if not re.fullmatch(r"\d+", found[name]) or int(found[name]) >= limit:
            raise MeasureError(f"{name} = {found[name]!r} is no code")
        bias[name] = int(found[name])
    try:
        current = float(found["ib_ua"])
    except ValueError:
        raise MeasureError(f"ib_ua = {found['ib_ua']!r} is no number") from None
    if not math.isfinite(current) or current <= 0:
        raise MeasureError(f"ib_ua = {found['ib_ua']!r} is no current drawn by the load")
    bias["ib_ua"] = current
    return bias


def fixed_bias(trims):
    """The reference at given trims, echoed as the bias include echoes its own.

    Decks after the bias deck take its trims from here rather than searching
    again, because at ff two TC codes lie within 0.01% and decks with other
    loads on the outputs chose different ones.
    """
    levels = {f"ti{k}": trims["trim_i_code"] >> k & 1 for k in range(5)}
    levels.update({f"tt{k}": trims["trim_tc_code"] >> k & 1 for k in range(4)})
    nodesets = [line for line in BIAS_INCLUDE.read_text().splitlines() if line.startswith(".nodeset")]
    lines = ["xbias_iref bias_en ti0 ti1 ti2 ti3 ti4 tt0 tt1 tt2 tt3 bias_ib1 ib2 ib3 ib4 ib5 vdd 0 iref",
             "vbias_en bias_en 0 dc {vdd}"]
    lines += [f"v{name} {name} 0 dc {{vdd*{bit}}}" for name, bit in levels.items()]
    lines += ["vbias_ib1 bias_ib1 ib1 dc 0", *nodesets, ".control", "set num_threads=1", "op",
              "let bias_ib_ua = i(vbias_ib1) * 1e6",
              f'echo "trim_i_code = {trims["trim_i_code"]}"', f'echo "trim_tc_code = {trims["trim_tc_code"]}"',
              'echo "ib_ua = $&bias_ib_ua"', "destroy all", ".endc"]
    return "\n".join(lines)


def bias_lines(segment_on_ib1, trims=None):
    lines = [f".include {BIAS_INCLUDE}" if trims is None else fixed_bias(trims)]
    loaded = range(2, 6) if segment_on_ib1 else range(1, 6)
    lines += [f"xibload{k} ib{k} ib{k} vss vss {FINE_STAGE_DIODE}" for k in loaded]
    return "\n".join(lines)


def measure_bias(run_dir, vdd):
    deck = deck_head("* macrostrobe reference at the bring-up trims", vdd)
    deck += "\n* every output on a fine-stage diode\n" + bias_lines(segment_on_ib1=False) + "\n.end\n"
    return parse_bias(run_ngspice(run_dir, "bias", deck))


# Segment delay

def segment_netlist(key, vdd, trims=None):
    period_ns = 1e3 / SEGMENT_RATE_MHZ
    ports = " ".join(f"sel{k}" for k in range(TAPS)) + " " + " ".join(f"f{k}" for k in range(6))
    lines = [deck_head("* macrostrobe segment delay", vdd)]
    lines.append(f"""* The input starts high and falls first, so the measured rising edge follows
* a full cycle of activity, as it does in the running line.
{clock_source("clk", "src", vdd, 0.1, period_ns, inverted=True)}
rsrc src pad 50
xbuffer pad vss vss vdd vdd drive sky130_fd_sc_hd__buf_4

* the drive every segment has in the loop: a copy of a segment's output stage,
* loaded by the segment and a replica
xdrive drive in vdd vss segdrv
xdrive_rep in drive_rep vdd vss rep

* segment under test, loaded by the next segment's input and a replica
xdut in out {ports} ib1 vdd vss seg
xnext out vdd vss seg_input_load
xrep out rep_out vdd vss rep

* reference at the bring-up trims, the other outputs on fine-stage diodes
{bias_lines(segment_on_ib1=True, trims=trims)}
""")
    lines.append("* codes")
    for port, level in code_levels(*key, vdd).items():
        lines.append(f"v{port} {port} 0 dc {level}")
    return "\n".join(lines)


def segment_deck(first, settled, vdd, prefix, trims=None):
    """One deck for both kinds of segment run: a first-edge run pauses once the
    output has fallen and stops once it has risen through half the supply again,
    and a settled run lasts ten input cycles."""
    runs = [*first, *settled]
    lines = [segment_netlist(runs[0], vdd, trims)]

    # The bias include's own control block runs its operating point first, on the
    # default solver, so its echo is the bias deck's.
    lines.append("\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption noinit\noption klu")
    lines.append("save v(in) v(out)")
    for tap, fine in runs:
        for port, level in code_levels(tap, fine, vdd).items():
            lines.append(f"alter v{port} dc={level}")
        if (tap, fine) in settled:
            lines.append(f"tran {SEGMENT_TMAX_PS}p {SETTLE_STOP_NS}n")
        else:
            # The run stops on the first point past the crossing that the delay is read at.
            lines += [f"stop when v(out) < {0.1 * vdd:g}", f"tran {SEGMENT_TMAX_PS}p {SEGMENT_STOP_NS}n", "delete all",
                      f"stop when v(out) > {vdd / 2:g}", "resume", "delete all"]
        lines.append(f"wrdata {prefix}_{tap}_{fine}.txt v(in) v(out)")
        lines.append("destroy all")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def rising_delays_ps(time, start, end, level):
    """Delay of every rising edge, each input edge paired with the output edge of the same number."""
    if (start[0] < level) != (end[0] < level):
        raise MeasureError("input and output start at different levels")
    pairs = zip(crossings(time, start, level), crossings(time, end, level))
    delays = [(output - into) * 1e12 for into, output in pairs]
    if not delays:
        raise MeasureError("no rising edge of the segment input reaches its output")
    if min(delays) <= 0:
        raise MeasureError("an output edge comes before its input edge")
    return delays


def settled_delay_ps(delays):
    """Settled value of successive edge delays: the last one, carried on by its
    geometric approach when the last three edges converge that way."""
    if len(delays) < 3:
        raise MeasureError(f"{len(delays)} rising edges are too few to judge the settling")
    first, second, last = delays[-3:]
    before, after = second - first, last - second
    if abs(after) < 1e-3:
        return last
    ratio = after / before if before else math.inf
    if 0 < ratio < SETTLED_RATIO:
        return last + after * ratio / (1 - ratio)
    if abs(after) > UNSETTLED_PS:
        raise MeasureError(f"the delay has not settled: last edges {delays[-3:]}")
    return last


def check_trims(log, name, bias):
    trims = parse_bias(log)
    if (trims["trim_i_code"], trims["trim_tc_code"]) != (bias["trim_i_code"], bias["trim_tc_code"]):
        raise MeasureError(f"deck {name} biased at trims {trims}, the bias deck at {bias}")


def segment_runs(run_dir, vdd, name, bias, first=(), settled=()):
    """Rising-edge delays at every (tap, fine) of first and settled, from one
    deck biased at the bias deck's trims. A first-edge run gives one edge."""
    first, settled = list(dict.fromkeys(first)), list(dict.fromkeys(settled))
    if set(first) & set(settled):
        raise ValueError(f"points run both ways: {sorted(set(first) & set(settled))}")
    if not first and not settled:
        raise ValueError("no segment run asked for")
    deck = segment_deck(first, settled, vdd, name, trims=bias)
    check_trims(run_ngspice(run_dir, name, deck, may_stop=bool(first)), name, bias)
    edges = {}
    for tap, fine in first + settled:
        wave = read_wrdata(run_dir / f"{name}_{tap}_{fine}.txt")
        edges[tap, fine] = rising_delays_ps(wave["time"], wave["v(in)"], wave["v(out)"], vdd / 2)
    return edges


def measure_carried(run_dir, vdd, runs, codes, name, bias):
    """First rising-edge delay at each (tap, fine) of runs, carried to the settled
    state by the settling measured at tap 0 at codes, all from one deck. A run at
    tap 0 on one of those codes takes its first edge from the settled run."""
    drift_runs = [(0, code) for code in codes]
    edges = segment_runs(run_dir, vdd, name, bias, first=[key for key in runs if key not in drift_runs],
                         settled=drift_runs)
    drift = {fine: settled_delay_ps(edges[0, fine]) - edges[0, fine][0] for fine in codes}
    return add_drift({key: edges[key][0] for key in runs}, drift)


def measure_settled(run_dir, vdd, runs, name, bias):
    """Settled delay of ten cycles at 800 MHz at each (tap, fine), from one deck."""
    edges = segment_runs(run_dir, vdd, name, bias, settled=runs)
    return {key: settled_delay_ps(delays) for key, delays in edges.items()}


def add_drift(points, drift):
    """First-edge delays carried to the settled state, the settling taken
    linearly between the codes at which it was measured."""
    codes = sorted(drift)
    if not codes:
        raise MeasureError("no settling was measured")
    carried = {}
    for (tap, fine), delay in points.items():
        if not codes[0] <= fine <= codes[-1]:
            raise MeasureError(f"code {fine} lies outside the settling measured at {codes[0]} to {codes[-1]}")
        above = next(code for code in codes if code >= fine)
        below = max(code for code in codes if code <= fine)
        share = 0.0 if above == below else (fine - below) / (above - below)
        carried[tap, fine] = delay + drift[below] + share * (drift[above] - drift[below])
    return carried


def measure_tables(run_dir, vdd, bias):
    runs = [(tap, WALK_FINE) for tap in range(TAPS)]
    runs += [(tap, fine) for tap in MEASURED_FINE_TAPS for fine in range(CODES)]
    delays = measure_carried(run_dir, vdd, runs, DRIFT_CODES, "seg", bias)
    tap_ps = [delays[tap, WALK_FINE] for tap in range(TAPS)]
    fine_ps = {tap: [delays[tap, fine] for fine in range(CODES)] for tap in MEASURED_FINE_TAPS}
    return tap_ps, fine_ps


# Detector offset

def detector_deck(name, vdd):
    """The whole offset search in one deck: both ends of the bracket, then each
    halving at the skew that the decision before it leaves. A run's file is
    named by the skew's step from the low end."""
    period_ns = 1e3 / DETECTOR_RATE_MHZ
    start_ns = 0.5
    outputs = "v(load) " + " ".join(f"v(w{k})" for k in range(WORD_BITS))
    lines = [deck_head("* macrostrobe detector offset", vdd)]
    lines.append(f"""* reference, master and receiver clocks from kit buffers behind 50 ohm
{clock_source("ref", "src_ref", vdd, start_ns, period_ns)}
{clock_source("clk", "src_clk", vdd, start_ns, period_ns)}
{clock_source("rclk", "src_rclk", vdd, start_ns, period_ns)}
rref src_ref pad_ref 50
rclk src_clk pad_clk 50
rrclk src_rclk pad_rclk 50
xbuffer_ref pad_ref vss vss vdd vdd ref_drive sky130_fd_sc_hd__buf_4
xbuffer_clk pad_clk vss vss vdd vdd clk_drive sky130_fd_sc_hd__buf_4
xdrive_rclk pad_rclk vss vss vdd vdd rclk sky130_fd_sc_hd__buf_4

* both detector inputs through a segment's output stage and a replica, as in the loop
xdrive_ref ref_drive ref_in vdd vss segdrv
xdrive_clk clk_drive clk_in vdd vss segdrv
xload_ref ref_in vdd vss seg_input_load
xload_clk clk_in vdd vss seg_input_load
xrep_ref ref_in pdref vdd vss rep
xrep_clk clk_in pdclk vdd vss rep

* detector with its own divider for load
* The code registers on ctl_clk stand as their clock-pin and route capacitance,
* as in the word-gap bench. As transistors they tripled the run time and set
* no part of the offset.
xpd pdclk pdref rclk load w0 w1 w2 w3 w4 w5 w6 w7 vdd vss pd
xdiv rclk ctl_clk load vdd vss div8
cctl ctl_clk vss 50f

* time in ns, for the stops
velapsed elapsed 0 pwl(0 0 1u 1000)
""")

    stop_ns = start_ns + DETECTOR_CYCLES * period_ns
    width_ns = period_ns / 2 - 0.06

    # A run ends with the first load pulse that starts once the shift register has
    # filled, so its last word is the first one that word_decision accepts. The
    # elapsed time is read off a ramp, because a stop on the time itself is set
    # against the time where the run before paused and is dropped as past.
    fill_ns = (WORD_BITS + 2) * period_ns
    stops = [f"v(elapsed) > {fill_ns:g}", f"v(load) < {vdd / 2:g}", f"v(load) > {vdd / 2:g}",
             f"v(load) < {vdd / 2:g}"]

    def run(step):
        delay_ns = start_ns + offset_skew_ps(step) / 1000
        lines = [f"alter @vclk[pulse] = [ 0 {vdd} {delay_ns:.5f}n 60p 60p {width_ns:.5f}n {period_ns:.5f}n ]"]
        for index, condition in enumerate(stops):
            lines += [f"stop when {condition}", f"tran 8p {stop_ns:.4f}n" if index == 0 else "resume", "delete all"]
        return [*lines, f"wrdata {name}_{step}.txt {outputs}"]

    # The deck branches on the newest bit alone, and the bench then reads every
    # run's whole word, so a deck that went the other way leaves a file missing.
    def halvings(low, high, left):
        if not left:
            return []
        middle = (low + high) // 2
        return [*run(middle), f"let decision = v(w0)[length(v(w0)) - 1] gt {vdd / 2:g}", "if decision",
                "destroy all", *halvings(low, middle, left - 1), "else", "destroy all",
                *halvings(middle, high, left - 1), "end"]

    lines.append("\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption noinit\noption klu")
    lines.append(f"save {outputs} v(elapsed)")
    lines += [*run(0), "destroy all", *run(OFFSET_POINTS), "destroy all", *halvings(0, OFFSET_POINTS, OFFSET_STEPS)]
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def offset_skew_ps(step):
    """Skew of the search's point `step` steps of the final resolution above the bracket's low end."""
    return -OFFSET_BRACKET_PS + step * 2 * OFFSET_BRACKET_PS / OFFSET_POINTS


def decision_from_level(volts, vdd):
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    raise MeasureError(f"detector output at {volts:.3f} V is no logic level")


def word_decision(wave, vdd, period_ns):
    """Decision held in the last word loaded, once the shift register has filled."""
    loads = crossings(wave["time"], wave["v(load)"], vdd / 2)
    if not loads or loads[-1] < (WORD_BITS + 2) * period_ns * 1e-9:
        raise MeasureError("no word was loaded after the shift register filled")
    word = [decision_from_level(wave[f"v(w{k})"][-1], vdd) for k in range(WORD_BITS)]
    if len(set(word)) != 1:
        raise MeasureError(f"detector word {word} mixes decisions at a fixed skew")
    return word[0]


def flip_skew_ps(points):
    """Skew (clk minus ref) at which the decision goes from early (0) to late (1)."""
    ordered = sorted(points)
    decisions = [decision for _, decision in ordered]
    changes = [i for i in range(1, len(ordered)) if decisions[i] != decisions[i - 1]]
    if not ordered or decisions[0] != 0 or decisions[-1] != 1 or len(changes) != 1:
        raise MeasureError(f"detector decisions do not flip once from early to late: {ordered}")
    i = changes[0]
    return (ordered[i - 1][0] + ordered[i][0]) / 2


def measure_offset(run_dir, vdd, name="detector"):
    for stale in run_dir.glob(f"{name}_*.txt"):
        stale.unlink()
    run_ngspice(run_dir, name, detector_deck(name, vdd), may_stop=True)
    period_ns = 1e3 / DETECTOR_RATE_MHZ

    def decision(step):
        return offset_skew_ps(step), word_decision(read_wrdata(run_dir / f"{name}_{step}.txt"), vdd, period_ns)

    steps = [0, OFFSET_POINTS]
    points = [decision(step) for step in steps]
    flip_skew_ps(points)
    low, high = 0, OFFSET_POINTS
    for _ in range(OFFSET_STEPS):
        middle = (low + high) // 2
        steps.append(middle)
        points.append(decision(middle))
        if points[-1][1]:
            high = middle
        else:
            low = middle
    written = {path.name for path in run_dir.glob(f"{name}_*.txt")}
    expected = {f"{name}_{step}.txt" for step in steps}
    if written != expected:
        raise MeasureError(f"the offset deck ran {sorted(written)}, the search reads {sorted(expected)}")
    return flip_skew_ps(points)
