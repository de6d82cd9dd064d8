"""Wake-up and sequencing figures from one record: pd falling, ready, two back-to-back conversions of one level."""

import numpy as np

from . import endpoint, waves

BAND = 0.44e-3


def edges_between(clock_edges, begin, end):
    """Rising clock edges after begin, up to and including end."""
    return int(np.count_nonzero((clock_edges > begin) & (clock_edges <= end)))


def last_outside(time, value, final, band, begin, end):
    """The last time in [begin, end] at which value lies outside final +/- band; begin if it never does.
    A value still outside the band at end is an error: it never settled."""
    window = (time >= begin) & (time <= end)
    outside = np.abs(value[window] - final) > band
    if not window.any():
        raise ValueError("the settling window holds no sample")
    if outside[-1]:
        raise ValueError("the value is still outside its band at the end of the window")
    return time[window][np.nonzero(outside)[0][-1]] if outside.any() else begin


def figures(record, threshold):
    clock_edges = waves.crossings(*record["clk"], threshold)
    pd_fall = waves.crossings(*record["pd"], threshold, rising=False)
    ready_rise = waves.crossings(*record["ready"], threshold)
    trk_fall = waves.crossings(*record["trk"], threshold, rising=False)
    trk_rise = waves.crossings(*record["trk"], threshold)
    if pd_fall.size != 1 or ready_rise.size != 1 or trk_fall.size < 2:
        raise ValueError(f"pd fell {pd_fall.size} times, ready rose {ready_rise.size} times, trk fell {trk_fall.size} times")
    pd_fall, ready_rise = pd_fall[0], ready_rise[0]
    # trk edges in power-down, such as the bench's start, belong to no conversion
    trk_fall, trk_rise = trk_fall[trk_fall > pd_fall], trk_rise[trk_rise > pd_fall]
    if trk_fall.size < 2:
        raise ValueError(f"trk fell {trk_fall.size} times after pd fell, expected two conversions")
    between = trk_rise[(trk_rise > trk_fall[0]) & (trk_rise < trk_fall[1])]
    if between.size != 1:
        raise ValueError(f"trk rose {between.size} times between the two sampling instants")
    codes, _ = endpoint.sampled_codes(record, threshold, 125e-9)
    if codes.size < 2:
        raise ValueError(f"{codes.size} conversions finished, expected two")
    ref_time, ref = record["ref"]
    final = waves.at(ref_time, ref, trk_fall[1])[0]
    settled = last_outside(ref_time, ref, final, BAND, pd_fall, trk_fall[0])
    return {
        "ready_clocks": edges_between(clock_edges, pd_fall, ready_rise),
        "ref_error_mv": abs(waves.at(ref_time, ref, ready_rise)[0] - final) * 1e3,
        "first_code_delta_lsb": abs(int(codes[0]) - int(codes[1])),
        "conversion_clocks": edges_between(clock_edges, trk_fall[0], trk_fall[1]),
        "track_clocks": edges_between(clock_edges, between[0], trk_fall[1]),
        "ref_settle_us": (settled - pd_fall) * 1e6,
        "first_code": int(codes[0]),
    }


def excursion(time, value, event, end, rest_span=100e-9):
    """Largest |value - rest| in (event, end], where rest is the mean of value over the rest_span before event.
    Both spans must hold samples."""
    before = (time >= event - rest_span) & (time <= event)
    after = (time > event) & (time <= end)
    if not before.any() or not after.any():
        raise ValueError(f"no samples around the event at {event:.4g} s")
    rest = float(np.mean(value[before]))
    return float(np.max(np.abs(value[after] - rest)))


def pin_figures(record, threshold):
    """Excursion of the VREF pin (mV) from its resting value at wake-up, from pd falling to ready rising, and at
    power-down entry, from pd rising to the end of the record."""
    pd_fall = waves.crossings(*record["pd"], threshold, rising=False)
    pd_rise = waves.crossings(*record["pd"], threshold)
    ready_rise = waves.crossings(*record["ready"], threshold)
    if pd_fall.size != 1 or pd_rise.size != 1 or ready_rise.size != 1 or not pd_fall[0] < ready_rise[0] < pd_rise[0]:
        raise ValueError(f"pd fell {pd_fall.size} and rose {pd_rise.size} times, ready rose {ready_rise.size} times, "
                         "expected one wake-up followed by one power-down entry")
    time, pin = record["vref"]
    return {
        "vref_wake_mv": excursion(time, pin, pd_fall[0], ready_rise[0]) * 1e3,
        "vref_entry_mv": excursion(time, pin, pd_rise[0], time[-1]) * 1e3,
    }
