#!/usr/bin/env python3
# threshold search
"""Locate each column's fuse threshold in read and verify modes from a few whole-circuit
reads. A read gives, just before the strobe, the bitline BL, the comparator inputs SB and VR, node X,
the column's SL and VDD, and afterwards DOUT. The bitline is modelled near the read as a
resistive divider,

    BL = (VDD * (R + R_series) + V_SL * R_load) / (R + R_series + R_load),

fitted to that read alone, with SB standing a fixed step from BL. DOUT is 1 exactly when
SB - VR exceeds the comparator's offset theta, which differs between the modes because the
sample gates inject charge against a different bitline impedance.

The first read of a mode spreads the columns over a range of resistance. Their points
trace SB - VR against R, and their decisions give the offset that the columns share, so
the second read puts every column near its own threshold. Later reads step across the
threshold from the last decision, and once DOUT has decided both sides, halve the
bracket. The threshold is the middle of that bracket."""
import math
from dataclasses import dataclass, field

MODES = ("read", "verify")


@dataclass
class Divider:
    """The bitline divider of one column and mode, fitted to one read."""
    vdd: float
    v_sl: float
    r_load: float
    r_series: float
    vr: float
    step: float

    @classmethod
    def fit(cls, rfuse, bl, sb, vr, x, sl, vdd):
        if rfuse <= 0:
            raise ValueError(f"fuse resistance {rfuse} is not positive")
        current = (x - sl) / rfuse
        if current <= 0 or not sl < x < bl < vdd:
            raise ValueError(f"read is no divider: SL {sl:.4f}, X {x:.4f}, BL {bl:.4f}, VDD {vdd:.4f} V")
        return cls(vdd=vdd, v_sl=sl, r_load=(vdd - bl) / current, r_series=(bl - x) / current, vr=vr,
                   step=sb - bl)

    def bl(self, rfuse):
        total = rfuse + self.r_series
        return (self.vdd * total + self.v_sl * self.r_load) / (total + self.r_load)

    def resistance(self, difference):
        """Fuse resistance at which SB - VR equals the given difference."""
        target = self.vr + difference - self.step
        if not self.v_sl < target < self.vdd:
            raise ValueError(f"SB target {target:.4f} V lies outside the divider's range")
        return self.r_load * (target - self.v_sl) / (self.vdd - target) - self.r_series


@dataclass
class Column:
    """What the reads so far say about one column, mode by mode. The decisions of the
    spread read centre the search but never bound the bracket."""
    step: float
    zeros: dict = field(default_factory=lambda: {mode: [] for mode in MODES})
    ones: dict = field(default_factory=lambda: {mode: [] for mode in MODES})
    spread: dict = field(default_factory=lambda: {mode: [] for mode in MODES})
    last: dict = field(default_factory=dict)
    dividers: dict = field(default_factory=dict)

    def record(self, mode, rfuse, bl, sb, vr, x, sl, vdd, dout, spread=False):
        """Take one read: refit the divider of its mode and keep its SB - VR under its DOUT."""
        self.dividers[mode] = Divider.fit(rfuse, bl, sb, vr, x, sl, vdd)
        if spread:
            self.spread[mode].append((rfuse, sb - vr, bool(dout)))
        else:
            (self.ones if dout else self.zeros)[mode].append(sb - vr)
            self.last[mode] = (sb - vr, bool(dout))

    def bracket(self, mode):
        """Offset interval that DOUT decided on both sides, or None."""
        ones, zeros = self.ones[mode], self.zeros[mode]
        if not ones or not zeros or max(zeros) >= min(ones):
            return None
        return max(zeros), min(ones)

    def next_difference(self, mode):
        """SB - VR for the next read: the middle of the bracket, or one step across the
        last decision while DOUT has decided only one side."""
        bracket = self.bracket(mode)
        if bracket:
            return sum(bracket) / 2
        if mode not in self.last:
            raise ValueError(f"no decision yet in {mode} mode to step from")
        value, dout = self.last[mode]
        return value - self.step if dout else value + self.step

    def next_resistance(self, mode):
        return self.dividers[mode].resistance(self.next_difference(mode))

    def threshold(self, mode, pool=None):
        """Threshold, the half-width of its bracket in percent, and which bracket gave it:
        "own" where DOUT decided both sides in this column, "shared" where the decisions of
        every column (pool, as SB - VR and DOUT pairs) within this column's own give a
        narrower one, or None. Where the pooled decisions disagree, the bracket spans them.
        Without a bracket the threshold is where the last divider puts the last decision."""
        divider = self.dividers[mode]
        bracket, kind = self.bracket(mode), "own"
        if pool:
            ones = self.ones[mode] + [value for _, value, dout in self.spread[mode] if dout]
            zeros = self.zeros[mode] + [value for _, value, dout in self.spread[mode] if not dout]
            cap_low, cap_high = max(zeros, default=-math.inf), min(ones, default=math.inf)
            if cap_low < cap_high:
                low = max([value for value, dout in pool if not dout and value < cap_high] + [cap_low])
                high = min([value for value, dout in pool if dout and value > cap_low] + [cap_high])
                low, high = min(low, high), max(low, high)
                if math.isfinite(low) and math.isfinite(high) and low < high and \
                        (bracket is None or high - low < bracket[1] - bracket[0]):
                    bracket, kind = (low, high), "shared"
        if bracket is None:
            value = self.last[mode][0] if mode in self.last else 0.0
            return divider.resistance(value), float("inf"), None
        low, high = (divider.resistance(bound) for bound in bracket)
        middle = (low + high) / 2
        return middle, 100 * abs(high - low) / 2 / middle, kind


def decisions(columns, mode, later=True, spread=False):
    """Every column's decisions of one mode as sorted (SB - VR, DOUT) pairs: those after
    the spread read, those of the spread read, or both."""
    found = []
    for column in columns:
        if later:
            found += [(value, 1) for value in column.ones[mode]] + [(value, 0) for value in column.zeros[mode]]
        if spread:
            found += [(value, int(dout)) for _, value, dout in column.spread[mode]]
    return sorted(found)


def cut_errors(pairs):
    """For each cut of sorted decisions (the index of the first pair above it), the count
    of 1s below it and 0s above it."""
    return {index: sum(dout for _, dout in pairs[:index]) + sum(1 - dout for _, dout in pairs[index:])
            for index in range(1, len(pairs))}


def shared_bracket(columns, mode, spread=False):
    """Offset interval left by every column's decisions after the spread read, around the
    cuts that separate them best: from the highest 0 below a cut to the lowest 1 above
    it, widened over any decision on the wrong side and over every equally good cut.
    Columns without mismatch share their offset, so this bounds each of them; with
    mismatch it does not. With spread, the decisions of the spread read count too."""
    pairs = decisions(columns, mode, spread=spread)
    if len({dout for _, dout in pairs}) < 2:
        return None
    wrong = cut_errors(pairs)
    fewest = min(wrong.values())
    lows, highs = [], []
    for cut in (index for index, count in wrong.items() if count == fewest):
        below, above = pairs[:cut], pairs[cut:]
        lows.append(min([value for value, dout in below if dout == 0][-1:] +
                        [value for value, dout in below if dout == 1]))
        highs.append(max([value for value, dout in above if dout == 1][:1] +
                         [value for value, dout in above if dout == 0]))
    return min(lows), max(highs)


def common_offset(columns, mode):
    """Offset that best separates the spread decisions of every column in one mode, or
    None while they all fall on one side. Columns without mismatch share it exactly."""
    pairs = decisions(columns, mode, later=False, spread=True)
    if len({dout for _, dout in pairs}) < 2:
        return None
    wrong = cut_errors(pairs)
    cut = min(wrong, key=lambda index: (wrong[index], index))
    return (pairs[cut - 1][0] + pairs[cut][0]) / 2


def shared_resistance(columns, mode, offset):
    """Resistance at which the spread points of every column cross the given SB - VR,
    interpolated in log R between the two points nearest on either side."""
    points = sorted((value, math.log(rfuse)) for column in columns for rfuse, value, _ in column.spread[mode])
    below = [point for point in points if point[0] <= offset]
    above = [point for point in points if point[0] > offset]
    if not below or not above:
        raise ValueError(f"the spread read of {mode} mode does not straddle {1000 * offset:+.2f} mV")
    (g1, u1), (g2, u2) = below[-1], above[0]
    return math.exp(u1 + (u2 - u1) * (offset - g1) / (g2 - g1))


def aim_interval(low, high, bias, least=0.0):
    """Offsets over which the third read of a mode spreads the columns: the interval that
    the decisions leave, and the same interval moved back by how far the placed read
    landed from its aim. The placed read misses through VREF moving between reads, which
    repeats in the third read, or through the spread points themselves, which does not.
    An interval narrower than least is widened to it about its middle: decisions a few
    tens of microvolts apart can disagree, and a read lands only to about half a
    millivolt, so a narrow interval can leave a column with decisions on one side only."""
    if not low < high:
        raise ValueError(f"offset interval {1000 * low:+.2f} to {1000 * high:+.2f} mV is empty")
    low, high = min(low, low - bias), max(high, high - bias)
    if high - low < least:
        middle = (low + high) / 2
        low, high = middle - least / 2, middle + least / 2
    return low, high


def open_side(target, decided, margin):
    """Keep a column's next SB - VR on the side that its own decisions (value, DOUT) left
    open, at least margin past them: above its highest 0 while it has no 1, below its
    lowest 1 while it has no 0, and within its own bracket, clear of both ends where there
    is room, once it has both. A read on the decided side adds nothing to the column's own
    bracket, and since the comparator's decision moves by up to about a millivolt from
    read to read, such a read can contradict the column's earlier decision."""
    zeros = [value for value, dout in decided if not dout]
    ones = [value for value, dout in decided if dout]
    if zeros and not ones:
        return max(target, max(zeros) + margin)
    if ones and not zeros:
        return min(target, min(ones) - margin)
    if zeros and ones:
        low, high = max(zeros) + margin, min(ones) - margin
        if low <= high:
            return min(max(target, low), high)
        return (max(zeros) + min(ones)) / 2
    return target
