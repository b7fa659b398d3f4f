"""Switching activity of one scope of a VCD, as OpenSTA power annotations."""

import re

TIME_UNITS_S = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
CONSTANT_KINDS = ("parameter", "real", "realtime", "event", "string")
RANGE = re.compile(r"^\[(\d+)(?::(\d+))?\]$")
# kit cells that pass their input's switching on unchanged, and how many in a row are followed
BUFFER_CELLS = r"^sky130_fd_sc_hd__(buf|clkbuf|clkdlybuf4s\d+|dlygate4sd\d|dlymetal6s\ds)_\d+$"
BUFFER_DEPTH = 8


class ActivityError(Exception):
    pass


def parse_timescale(text):
    match = re.fullmatch(r"\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*", text)
    if not match:
        raise ActivityError(f"unreadable timescale '{text.strip()}'")
    return int(match.group(1)) * TIME_UNITS_S[match.group(2)]


def bit_names(reference, width):
    """Net names of each bit of a VCD variable, least significant first."""
    parts = reference.split()
    name = parts[0]
    bounds = "".join(parts[1:])
    if not bounds and "[" in name:
        name, bounds = name[:name.index("[")], name[name.index("["):]
    if not bounds:
        return [name] if width == 1 else [f"{name}[{index}]" for index in range(width)]
    match = RANGE.match(bounds)
    if not match:
        raise ActivityError(f"unreadable range '{bounds}' on {name}")
    high = int(match.group(1))
    low = int(match.group(2)) if match.group(2) is not None else high
    if abs(high - low) + 1 != width:
        raise ActivityError(f"range {bounds} of {name} does not hold {width} bits")
    step = 1 if high >= low else -1
    return [f"{name}[{index}]" for index in range(low, high + step, step)]


def read_activity(path, scope):
    """Toggle count and time at 1 of every bit declared directly in scope (a list of names).

    Returns ({net: (toggles, seconds_at_one)}, seconds). Only 0 to 1 and 1 to 0
    changes count, and the time runs from the first timestamp to the last.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise ActivityError(f"cannot read {path}: {error}") from None

    tokens = iter(text.split())
    stack, timescale, signals = [], None, {}

    # Header
    for token in tokens:
        if token == "$enddefinitions":
            break
        if token in ("$timescale", "$scope", "$var"):
            body = []
            for item in tokens:
                if item == "$end":
                    break
                body.append(item)
            else:
                raise ActivityError(f"{token} without $end")
            if token == "$timescale":
                timescale = parse_timescale(" ".join(body))
            elif token == "$scope":
                if len(body) != 2:
                    raise ActivityError(f"unreadable scope {' '.join(body)}")
                stack.append(body[1])
            elif stack == scope:
                if len(body) < 4 or not body[1].isdigit():
                    raise ActivityError(f"unreadable variable {' '.join(body)}")
                if body[0] in CONSTANT_KINDS:
                    continue
                width, code = int(body[1]), body[2]
                names = bit_names(" ".join(body[3:]), width)
                # Icarus gives one code to every alias of a net
                aliases = signals.setdefault(code, [])
                if aliases and len(aliases[0]) != width:
                    raise ActivityError(f"code {code} declared with widths {len(aliases[0])} and {width}")
                aliases.append(names)
        elif token == "$upscope":
            if not stack:
                raise ActivityError("$upscope outside every scope")
            stack.pop()
    else:
        raise ActivityError("no $enddefinitions")
    if timescale is None:
        raise ActivityError("no $timescale")
    if not signals:
        raise ActivityError(f"no variables in scope {'/'.join(scope)}")

    # Value changes; a bit's time at 1 is added when it leaves 1, and at the end
    widths = {code: len(aliases[0]) for code, aliases in signals.items()}
    level = {code: [None] * width for code, width in widths.items()}
    toggles = {code: [0] * width for code, width in widths.items()}
    high = {code: [0] * width for code, width in widths.items()}
    rose = {code: [0] * width for code, width in widths.items()}
    start = now = None

    def change(code, bits):
        if code not in level:
            return
        if now is None:
            raise ActivityError("value change before the first time")
        width = len(level[code])
        pad = bits[0] if bits[0] in "xz" else "0"
        bits = bits.rjust(width, pad)[-width:]
        for index, value in enumerate(reversed(bits)):
            old = level[code][index]
            if old == value:
                continue
            if {old, value} == {"0", "1"}:
                toggles[code][index] += 1
            if old == "1":
                high[code][index] += now - rose[code][index]
            if value == "1":
                rose[code][index] = now
            level[code][index] = value

    for token in tokens:
        if token.startswith("#"):
            try:
                time = int(token[1:])
            except ValueError:
                raise ActivityError(f"unreadable time {token}") from None
            if now is None:
                start = time
            elif time < now:
                raise ActivityError(f"time runs back to {time}")
            now = time
        elif token[0] in "01xzXZ" and len(token) > 1:
            change(token[1:], token[0].lower())
        elif token[0] in "bB":
            code = next(tokens, None)
            if code is None or not re.fullmatch(r"[01xzXZ]+", token[1:]):
                raise ActivityError(f"unreadable vector change {token}")
            change(code, token[1:].lower())
        elif token[0] in "rR":
            next(tokens, None)
        elif token == "$comment":
            for item in tokens:
                if item == "$end":
                    break
        elif token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        else:
            raise ActivityError(f"unreadable value change {token}")
    if now is None or now <= start:
        raise ActivityError("the dump covers no time")
    for code, bits in level.items():
        for index, value in enumerate(bits):
            if value == "1":
                high[code][index] += now - rose[code][index]

    seconds = (now - start) * timescale
    activity = {}
    for code, aliases in signals.items():
        for names in aliases:
            for index, name in enumerate(names):
                activity[name] = (toggles[code][index], high[code][index] * timescale)
    return activity, seconds


def annotation_tcl(activity, seconds, period_s):
    """OpenSTA commands that set each net's driver to its toggle rate, in transitions per clock period."""
    # The flow puts buffers between a register and the net that keeps its RTL
    # name (every output port has one), so the switching is also set on the pins
    # behind a chain of buffers, which pass it unchanged.
    lines = [
        "set activity_nets 0",
        "set activity_buffered 0",
        "proc annotate_net {net activity duty} {",
        "  set drivers [get_pins -quiet -of_objects [get_nets -quiet $net] -filter \"direction == output\"]",
        "  if {[llength $drivers]} {",
        "    set_power_activity -pins $drivers -activity $activity -duty $duty",
        "    incr ::activity_nets",
        "  }",
        f"  for {{set depth 0}} {{[llength $drivers] == 1 && $depth < {BUFFER_DEPTH}}} {{incr depth}} {{",
        "    set cell [get_cells -of_objects $drivers]",
        f"    if {{![regexp {{{BUFFER_CELLS}}} [get_property $cell ref_name]]}} break",
        "    set inputs [get_pins -of_objects $cell -filter \"direction == input\"]",
        "    set drivers [get_pins -quiet -of_objects [get_nets -quiet -of_objects $inputs] -filter \"direction == output\"]",
        "    if {[llength $drivers] != 1} break",
        "    set_power_activity -pins $drivers -activity $activity -duty $duty",
        "    incr ::activity_buffered",
        "  }",
        "}",
    ]
    for name, (toggles, at_one) in sorted(activity.items()):
        rate = toggles * period_s / seconds
        duty = min(max(at_one / seconds, 0.0), 1.0)
        lines.append(f"annotate_net {{{name}}} {rate:.6g} {duty:.6g}")
    lines.append('puts "activity_nets = $activity_nets"')
    lines.append('puts "activity_buffered_pins = $activity_buffered"')
    return "\n".join(lines) + "\n"
