#!/usr/bin/env python3
# VREF against the columns' data
"""VREF at SAEN as a share of VDD over 24 reads of the whole circuit, the first 8 with
every fuse at 30 kohm, the next 8 at 75 ohm and the last 8 at 30 kohm again, each read
20 ns after the one before (design review row 24: the bitlines' levels reach the shared
VREF line through the slices' wiring)."""
import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ngspice_session import SimulationError, value_at  # noqa: E402
from thresholds import COLUMNS, PERIOD, Bench, Schedule  # noqa: E402

DATA = [30000.0] * 8 + [75.0] * 8 + [30000.0] * 8


def ratio_error_pct(ratios):
    """Largest distance of VREF / VDD from one half, in percent of one half."""
    if not ratios:
        raise ValueError("no reads")
    return max(abs(ratio - 0.5) for ratio in ratios) / 0.5 * 100


def swing_pct(ratios, data, high, low):
    """Mean VREF / VDD of the reads with every fuse high, less that of the reads with
    every fuse low, in percent of one half."""
    if len(ratios) != len(data):
        raise ValueError("one ratio is needed for each read")
    with_high = [ratio for ratio, value in zip(ratios, data) if value == high]
    with_low = [ratio for ratio, value in zip(ratios, data) if value == low]
    if not with_high or not with_low:
        raise ValueError("the reads do not hold both data sets")
    return (statistics.fmean(with_high) - statistics.fmean(with_low)) / 0.5 * 100


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or sys.exit("SIGNOFF_DIR is not set")
    os.chdir(workdir)
    schedule = Schedule()
    slots = [schedule.add("read", 4 * PERIOD) for _ in DATA]
    bench = Bench(workdir, schedule, [DATA[0]] * COLUMNS)
    bench.session.command("save v(xtop.xcore.vref)")
    ratios = []
    for index, slot in enumerate(slots):
        if index > 0 and DATA[index] != DATA[index - 1]:
            for column in range(COLUMNS):
                bench.alter(column, DATA[index])
        bench.run_to(slot)
        time, _, saen = bench.saen(slot)
        sample = saen - 50e-12
        vref = value_at(time, bench.session.vector("v(xtop.xcore.vref)"), sample)
        ratios.append(vref / value_at(time, bench.session.vector("v(vdd)"), sample))
        print(f"read {index + 1}, every fuse at {DATA[index]:.0f} ohm: VREF / VDD at SAEN {ratios[-1]:.5f}")
    bench.session.close()
    print(f"vref_data_pct = {ratio_error_pct(ratios):.4g}")
    print(f"vref_data_swing_pct = {swing_pct(ratios, DATA, 30000.0, 75.0):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"vref_data: {error}")
