#!/usr/bin/env python3
"""Start-up, hold and carrier of a burst, from an ngspice raw file."""

import argparse
import os
import sys

import numpy as np

from vstress import StressError, read_raw, voltage_lookup

THRESHOLD_VPP = 0.2
GATE_ON = 0.3  # the tail conducts its burst current only above this gate voltage
RISE = 0.001  # storage counts as risen this far above its preset
STEP_WINDOW = 10  # carrier periods in each window of the step count


class BurstError(Exception):
    pass


def rising_crossings(time, wave, level):
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def closure_time(time, gate):
    """First rise of the tail's gate through half its final (burst) value."""
    final = np.max(gate)
    if final < GATE_ON:
        return None, final
    # the settled value is the level the gate holds longest in its top half
    grid = np.linspace(time[0], time[-1], 200001)
    resampled = np.interp(grid, time, gate)
    settled = np.median(resampled[resampled > 0.5 * final])
    crossings = rising_crossings(time, gate, 0.5 * settled)
    if crossings.size == 0:
        raise BurstError("the tail's gate never crosses half its final value")
    return crossings[0], settled


def carrier_period(time, difference, after):
    crossings = rising_crossings(time, difference, 0.0)
    crossings = crossings[crossings > after]
    if crossings.size < 12:
        return None
    # the cycles of largest swing, away from the seed and the tail-off
    grid_peak = time[np.argmax(np.abs(difference) * (time > after))]
    near = crossings[np.argsort(np.abs(crossings - grid_peak))[:41]]
    near = np.sort(near)
    return (near[-1] - near[0]) / (near.size - 1)


def steps_per_cycle(time, begin, end, period):
    """Fewest time points per carrier period in any window of STEP_WINDOW periods from begin to end."""
    span = STEP_WINDOW * period
    if end - begin <= span:
        count = np.count_nonzero((time > begin) & (time <= end))
        return count * period / (end - begin)
    starts = np.append(np.arange(begin, end - span, span), end - span)
    counts = [np.count_nonzero((time > start) & (time <= start + span)) for start in starts]
    return min(counts) / STEP_WINDOW


def measure(time, outp, outn, gate, vst=None, preset=None, threshold=THRESHOLD_VPP):
    if time.size < 3 or np.any(np.diff(time) < 0):
        raise BurstError("time is not increasing")
    t_close, settled = closure_time(time, gate)
    if t_close is None:
        return {"gate_max": settled}
    difference = outp - outn
    period = carrier_period(time, difference, t_close)
    result = {"t_close": t_close, "gate_final": settled}
    if vst is not None:
        before = max(time[0], t_close - 1e-12)
        result["vst_fire"] = float(np.interp(before, time, vst))
    if preset is not None and vst is not None:
        risen = np.nonzero(vst > preset + RISE)[0]
        result["fired"] = 0
        if risen.size:
            result["t_risen"] = time[risen[0]]
    if period is None:
        return result
    result["f_carrier"] = 1.0 / period

    # one carrier period per window, from closure on, judged on an even grid and on the samples themselves
    edges = np.arange(t_close, time[-1], period)
    count = edges.size - 1
    if count < 1:
        return result
    grid = np.linspace(edges[0], edges[-1], count * 64 + 1)
    wave = np.interp(grid, time, difference)
    rows = np.lib.stride_tricks.sliding_window_view(wave, 65)[::64]
    peak = rows.max(axis=1)
    trough = rows.min(axis=1)
    begin = np.searchsorted(time, edges[:-1], side="right")
    stop = np.searchsorted(time, edges[1:], side="left")
    for k in np.nonzero(stop > begin)[0]:
        inside = difference[begin[k]:stop[k]]
        peak[k] = max(peak[k], inside.max())
        trough[k] = min(trough[k], inside.min())
    swings = peak - trough
    above = np.nonzero(swings >= threshold)[0]
    if above.size == 0:
        return result
    first = above[0]
    result["t_start"] = edges[first + 1] - t_close
    below = np.nonzero(swings[first:] < threshold)[0]
    end = edges[first + below[0]] if below.size else edges[-1]
    result["t_hold"] = end - edges[first + 1]
    result["held_to_end"] = below.size == 0
    result["steps_per_cycle"] = steps_per_cycle(time, t_close, end, period)
    if "t_risen" in result and result["t_risen"] < t_close:
        result["fired"] = 1
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    directory = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--raw", default=os.path.join(directory, "burst.raw"))
    parser.add_argument("--outp", default="outp")
    parser.add_argument("--outn", default="outn")
    parser.add_argument("--gate", required=True)
    parser.add_argument("--vst")
    parser.add_argument("--preset", help="a column holding storage's preset; fired is printed when given")
    args = parser.parse_args(argv)
    if args.preset and not args.vst:
        parser.error("--preset needs --vst")

    try:
        names, values = read_raw(args.raw)
        lookup = voltage_lookup(names)
        wanted = ["time", args.outp, args.outn, args.gate] + [n for n in (args.vst, args.preset) if n]
        missing = [n for n in wanted if n.lower() not in lookup]
        if missing:
            raise BurstError(f"not in the raw file: {', '.join(missing)}")
        column = lambda name: values[:, lookup[name.lower()]]
        result = measure(column("time"), column(args.outp), column(args.outn), column(args.gate),
                         column(args.vst) if args.vst else None,
                         column(args.preset) if args.preset else None)
    except (StressError, BurstError) as error:
        print(f"burstmeas: {error}", file=sys.stderr)
        return 2

    if args.preset:
        print(f"fired = {result.get('fired', 0)}")
    if "t_close" not in result:
        print(f"the tail's gate reaches only {result['gate_max']:.3f} V, below {GATE_ON} V: no burst to measure")
        return 0
    print(f"closure at {result['t_close'] * 1e9:.3f} ns, tail gate settles at {result['gate_final']:.4f} V")
    if "vst_fire" in result:
        print(f"vst_fire = {result['vst_fire']:.4f}")
    if "f_carrier" not in result:
        print("no carrier after closure: t_start and f_carrier not measured")
        print("t_hold = 0")
        return 0
    print(f"f_carrier = {result['f_carrier'] * 1e-9:.4f}")
    if "t_start" not in result:
        print(f"the carrier never reaches {THRESHOLD_VPP * 1e3:.0f} mVpp: t_start not measured")
        print("t_hold = 0")
        return 0
    print(f"t_start = {result['t_start'] * 1e9:.3f}")
    print(f"t_hold = {result['t_hold'] * 1e9:.3f}")
    print(f"steps_per_cycle = {result['steps_per_cycle']:.1f}")
    if result["held_to_end"]:
        print("the carrier was still above the threshold when the record ended")
    return 0


if __name__ == "__main__":
    sys.exit(main())
