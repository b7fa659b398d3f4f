"""Edge-by-edge model of the master line and its detectors, and the lock figures taken from it."""

import math

WALK_FINE_LOW = 38
WALK_FINE = 50
WALK_FINE_HIGH = 57
TAPS = 10
CODES = 64
FINE_TAPS = (0, 9)
# The benches measure the fine table at tap 0 alone and take it for every tap,
# because the fine stage comes before the coarse line. A second table at tap 9
# cost 64 segment runs a corner and moved the fine part by a few picoseconds at
# the top codes.
MEASURED_FINE_TAPS = (0,)
WALK_STEP_LIMIT = 0.45
RANGE_MARGIN = 1.1
ABOVE_RANGE_MARGIN = 1.05
DRIFT_ROOM_SHARE = 0.05


class MeasureError(RuntimeError):
    pass


def period_ps(rate_mhz):
    return 1e6 / rate_mhz


def walk_points():
    points = [(0, 0), (0, WALK_FINE_LOW)]
    points += [(tap, WALK_FINE) for tap in range(TAPS)]
    points += [(TAPS - 1, WALK_FINE_HIGH), (TAPS - 1, CODES - 1)]
    return points


def fine_monotonic(fine_ps):
    """1 when every measured fine table rises with the code, as the fine search's halving needs."""
    return int(all(later > earlier for curve in fine_ps.values() for earlier, later in zip(curve, curve[1:])))


def check_tables(tap_ps, fine_ps, required_taps=FINE_TAPS):
    if len(tap_ps) != TAPS:
        raise MeasureError(f"tap table has {len(tap_ps)} entries, not {TAPS}")
    taps = sorted(fine_ps)
    if any(tap not in range(TAPS) for tap in taps) or not set(required_taps) <= set(taps):
        raise MeasureError(f"fine tables at taps {taps}, need {list(required_taps)}")
    values = list(tap_ps)
    for tap in taps:
        if len(fine_ps[tap]) != CODES:
            raise MeasureError(f"fine table at tap {tap} has {len(fine_ps[tap])} codes")
        values += list(fine_ps[tap])
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"bad delay in tables: {value!r}")


class LoopModel:
    """Master line of four segments, the bang-bang detector and the harmonic check, built from block tables.

    The fine curve is measured at a few taps and interpolated linearly for the
    taps between. `drift`, when set, is a function of time in ns whose value
    multiplies the delay at the walk code (the coarse part, since the fine stage
    is held by the reference). The received clock is high for duty * T after
    each rising edge.
    """

    def __init__(self, tap_ps, fine_ps, period_ps, offset_ps=0.0, drift=None, duty=0.5,
                 required_taps=FINE_TAPS, points=None):
        check_tables(tap_ps, fine_ps, required_taps)
        self.points = {}
        for (tap, fine), value in (points or {}).items():
            if not (0 <= tap < TAPS and 0 <= fine < CODES):
                raise MeasureError(f"measured point out of range: tap {tap}, fine {fine}")
            check_tables(tap_ps, {0: [value] * CODES}, ())
            self.points[int(tap), int(fine)] = float(value)
        if not 0 < duty < 1:
            raise ValueError(f"duty {duty} is not between 0 and 1")
        self.tap_ps = [float(value) for value in tap_ps]
        self.fine_ps = {int(tap): [float(value) for value in curve] for tap, curve in fine_ps.items()}
        self.period_ps = float(period_ps)
        self.offset_ps = float(offset_ps)
        self.drift = drift
        self.duty = float(duty)

    def has_curve(self, tap):
        return bool(self.fine_ps)

    def fine_curve(self, tap, fine):
        if tap in self.fine_ps:
            return self.fine_ps[tap][fine]
        below = [measured for measured in self.fine_ps if measured < tap]
        above = [measured for measured in self.fine_ps if measured > tap]
        if not below or not above:
            return self.fine_ps[max(below) if below else min(above)][fine]
        low, high = max(below), min(above)
        weight = (tap - low) / (high - low)
        return (1 - weight) * self.fine_ps[low][fine] + weight * self.fine_ps[high][fine]

    def segment_ps(self, tap, fine, time_ns=0.0):
        if not (0 <= tap < TAPS and 0 <= fine < CODES):
            raise ValueError(f"code out of range: tap {tap}, fine {fine}")
        coarse = self.tap_ps[tap]
        if (tap, fine) in self.points:
            fine_part = self.points[tap, fine] - coarse
        elif self.has_curve(tap):
            fine_part = self.fine_curve(tap, fine) - self.fine_curve(tap, WALK_FINE)
        else:
            raise ValueError(f"no delay measured at tap {tap}, fine {fine}")
        if self.drift is not None:
            coarse *= self.drift(time_ns)
        return coarse + fine_part

    def master_ps(self, tap, fine, time_ns=0.0):
        return 4 * self.segment_ps(tap, fine, time_ns)

    def fine_step_ps(self, tap, fine):
        if fine < CODES - 1:
            return self.segment_ps(tap, fine + 1) - self.segment_ps(tap, fine)
        return self.segment_ps(tap, fine) - self.segment_ps(tap, fine - 1)

    def late(self, master_ps):
        """Main detector: the master edge samples the reference, which is high for duty * T."""
        skew = (master_ps - self.offset_ps) % self.period_ps
        return 1 if 0 < skew < self.duty * self.period_ps else 0

    def decision(self, tap, fine, time_ns=0.0):
        return self.late(self.master_ps(tap, fine, time_ns))

    def harmonic_bits(self, tap, fine, time_ns=0.0):
        """Reference high at segment 2's rising edge (h0) and low at its falling edge (h1)."""
        half_master = 2 * self.segment_ps(tap, fine, time_ns)
        high_ps = self.duty * self.period_ps
        h0 = int(half_master % self.period_ps < high_ps)
        h1 = int((high_ps + half_master) % self.period_ps >= high_ps)
        return h0, h1

    def shortest_master_ps(self):
        return self.master_ps(0, 0)

    def longest_master_ps(self):
        return max(self.master_ps(tap, fine) for tap in range(TAPS) for fine in (0, CODES - 1))


def plan_tables():
    def segment(tap, fine):
        starved = 25.0 * 72 / (72 - fine)
        return 190.0 - 25.0 + 45.0 * tap + starved

    tap_ps = [segment(tap, WALK_FINE) for tap in range(TAPS)]
    fine_ps = {tap: [segment(tap, fine) for fine in range(CODES)] for tap in FINE_TAPS}
    return tap_ps, fine_ps


# Lock rule

def step_at_ps(model, tap, fine):
    # A measured fine curve need not be monotonic, so we take the larger step on either side.
    neighbours = [model.segment_ps(tap, code) for code in (fine - 1, fine, fine + 1) if 0 <= code < CODES]
    return max(abs(b - a) for a, b in zip(neighbours, neighbours[1:]))


def is_locked_at(model, tap, fine, time_ns=0.0):
    return abs(model.master_ps(tap, fine, time_ns) - model.period_ps) <= 2 * 4 * step_at_ps(model, tap, fine)


def lock_record(model, trajectory):
    for record in trajectory:
        if record["locked"] and is_locked_at(model, record["tap"], record["fine"]):
            return record
    return None


def lock_cycles(model, trajectory):
    record = lock_record(model, trajectory)
    return None if record is None else record["input_cycle"]


def tracking_lock_code(model, tap):
    """First code at this tap that reads late after one that reads early, where tracking turns."""
    for fine in range(1, CODES):
        if model.decision(tap, fine) and not model.decision(tap, fine - 1):
            return fine
    raise MeasureError(f"no code at tap {tap} reads late at {1e6 / model.period_ps:.0f} MHz")


def dither_span(trajectory, key="fine"):
    """Codes spanned by key from the first locked record to the end, 1 for a code that holds."""
    start = next((index for index, record in enumerate(trajectory) if record.get("locked")), None)
    if start is None:
        raise MeasureError("no locked record to take the dither from")
    codes = [record.get(key) for record in trajectory[start:]]
    if any(isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES for code in codes):
        raise MeasureError(f"bad {key} code in the trajectory")
    return max(codes) - min(codes) + 1


# Figures at the lock

def fine_step_at_lock_ps(model, record):
    return step_at_ps(model, record["tap"], record["fine"])


def room_below_lock_ps(model, record):
    """Delay that the fine code can still take out of one segment below the lock."""
    tap, fine = record["tap"], record["fine"]
    return model.segment_ps(tap, fine) - model.segment_ps(tap, 0)


def room_below_lock_share(model, record):
    return room_below_lock_ps(model, record) / model.segment_ps(record["tap"], 0)


def worst_fine_step_ps(model, tap, lock_fine):
    low, high = sorted((WALK_FINE, lock_fine))
    codes = range(low, high) if high > low else [low]
    return max(abs(model.fine_step_ps(tap, fine)) for fine in codes)


# Walk

def walk_crossing(model):
    """Index of the first late walk point after an early one, or None."""
    seen_early = False
    for index, (tap, fine) in enumerate(walk_points()):
        late = model.decision(tap, fine)
        if late and seen_early:
            return index
        seen_early = seen_early or not late
    return None


def fine_search_tap(model):
    """Tap on which the fine search after the walk runs, and so the tap of the lock."""
    points = walk_points()
    crossing = walk_crossing(model)
    if crossing is None:
        raise MeasureError(f"walk finds no crossing at {1e6 / model.period_ps:.0f} MHz")
    early, late = points[crossing - 1], points[crossing]
    if early[0] == late[0] or not model.decision(late[0], 0):
        return late[0]
    return early[0]


def hyperbola_through(points):
    """The curve a + b / (c - code) through three (code, delay) points, with its
    pole c above them, or None where the points do not bend up that way."""
    (x1, y1), (x2, y2), (x3, y3) = sorted(points)
    if not (x1 < x2 < x3 and y1 < y2 < y3):
        return None
    ratio = (y2 - y1) / (y3 - y2)
    denominator = (x2 - x1) - ratio * (x3 - x2)
    if denominator == 0:
        return None
    pole = ((x2 - x1) * x3 - ratio * (x3 - x2) * x1) / denominator
    if pole <= x3:
        return None
    scale = (y2 - y1) / (1 / (pole - x2) - 1 / (pole - x1))
    base = y1 - scale / (pole - x1)
    return lambda code: base + scale / (pole - code)


def guessed_segment_ps(model, tap, fine):
    """Segment delay at any code from the walk points alone, for a first guess.

    The fine part below the walk code is drawn through the walk's codes at tap 0
    and above it through those at the last tap. We take the starved stage's
    hyperbola where the points allow one and straight lines otherwise.
    """
    last = TAPS - 1
    codes = (0, WALK_FINE_LOW, WALK_FINE) if fine <= WALK_FINE else (WALK_FINE, WALK_FINE_HIGH, CODES - 1)
    curve_tap = 0 if fine <= WALK_FINE else last
    known = [(code, model.segment_ps(curve_tap, code)) for code in codes]
    curve = hyperbola_through(known)
    if curve is None:
        (low, below), (high, above) = next(pair for pair in zip(known, known[1:]) if pair[0][0] <= fine <= pair[1][0])
        value = below + (above - below) * (fine - low) / (high - low)
    else:
        value = curve(fine)
    return model.segment_ps(tap, WALK_FINE) + value - model.segment_ps(curve_tap, WALK_FINE)


def guess_lock_code(model, tap, low, high):
    """First code above low that the guessed delays read late, high when none does."""
    for fine in range(low + 1, high):
        if model.late(4 * guessed_segment_ps(model, tap, fine)):
            return fine
    return high


def tightest_bracket(model, tap, low, high, codes):
    """The closest early and late codes at a tap among the measured codes between
    low (early) and high (late), or low and high again when the decisions there
    do not rise once from early to late."""
    inside = sorted(code for code in set(codes) if low < code < high)
    ladder = [(low, 0), *((code, model.decision(tap, code)) for code in inside), (high, 1)]
    decisions = [decision for _, decision in ladder]
    if decisions != sorted(decisions):
        return low, high
    first_late = decisions.index(1)
    return ladder[first_late - 1][0], ladder[first_late][0]


def walk_step_max_frac(model):
    points = walk_points()
    crossing = walk_crossing(model)
    if crossing is None:
        raise MeasureError(f"walk finds no crossing at {1e6 / model.period_ps:.0f} MHz")
    moves = [abs(model.master_ps(*points[i + 1]) - model.master_ps(*points[i])) for i in range(crossing)]
    return max(moves) / model.period_ps


# Rates outside the range

def below_range_mhz(model):
    """Whole MHz whose period exceeds RANGE_MARGIN times the longest master."""
    return math.floor(1e6 / (RANGE_MARGIN * model.longest_master_ps()) - 1e-9)


def above_range_mhz(model):
    """Whole MHz whose period lies below the shortest master by ABOVE_RANGE_MARGIN or more."""
    return math.ceil(ABOVE_RANGE_MARGIN * 1e6 / model.shortest_master_ps() + 1e-9)


def below_range_holds(trajectory):
    """The flag rises and no lock is declared."""
    if not trajectory:
        raise MeasureError("empty trajectory")
    return any(r["out_of_range"] for r in trajectory) and not any(r["locked"] for r in trajectory)


def above_range_holds(model, trajectory):
    """The run ends with the flag raised or locked at T, and never locks away from T."""
    if not trajectory:
        raise MeasureError("empty trajectory")
    for record in trajectory:
        if record["locked"] and not is_locked_at(model, record["tap"], record["fine"]):
            return False
    last = trajectory[-1]
    return bool(last["out_of_range"]) or bool(last["locked"])
