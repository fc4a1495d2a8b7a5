"""Figures of the whole-circuit benches, from the samples that a deck writes with wrdata.

Run as a signoff post step: python3 scripts/measure.py BENCH [FILE], with the file in $SIGNOFF_DIR by default.
"""

import os
import sys
from pathlib import Path

import numpy as np

GAIN_MV_PER_FF = 16.0
MEASURE_DELAY = 4.5e-6
SETTLE_SAMPLES = 1
AFTER_DONE_SAMPLES = 2
REST_STEPS_FF = (0, 500)
LINEARITY_STEPS_FF = tuple(range(-80, 81, 20))
FUNCTION_STEPS_FF = (0, 80, -80)
CM_TOLERANCE_MV = 50.0
OUTPUT_TOLERANCE_MV = 32.0
RAMP_TOLERANCE = 1e-6


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no samples")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header {names}")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return dict(zip(names, rows.T))


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; there are {', '.join(table)}")
    return table[name]


def rising_edges(time, signal):
    """Times at which the signal crosses half of its swing upwards."""
    low, high = np.min(signal), np.max(signal)
    if high - low < 0.1:
        raise MeasureError("the clock never switches")
    above = signal > (low + high) / 2
    found = []
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
        found.append(t0 + (t1 - t0) * ((low + high) / 2 - v0) / (v1 - v0))
    return np.array(found)


def samples(table, delay=MEASURE_DELAY):
    """One record a phase 4, taken delay after its rise: every column at that time, by name."""
    time = column(table, "time")
    for name in ("v(outp)", "v(outn)", "v(vddd)", "v(xdut.vcm)"):
        column(table, name)
    instants = [edge + delay for edge in rising_edges(time, column(table, "v(ph4)")) if edge + delay <= time[-1]]
    if not instants:
        raise MeasureError("no phase 4 ends inside the run")
    found = []
    for index, instant in enumerate(instants):
        record = {name: float(np.interp(instant, time, values)) for name, values in table.items()}
        record["index"] = index
        record["out_mv"] = (record["v(outp)"] - record["v(outn)"]) * 1e3
        found.append(record)
    return found


def logic(record, name):
    """A logic-level node as 0 or 1, against half of the logic supply."""
    return int(record[name] > record["v(vddd)"] / 2)


def measured(records):
    """The records after the settling sample at the start of the run."""
    if len(records) <= SETTLE_SAMPLES:
        raise MeasureError("the run ends inside its settling sample")
    return records[SETTLE_SAMPLES:]


def runs(records, key):
    """(condition, record) for each run of records with one condition, the run's last record standing for it."""
    found = []
    for record in records:
        if found and found[-1][0] == key(record):
            found[-1] = (key(record), record)
        else:
            found.append((key(record), record))
    return found


def condition(record):
    return round(record["v(rest)"]), round(record["v(dc)"]), code_in(record), logic(record, "v(trim)")


def code_in(record):
    return sum(logic(record, f"v(code_in{bit})") << bit for bit in range(9) if f"v(code_in{bit})" in record)


def code_out(record):
    return sum(logic(record, f"v(code_out{bit})") << bit for bit in range(9))


def signed_code(code):
    """Trim in units of 5 fF of C+ - C-: positive when the INP array is driven in antiphase."""
    magnitude = code & 0xFF
    return -magnitude if code & 0x100 else magnitude


def gain_steps(records):
    """{rest: (output at +80 fF, output at -80 fF)} in mV, at each rest difference of the plan."""
    steps = {}
    for (rest, dc, _, _), record in runs(measured(records), condition):
        steps.setdefault(rest, {})[dc] = record["out_mv"]
    found = {}
    for rest in REST_STEPS_FF:
        by_step = steps.get(rest, {})
        missing = [dc for dc in (80, -80) if dc not in by_step]
        if missing:
            raise MeasureError(f"no sample at rest {rest} fF with {', '.join(f'{dc:+d}' for dc in missing)} fF")
        found[rest] = (by_step[80], by_step[-80])
    return found


def gain(records):
    """mV/fF at each rest difference of the plan, from its +80 and -80 fF samples."""
    return [(rest, (plus - minus) / 160.0) for rest, (plus, minus) in gain_steps(records).items()]


def offset_at_rest_0(records):
    """The circuit's own offset at rest 0 and code 0, in fF at 16 mV/fF: the mean of the +80 and -80 fF outputs."""
    plus, minus = gain_steps(records)[0]
    return (plus + minus) / 2 / GAIN_MV_PER_FF


def nonlinearity(records):
    """Largest deviation from the least-squares line over the nine points, in % of the fitted span."""
    points = {dc: record["out_mv"] for (rest, dc, _, _), record in runs(measured(records), condition) if rest == 0}
    missing = [dc for dc in LINEARITY_STEPS_FF if dc not in points]
    if missing:
        raise MeasureError(f"no sample at rest 0 for {', '.join(f'{dc:+d}' for dc in missing)} fF")
    steps = np.array(LINEARITY_STEPS_FF, dtype=float)
    outputs = np.array([points[dc] for dc in LINEARITY_STEPS_FF])
    slope, intercept = np.polyfit(steps, outputs, 1)
    fitted = slope * steps + intercept
    span = abs(fitted[-1] - fitted[0])
    if span == 0:
        raise MeasureError("the fitted line is flat")
    return float(np.max(np.abs(outputs - fitted)) / span * 100), len(steps)


def done_index(records):
    for record in records:
        if logic(record, "v(done)"):
            return record["index"]
    raise MeasureError("DONE never rose")


def offsets(records):
    """Offset before trim (code 0, TRIM low, before the search) and in the samples after DONE, in fF at 16 mV/fF."""
    first = done_index(records)
    before = [record for record in measured(records)
              if record["index"] < first and code_in(record) == 0 and not logic(record, "v(trim)")
              and round(record["v(dc)"]) == 0]
    after = [record for record in records if record["index"] >= first][:AFTER_DONE_SAMPLES]
    if not before:
        raise MeasureError("no sample at code 0 with TRIM low before the search")
    if len(after) < AFTER_DONE_SAMPLES:
        raise MeasureError("the run ends too soon after DONE")
    return before[-1]["out_mv"] / GAIN_MV_PER_FF, [record["out_mv"] / GAIN_MV_PER_FF for record in after], after


def step_errors(records):
    """After DONE, the deviation of the 0, +80 and -80 fF samples from 16 mV/fF, in fF, in that order."""
    first = done_index(records)
    later = [record for record in records if record["index"] > first and not logic(record, "v(trim)")]
    found = {dc: record["out_mv"] / GAIN_MV_PER_FF - dc for (_, dc, _, _), record in runs(later, condition)}
    missing = [dc for dc in FUNCTION_STEPS_FF if dc not in found]
    if missing:
        raise MeasureError(f"no sample after DONE at {', '.join(f'{dc:+d}' for dc in missing)} fF")
    return [(dc, found[dc]) for dc in FUNCTION_STEPS_FF]


def settle_time(records, time_zero=0.0):
    """Time of the first phase-4 sample from which every later one lies within tolerance of the last."""
    last = records[-1]
    vcm = [record["v(xdut.vcm)"] for record in records]
    inside = [abs(record["out_mv"] - last["out_mv"]) <= OUTPUT_TOLERANCE_MV
              and abs((record["v(outp)"] + record["v(outn)"]) / 2 - level) * 1e3 <= CM_TOLERANCE_MV
              for record, level in zip(records, vcm)]
    if not inside[-1] or len(records) < 3 or not inside[-2]:
        raise MeasureError("the output is still moving at the end of the run")
    first = len(inside) - 1
    while first > 0 and inside[first - 1]:
        first -= 1
    return (records[first]["time"] - time_zero) * 1e6


def ramp_end(table):
    """Time at which VDD first comes within RAMP_TOLERANCE of its value at the end of the run."""
    time, vdd = column(table, "time"), column(table, "v(vdd)")
    final = vdd[-1]
    if final <= 0:
        raise MeasureError("VDD never rises")
    reached = np.nonzero(np.abs(vdd - final) <= RAMP_TOLERANCE * final)[0]
    if np.any(np.abs(vdd[reached[0]:] - final) > RAMP_TOLERANCE * final):
        raise MeasureError("VDD moves again after it reaches its final value")
    return float(time[reached[0]])


def settle_after_ramp(records, table):
    """Settling time counted from the end of the supply ramp, from the phase-4 samples after it."""
    start = ramp_end(table)
    after = [record for record in records if record["time"] >= start]
    if len(after) < 3:
        raise MeasureError("the run ends too soon after the supply ramp")
    return start, settle_time(after, start)


def cm_error_mv(record):
    return abs((record["v(outp)"] + record["v(outn)"]) / 2 - record["v(xdut.vcm)"]) * 1e3


def report(bench, records, table=None):
    """The lines 'name = value' that signoff reads; the slow-ramp bench also needs the whole table."""
    lines = []
    if bench not in ("powerup", "powerup_ramp"):
        lines.append(f"cm_error_mv = {cm_error_mv(measured(records)[0]):.4g}")
    if bench == "gain":
        for rest, value in gain(records):
            lines.append(f"gain_mv_per_ff = {value:.6g}")
            lines.append(f"gain_rest_ff = {rest}")
        lines.append(f"offset_ff = {offset_at_rest_0(records):.4g}")
    elif bench == "linearity":
        value, count = nonlinearity(records)
        lines += [f"nonlinearity_pct_fso = {value:.5g}", f"linearity_points = {count}"]
    elif bench == "trim":
        before, after, used = offsets(records)
        code = code_out(used[0])
        lines += [f"offset_before_ff = {before:.5g}",
                  f"offset_after_ff = {max(abs(value) for value in after):.5g}",
                  *(f"offset_after_signed_ff = {value:.5g}" for value in after),
                  f"trim_code = {code}", f"trim_code_signed = {signed_code(code)}",
                  f"done_sample = {used[0]['index']}"]
    elif bench == "function":
        errors = step_errors(records)
        lines.append(f"error_ff = {max(abs(error) for _, error in errors):.5g}")
        lines += [f"error_at_{'m' if dc < 0 else ''}{abs(dc)}_ff = {error:.5g}" for dc, error in errors]
        lines.append(f"trim_code = {code_out(records[done_index(records)])}")
    elif bench == "powerup":
        lines.append(f"settle_us = {settle_time(records):.5g}")
        lines.append(f"cm_error_mv = {cm_error_mv(records[-1]):.4g}")
    elif bench == "powerup_ramp":
        if table is None:
            raise MeasureError("the slow-ramp figures need the whole table")
        start, settle = settle_after_ramp(records, table)
        lines.append(f"ramp_end_us = {start * 1e6:.5g}")
        lines.append(f"settle_after_ramp_us = {settle:.5g}")
        lines.append(f"cm_error_mv = {cm_error_mv(records[-1]):.4g}")
    else:
        raise MeasureError(f"no figures are defined for bench {bench}")
    return lines


def main(arguments):
    if not arguments or len(arguments) > 2:
        print("usage: measure.py BENCH [FILE]", file=sys.stderr)
        return 2
    bench = arguments[0]
    path = Path(arguments[1]) if len(arguments) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "samples.txt"
    try:
        table = read_table(path)
        records = samples(table)
        lines = report(bench, records, table)
    except (MeasureError, KeyError) as error:
        print(f"error: measure {bench}: {error}")
        return 1
    print("\n".join(lines))
    with open(path.with_name("figures.txt"), "w") as stream:
        stream.write("\n".join(lines) + "\n")
        for record in records:
            stream.write(f"sample {record['index']} t_us={record['time'] * 1e6:.2f} out_mv={record['out_mv']:.3f}"
                         f" dc={record['v(dc)']:.1f} rest={record['v(rest)']:.1f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
