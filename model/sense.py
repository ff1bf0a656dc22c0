#!/usr/bin/env python3
# Sensing model
"""Read and verify thresholds of the fuse sense path, their spread, and the read-fail
rate of a blown-fuse population.

A column reads 1 when its bitline, settled for the time to SAEN, exceeds VREF by the
comparator's offset. The bitline is a divider of the load (resistor and its PMOS switch)
against MN2, the fuse and the column's share of the source line, so the threshold is

    R_th = R_load * V / (VDD - V) - R_MN2 - dR_SL,   V = VREF + V_os + V_settle

with every quantity at the column and at the bitline's operating point."""
import math
from dataclasses import dataclass

COLUMNS = 24


def strap_sum(column, columns=COLUMNS):
    """Strap segments between the driver end and a column, each weighted by the columns
    whose read current crosses it."""
    return sum(columns - 1 - segment for segment in range(column))


def sl_resistance(r_pulldown, r_segment, column, columns=COLUMNS):
    """Source-line resistance seen by one column when every column draws the same current:
    the shared pull-down carries all of it, and each strap segment the columns beyond it."""
    return columns * r_pulldown + r_segment * strap_sum(column, columns)


def column_vdd(vdd, current, r_segment, column, columns=COLUMNS):
    """VDD at a column, below the strap's driver end by the read current of the columns beyond."""
    return vdd - current * r_segment * strap_sum(column, columns)


def settled_bitline(r_fuse, r_load, r_mn2, v_sl, vdd):
    """Bitline level once settled: the load against MN2 and the fuse, from VDD to SL."""
    return v_sl + (vdd - v_sl) * (r_fuse + r_mn2) / (r_fuse + r_mn2 + r_load)


def decision_level(vref, offset, settling):
    """Final bitline level at which the comparator flips: VREF at SAEN, the comparator's
    offset referred to the bitline at SAEN, and what the bitline still had to rise at SAEN."""
    return vref + offset + settling


def divider_threshold(r_load, r_mn2, r_sl, vdd, level):
    """Fuse resistance that puts the settled bitline at the decision level."""
    if not 0 < level < vdd:
        raise ValueError(f"decision level {level:.4f} V lies outside 0 to VDD {vdd:.4f} V")
    return r_load * level / (vdd - level) - r_mn2 - r_sl


@dataclass
class Path:
    """Parameters of one mode's sense path, taken from the block simulations at a corner."""
    vdd: float          # supply at the array's driver end
    vref: float         # VREF at SAEN
    offset: float       # comparator offset referred to the bitline, systematic
    settling: float     # bitline rise still to come at SAEN
    r_load: float       # load resistor and switch at the decision level
    r_mn2: float        # MN2 at the threshold current
    r_pulldown: float   # source-line pull-down
    r_segment: float    # one pitch of the SL and VDD straps


def threshold(path, column, columns=COLUMNS, iterations=4):
    """Threshold of one column. The column's VDD depends on the read current, which
    depends on VDD, so the two are iterated from the driver end's value."""
    level = decision_level(path.vref, path.offset, path.settling)
    vdd = path.vdd
    for _ in range(iterations):
        current = (vdd - level) / path.r_load
        vdd = column_vdd(path.vdd, current, path.r_segment, column, columns)
    r_sl = sl_resistance(path.r_pulldown, path.r_segment, column, columns)
    return divider_threshold(path.r_load, path.r_mn2, r_sl, vdd, level)


def threshold_sigma(path, sigma_offset, sigma_noise, sigma_load, sigma_mn2):
    """Standard deviation of a column's threshold in ohms: offset and noise through the
    decision level, the load's mismatch through the ratio, MN2's mismatch one for one."""
    level = decision_level(path.vref, path.offset, path.settling)
    per_volt = path.r_load * path.vdd / (path.vdd - level) ** 2
    per_load = level / (path.vdd - level)
    return math.sqrt((per_volt ** 2) * (sigma_offset ** 2 + sigma_noise ** 2) +
                     (per_load * sigma_load) ** 2 + sigma_mn2 ** 2)


def normal_cdf(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


def read_fail(threshold_ohm, sigma_ln_threshold, median, sigma_ln):
    """Share of a log-normal blown population that lies below a log-normal threshold."""
    if threshold_ohm <= 0 or median <= 0 or sigma_ln <= 0 or sigma_ln_threshold < 0:
        raise ValueError("thresholds, median and spreads must be positive")
    spread = math.hypot(sigma_ln, sigma_ln_threshold)
    return normal_cdf((math.log(threshold_ohm) - math.log(median)) / spread)


def read_fail_verified(read_ohm, read_sigma_ln, verify_ohm, verify_sigma_ln, median, sigma_ln, points=4001):
    """Share of the fuses that passed verify that then read 0, integrated over ln R. The
    read and verify thresholds are taken as independent, and the fuse does not drift."""
    if min(read_ohm, verify_ohm, median, sigma_ln) <= 0 or min(read_sigma_ln, verify_sigma_ln) < 0:
        raise ValueError("thresholds, median and spreads must be positive")
    centre, span = math.log(median), 12 * sigma_ln
    step = 2 * span / (points - 1)
    passed = failed = 0.0
    for index in range(points):
        u = centre - span + index * step
        density = math.exp(-0.5 * ((u - centre) / sigma_ln) ** 2)
        passes = normal_cdf((u - math.log(verify_ohm)) / verify_sigma_ln) if verify_sigma_ln else float(u > math.log(verify_ohm))
        fails = normal_cdf((math.log(read_ohm) - u) / read_sigma_ln) if read_sigma_ln else float(u < math.log(read_ohm))
        passed += density * passes
        failed += density * passes * fails
    if passed <= 0:
        raise ValueError("no fuse of the population passes verify")
    return failed / passed


if __name__ == "__main__":
    print("sense.py is a library; benches/model.py runs it")
