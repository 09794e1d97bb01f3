import numpy as np

from measure.samples import MeasureError, column, falling_edges
from model.bench import FS

PHASE_NODES = ["v(clk)", "v(xdut.p1)", "v(xdut.p1d)", "v(xdut.p2)", "v(xdut.p2d)"]


def rising_edges(time, signal, threshold):
    return falling_edges(time, -signal, -threshold)


def delays(starts, ends, what):
    """Median time from each start to the first end after it, in ns."""
    index = np.searchsorted(ends, starts, side="right")
    kept = index < ends.size
    if np.count_nonzero(kept) < 3:
        raise MeasureError(f"too few edges to time {what}")
    values = (ends[index[kept]] - starts[kept]) * 1e9
    if np.any(values > 0.5e9 / FS):
        raise MeasureError(f"{what} is longer than half a clock period")
    return float(np.median(values))


def phase_timing(table, threshold):
    """The model's timing parameters, read on the phase lines of a transistor filter run."""
    time = column(table, "time")
    lines = {name: column(table, f"v({name})") for name in ("clk", "xdut.p1", "xdut.p1d", "xdut.p2", "xdut.p2d",
                                                           "valid")}
    up = {name: rising_edges(time, signal, threshold) for name, signal in lines.items()}
    down = {name: falling_edges(time, signal, threshold) for name, signal in lines.items()}
    return {
        "clock_delay_ns": (delays(up["clk"], down["xdut.p2"], "CLK to p2") +
                           delays(down["clk"], down["xdut.p1"], "CLK to p1")) / 2,
        "p1d_delay_ns": (delays(up["xdut.p1"], up["xdut.p1d"], "p1 to p1d rising") +
                         delays(down["xdut.p1"], down["xdut.p1d"], "p1 to p1d falling")) / 2,
        "p2d_delay_ns": delays(up["xdut.p2"], up["xdut.p2d"], "p2 to p2d rising"),
        "strobe_hold_ns": delays(down["xdut.p2"], down["valid"], "strobe hold"),
        "p2d_after_strobe_ns": delays(down["valid"], down["xdut.p2d"], "VALID to p2d"),
        "gap_ns": (delays(down["xdut.p2d"], up["xdut.p1"], "gap before p1") +
                   delays(down["xdut.p1d"], up["xdut.p2"], "gap before p2")) / 2,
    }
