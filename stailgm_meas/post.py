"""Post-processing front ends: python3 -m stailgm_meas.post BENCH [options].

Reads the bench's wrdata files in $SIGNOFF_DIR (default: the current folder) and prints `name = number`.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import config
from .column import (cell_fits, check_vectors, column_linearity, crosstalk, dot_fit, dot_reads, dot_vectors,
                     full_scale_ratio, ystep)
from .measure import (MeasurementError, calibration_interval, clk_rises, grid_error, junction_forward, linearity,
                      lowest_after_enable_pct, plane_fit, positive_loop_margin, read_raw, read_wrdata,
                      ready_delay_ns, rising_crossing, ready_error_pct, rewake_figures, rewake_sequences,
                      steer_law, supply_figures, temperature_coefficient, thd_dbc, value_at, wake_ns,
                      worst_phase_margin, worst_wake)


def _positive_full_scale(fs):
    # the port definition: I(OUTP) - I(OUTN) is positive at X = Y = +200 mV; an inverted macro is no pass
    if fs <= 0:
        raise MeasurementError(f"full scale {fs:.4g} is not positive: the output is inverted")


def multiply(folder, args):
    data = read_wrdata(folder / config.MULTIPLY_FILE, config.MULTIPLY_COLUMNS)
    result = grid_error(*(data[name] for name in config.MULTIPLY_COLUMNS))
    _positive_full_scale(result["fs"])
    return [(name, result[name]) for name in ("error_pct_fs", "fs", "gain_k")]


def linearity_bench(folder, args):
    data = read_wrdata(folder / config.LINEARITY_FILE, config.LINEARITY_COLUMNS)
    result = linearity(*(data[name] for name in config.LINEARITY_COLUMNS))
    _positive_full_scale(result["fs"])
    return [(name, result[name]) for name in ("dev_pct_fs", "fs")]


def _levels(folder, pattern):
    paths = sorted(folder.glob(pattern))
    if not paths:
        raise MeasurementError(f"no {pattern} in {folder}")
    parts = [read_wrdata(path, config.PLANE_COLUMNS) for path in paths]
    return (np.concatenate([part[name] for part in parts]) for name in config.PLANE_COLUMNS)


def plane(folder, args):
    result = plane_fit(*_levels(folder, config.PLANE_GLOB))
    _positive_full_scale(result["fs"])
    _positive_full_scale(result["product_fs"])
    return [(name, result[name]) for name in ("plane_pct_fs", "y_law_pct", "fs", "product_fs", "gain_k")]


def steer(folder, args):
    result = steer_law(*_levels(folder, config.STEER_GLOB))
    if result["slope_top"] <= 0:
        raise MeasurementError(f"X slope {result['slope_top']:.4g} at the top Y level is not positive: the "
                               "output is inverted")
    return [(name, result[name]) for name in ("steer_law_pct", "slope_top")]


def thd(folder, args):
    data = read_wrdata(folder / config.THD_FILE, config.THD_COLUMNS)
    time, out = (data[name] for name in config.THD_COLUMNS)
    return [("thd_dbc", thd_dbc(time, out, args.f0, args.periods, harmonics=args.harmonics))]


def wakeup(folder, args):
    fs_path = folder / config.WAKEUP_FS_FILE
    if args.fs_on is not None:
        if fs_path.exists():
            raise MeasurementError(f"on-state full scale given twice: --fs-on and {fs_path}")
        fs_on = args.fs_on
    else:
        values = read_wrdata(fs_path, [config.WAKEUP_FS_COLUMN])[config.WAKEUP_FS_COLUMN]
        if values.size != 1:
            raise MeasurementError(f"{fs_path}: {values.size} rows, expected one value of "
                                   f"{config.WAKEUP_FS_COLUMN}")
        fs_on = float(values[0])
    phases = args.phases or range(1, len(config.WAKEUP_FILES) + 1)
    records = []
    for phase in phases:
        name = config.WAKEUP_FILES[phase - 1]
        data = read_wrdata(folder / name, config.WAKEUP_COLUMNS)
        records.append((name, *(data[column] for column in config.WAKEUP_COLUMNS)))
    worst = worst_wake(records, fs_on)
    figures = [(name, worst[name]) for name in ("t_wake_ns", "ready_delay_ns", "ready_error_pct", "clamped_peak_pct")]
    return (figures + _supply(folder, [config.WAKEUP_SUPPLY_FILES[phase - 1] for phase in phases])
            + _sequence(folder, [config.WAKEUP_SEQ_FILES[phase - 1] for phase in phases]))


def _supply(folder, names):
    """The worst of each supply figure over the wake records named."""
    worst = {}
    for name in names:
        data = read_wrdata(folder / name, config.WAKEUP_SUPPLY_COLUMNS)
        logic_level = float(np.max(data["en"])) / 2
        try:
            figures = supply_figures(data["time"], data["en"], data["ready"], data["ivdd"], data["fast"],
                                     logic_level)
        except MeasurementError as err:
            raise MeasurementError(f"{name}: {err}") from None
        worst = {key: max(value, worst.get(key, -math.inf)) for key, value in figures.items()}
    return list(worst.items())


def _sequence(folder, names):
    """Over the wake records named: the most CLK rises from EN to READY, and VDD_OK's lowest level after EN."""
    most, lowest = -math.inf, math.inf
    for name in names:
        data = read_wrdata(folder / name, config.WAKEUP_SEQ_COLUMNS)
        try:
            most = max(most, clk_rises(data["time"], data["en"], data["clk"], data["ready"]))
            lowest = min(lowest, lowest_after_enable_pct(data["time"], data["en"], data["vdd_ok"]))
        except MeasurementError as err:
            raise MeasurementError(f"{name}: {err}") from None
    return [("clk_rises", float(most)), ("vdd_ok_min_pct", lowest)]


def rewake(folder, args):
    """The re-wakes of one record: the worst wake-up and READY error over them, and each one's."""
    fs_on = _fs_on_file(folder)
    data = read_wrdata(folder / config.REWAKE_FILE, config.REWAKE_COLUMNS)
    wakes = rewake_figures(data["time"], data["en"], data["ready"], data["out"], fs_on)
    figures = [("t_wake_ns", max(w for _, w, _ in wakes)), ("ready_error_pct", max(e for _, _, e in wakes))]
    for k, (sleep, wake, error) in enumerate(wakes, start=1):
        figures += [(f"sleep_{k}_ns", sleep), (f"t_wake_{k}_ns", wake), (f"ready_error_{k}_pct", error)]
    sequence = read_wrdata(folder / config.REWAKE_SEQ_FILE, config.WAKEUP_SEQ_COLUMNS)
    counts = rewake_sequences(*(sequence[name] for name in config.WAKEUP_SEQ_COLUMNS))
    return figures + [("clk_rises", float(max(rises for rises, _ in counts))),
                      ("vdd_ok_min_pct", min(lowest for _, lowest in counts))]


def column_rewake(folder, args):
    """The column's re-wakes: the worst wake-up and READY error over the taps (each against its own cell's
    on-state output) and the buses (against the column's)."""
    fs_path = folder / config.COLUMN_REWAKE_FS_FILE
    fs_data = read_wrdata(fs_path, config.COLUMN_WAKEUP_FS_COLUMNS)
    if any(fs_data[name].size != 1 for name in config.COLUMN_WAKEUP_FS_COLUMNS):
        raise MeasurementError(f"{fs_path}: expected one row of on-state outputs")
    data = read_wrdata(folder / config.COLUMN_REWAKE_FILE, config.COLUMN_WAKEUP_COLUMNS)
    worst_wake_ns, worst_error, worst_output = -math.inf, -math.inf, 0
    for k, (name, fs_name) in enumerate(zip(config.COLUMN_WAKEUP_TAPS + ("bus",), config.COLUMN_WAKEUP_FS_COLUMNS)):
        fs_on = float(fs_data[fs_name][0])
        _positive_full_scale(fs_on)
        try:
            wakes = rewake_figures(data["time"], data["en"], data["ready"], data[name], fs_on)
        except MeasurementError as err:
            raise MeasurementError(f"{name}: {err}") from None
        for _, wake, error in wakes:
            if wake > worst_wake_ns:
                worst_wake_ns, worst_output = wake, k + 1
            worst_error = max(worst_error, error)
    return [("t_wake_ns", worst_wake_ns), ("worst_output", float(worst_output)), ("ready_error_pct", worst_error)]


def supply_ramp(folder, args):
    """READY over a supply ramp: the output's largest error from READY's rise, and when READY rose (VDD then)."""
    fs_on = _fs_on_file(folder)
    data = read_wrdata(folder / config.SUPPLY_RAMP_FILE, config.SUPPLY_RAMP_COLUMNS)
    t, ready, out, vdd = (data[name] for name in ("time", "ready", "out", "vdd"))
    t_ready = rising_crossing(t, ready)
    return [("ready_error_pct", ready_error_pct(t, ready, out, fs_on)), ("t_ready_us", t_ready * 1e6),
            ("vdd_at_ready", float(np.interp(t_ready, t, vdd)))]


def _fs_on_file(folder):
    fs_path = folder / config.WAKEUP_FS_FILE
    values = read_wrdata(fs_path, [config.WAKEUP_FS_COLUMN])[config.WAKEUP_FS_COLUMN]
    if values.size != 1:
        raise MeasurementError(f"{fs_path}: {values.size} rows, expected one value of {config.WAKEUP_FS_COLUMN}")
    return float(values[0])


def column_wakeup(folder, args):
    """Worst wake over the column's taps, each against its own cell's on-state output, and the buses."""
    fs_path = folder / config.COLUMN_WAKEUP_FS_FILE
    fs_data = read_wrdata(fs_path, config.COLUMN_WAKEUP_FS_COLUMNS)
    if any(fs_data[name].size != 1 for name in config.COLUMN_WAKEUP_FS_COLUMNS):
        raise MeasurementError(f"{fs_path}: expected one row of on-state outputs")
    data = read_wrdata(folder / config.COLUMN_WAKEUP_FILE, config.COLUMN_WAKEUP_COLUMNS)
    t, en, ready = data["time"], data["en"], data["ready"]
    outputs = list(zip(config.COLUMN_WAKEUP_TAPS + ("bus",), config.COLUMN_WAKEUP_FS_COLUMNS))
    figures = []
    for name, fs_name in outputs:
        fs_on = float(fs_data[fs_name][0])
        _positive_full_scale(fs_on)
        try:
            figures.append((name, wake_ns(t, en, data[name], fs_on), ready_error_pct(t, ready, data[name], fs_on)))
        except MeasurementError as err:
            raise MeasurementError(f"{name}: {err}") from None
    worst = max(range(len(figures)), key=lambda i: figures[i][1])
    result = [("t_wake_ns", figures[worst][1]),
              ("worst_output", float(worst + 1)),  # 1..8 a cell's tap, 9 the buses
              ("ready_delay_ns", ready_delay_ns(t, en, ready)),
              ("ready_error_pct", max(figure[2] for figure in figures))]
    result += [(f"t_wake_{name}_ns", wake) for name, wake, _ in figures]
    return (result + _supply(folder, [config.COLUMN_WAKEUP_SUPPLY_FILE])
            + _sequence(folder, [config.COLUMN_WAKEUP_SEQ_FILE]))


def logic_off(folder, args):
    """The largest forward junction of the logic-off record (mV); the node is printed to stderr."""
    vectors = read_raw(folder / config.LOGIC_OFF_RAW)
    fwd, where = junction_forward(vectors, config.LOGIC_OFF_PREFIX, config.LOGIC_OFF_VDD,
                                  config.LOGIC_OFF_VDD_LOGIC, config.LOGIC_OFF_LOGIC_PREFIXES,
                                  config.LOGIC_OFF_WELL_PAIRS)
    print(f"largest forward bias: {where}, {fwd * 1e3:.4g} mV", file=sys.stderr)
    return [("fwd_mv", fwd * 1e3)]


def _loop_record(path):
    data = read_wrdata(path, [config.STABILITY_FREQ_COLUMN], [config.STABILITY_GAIN_COLUMN])
    return data[config.STABILITY_FREQ_COLUMN], data[config.STABILITY_GAIN_COLUMN]


def stability(folder, args):
    paths = sorted(folder.glob(config.STABILITY_GLOB))
    if not paths:
        raise MeasurementError(f"no {config.STABILITY_GLOB} in {folder}")
    loops = [(path.name, *_loop_record(path)) for path in paths]
    figures = [("phase_margin_deg", worst_phase_margin(loops))]
    if args.bias_loop:
        # the beta multiplier: positive feedback, stable while |T| < 1 (no unity crossing, so no phase margin)
        path = folder / config.BIAS_LOOP_FILE
        try:
            margin = positive_loop_margin(*_loop_record(path))
        except MeasurementError as err:
            raise MeasurementError(f"{path.name}: {err}") from None
        figures += [("bias_loop_gain", margin["dc_gain"]), ("bias_loop_peak_gain", margin["peak_gain"]),
                    ("bias_loop_gain_margin_db", margin["gain_margin_db"])]
    return figures


def _supply_tag(vdd):
    return f"{vdd:g}".replace(".", "v")


def fs_temp(folder, args):
    """Full scale over temperature at each supply: its coefficient (%/C of full scale at 27 C), the steepest slope
    between neighbouring temperatures, the drift a calibration allows, the supply coefficient, and the
    coefficients of the reference current and of the reference devices' transconductance factors."""
    data = read_wrdata(folder / config.FS_TEMP_FILE, config.FS_TEMP_COLUMNS)
    for fs in data["fs"]:
        _positive_full_scale(fs)
    supplies = sorted({round(float(v), 4) for v in data["vdd"]})
    rows = {vdd: np.abs(data["vdd"] - vdd) <= config.VDD_TOL for vdd in supplies}
    if config.FS_TEMP_REF_VDD not in supplies or len(supplies) < 2:
        raise MeasurementError(f"supplies {supplies}: need {config.FS_TEMP_REF_VDD} V and at least one other")
    fits = {vdd: temperature_coefficient(data["temp"][rows[vdd]], data["fs"][rows[vdd]]) for vdd in supplies}
    ref = fits[config.FS_TEMP_REF_VDD]
    steepest = max((fit["steepest_pct"] for fit in fits.values()), key=abs)
    figures = [("fs_tc_pct_per_c", ref["coefficient_pct"]), ("fs_tc_steepest_pct_per_c", steepest),
               ("calibration_interval_c", calibration_interval(steepest)), ("fs_ref_ua", ref["at_ref"] * 1e6)]
    figures += [(f"fs_tc_{_supply_tag(vdd)}_pct_per_c", fit["coefficient_pct"]) for vdd, fit in fits.items()
                if vdd != config.FS_TEMP_REF_VDD]
    # the supply coefficient at each temperature, over the reference supply's full scale there
    low, high = supplies[0], supplies[-1]
    per_volt = []
    for temp in sorted({float(t) for t in data["temp"]}):
        at = {vdd: value_at(data["temp"][rows[vdd]], data["fs"][rows[vdd]], temp, what="temperature")
              for vdd in (low, config.FS_TEMP_REF_VDD, high)}
        per_volt.append((temp, (at[high] - at[low]) / (high - low) / at[config.FS_TEMP_REF_VDD] * 100))
    figures += [("fs_supply_pct_per_v", next(v for t, v in per_volt if t == config.FS_TEMP_REF_C)),
                ("fs_supply_worst_pct_per_v", max((v for _, v in per_volt), key=abs))]
    at_ref = rows[config.FS_TEMP_REF_VDD]
    temps = data["temp"][at_ref]
    figures += [("iref_tc_pct_per_c", temperature_coefficient(temps, data["iref"][at_ref])["coefficient_pct"]),
                ("beta_tc_pct_per_c", temperature_coefficient(
                    temps, np.sqrt(data["beta_n"][at_ref] * data["beta_p"][at_ref]))["coefficient_pct"])]
    for vdd in supplies:
        for temp, fs in sorted(zip(data["temp"][rows[vdd]], data["fs"][rows[vdd]])):
            figures.append((f"fs_{temp:g}c_{_supply_tag(vdd)}_ua", fs * 1e6))
    return figures


def _no_stepping(folder):
    # a column point that fell back to gmin or source stepping costs about ten times a converged one (C12)
    log = folder / "run.log"
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            if "gmin stepping" in line or "source stepping" in line:
                raise MeasurementError(f"{log}: '{line.strip()}': an operating point fell back to stepping")


def column_linearity_bench(folder, args):
    _no_stepping(folder)
    data = read_wrdata(folder / config.COLUMN_LINEARITY_FILE, config.COLUMN_LINEARITY_COLUMNS)
    taps = [data[f"tap{i}"] for i in range(1, config.COLUMN_CELLS + 1)]
    result = column_linearity(data["x"], data["bus"], taps)
    return ([(name, result[name]) for name in ("dev_pct_fs", "worst_tap", "bus_dev_pct_col_fs", "col_fs",
                                               "fs_min", "fs_max")]
            + [(f"dev{i}_pct_fs", dev) for i, dev in enumerate(result["devs"], 1)])


def column_dot(folder, args):
    _no_stepping(folder)
    data = read_wrdata(folder / config.COLUMN_DOT_FILE, config.COLUMN_DOT_COLUMNS)
    cells = range(1, config.COLUMN_CELLS + 1)
    _, want_x, want_y = dot_vectors(random_count=args.random)
    end, early = dot_reads(data["time"], {name: data[name] for name in config.COLUMN_DOT_COLUMNS[1:]},
                           want_x.shape[0])
    x = np.column_stack([end[f"x{i}"] for i in cells])
    y = np.column_stack([end[f"y{i}"] for i in cells])
    check_vectors(x, y, want_x, want_y)
    fits = cell_fits(x, y, [end[f"tap{i}"] for i in cells])
    # the bus's full scale is expected to be its cells' sum, each from its own tap
    cells_fs = float(np.sum(fits["product_fs"]))
    result = dot_fit(x, y, end["bus"], expected_fs=cells_fs)
    fs_ratio = full_scale_ratio(result["col_fs"], fits["product_fs"])
    # settling: the hold's end against its earlier read, the bus on the column's full scale, taps on their own
    bus_settle = float(np.max(np.abs(end["bus"] - early["bus"])) / result["col_fs"] * 100)
    top = int(np.argmax(np.sum(x * y, axis=1)))
    tap_settle = max(float(np.max(np.abs(end[f"tap{i}"] - early[f"tap{i}"])) / end[f"tap{i}"][top] * 100)
                     for i in cells)
    return ([(name, result[name]) for name in ("error_pct_col_fs", "worst_vector", "col_fs", "gain_k")]
            + [("cells_fs", cells_fs), ("column_fs_ratio", fs_ratio)]
            + [("settle_pct_col_fs", bus_settle), ("settle_tap_pct_fs", tap_settle)]
            + [(name, fits[name]) for name in ("gain_spread_pct", "xfeed_worst_pct", "yfeed_worst_pct")]
            + [(f"k{i}", k) for i, k in zip(cells, fits["gains"])]
            + [(f"xfeed{i}_pct", v) for i, v in zip(cells, fits["xfeed_pct"])]
            + [(f"yfeed{i}_pct", v) for i, v in zip(cells, fits["yfeed_pct"])])


def column_crosstalk(folder, args):
    _no_stepping(folder)
    cells = read_wrdata(folder / config.COLUMN_CROSSTALK_CELLS_FILE, config.COLUMN_CROSSTALK_CELLS_COLUMNS)
    victim, aggressor = (int(round(float(cells[name][0]))) for name in config.COLUMN_CROSSTALK_CELLS_COLUMNS)
    if not (1 <= victim <= config.COLUMN_CELLS and 1 <= aggressor <= config.COLUMN_CELLS) or victim == aggressor:
        raise MeasurementError(f"victim {victim} and aggressor {aggressor}: need two cells of 1..{config.COLUMN_CELLS}")
    data = read_wrdata(folder / config.COLUMN_CROSSTALK_FILE, config.COLUMN_CROSSTALK_COLUMNS)
    result = crosstalk(data["time"], data["xa"], data["ya"], data[f"tap{victim}"])
    return [(name, result[name]) for name in ("crosstalk_pct_fs", "x_step_pct_fs", "y_step_pct_fs")]


def column_ystep(folder, args):
    _no_stepping(folder)
    data = read_wrdata(folder / config.COLUMN_YSTEP_FILE, config.COLUMN_YSTEP_COLUMNS)
    taps = [data[f"tap{i}"] for i in range(1, config.COLUMN_CELLS + 1)]
    result = ystep(data["time"], data["y"], data["bus"], taps)
    figures = [("col_fs_ua", result["col_fs"] * 1e6), ("settle_1pct_ns", result["settle_ns"])]
    for read, bus_error, tap_error, tap in zip(config.YSTEP_READS, result["bus_errors"], result["tap_errors"],
                                               result["worst_taps"]):
        ns = f"{read * 1e9:g}ns"
        figures += [(f"bus_{ns}_pct_col_fs", bus_error), (f"tap_{ns}_pct_fs", tap_error),
                    (f"tap_{ns}_worst", float(tap))]
    return figures


BENCHES = {
    "multiply": multiply,
    "linearity": linearity_bench,
    "plane": plane,
    "steer": steer,
    "thd": thd,
    "wakeup": wakeup,
    "rewake": rewake,
    "column_rewake": column_rewake,
    "column_wakeup": column_wakeup,
    "stability": stability,
    "fs_temp": fs_temp,
    "logic_off": logic_off,
    "supply_ramp": supply_ramp,
    "column_linearity": column_linearity_bench,
    "column_dot": column_dot,
    "column_crosstalk": column_crosstalk,
    "column_ystep": column_ystep,
}


def parse_args(argv):
    parser = argparse.ArgumentParser(prog="python3 -m stailgm_meas.post")
    benches = parser.add_subparsers(dest="bench", required=True)
    for name in BENCHES:
        bench = benches.add_parser(name)
        if name == "thd":
            bench.add_argument("--f0", type=float, required=True, help="fundamental, Hz")
            bench.add_argument("--periods", type=int, required=True,
                               help=f"whole periods at the end of the record (at least {config.THD_MIN_PERIODS})")
            bench.add_argument("--harmonics", type=int, default=config.THD_HARMONICS)
        if name == "wakeup":
            bench.add_argument("--fs-on", type=float,
                               help=f"on-state full scale, instead of {config.WAKEUP_FS_FILE}")
            bench.add_argument("--phases", type=int, nargs="+", choices=range(1, len(config.WAKEUP_FILES) + 1),
                               help="the EN phases the deck ran (its one_phase); default all four")
        if name == "stability":
            bench.add_argument("--bias-loop", action="store_true",
                               help=f"also the bias block's beta multiplier, from {config.BIAS_LOOP_FILE}")
        if name == "column_dot":
            bench.add_argument("--random", type=int, default=config.COLUMN_DOT_RANDOM,
                               help="random vectors in the deck's include")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        figures = BENCHES[args.bench](folder, args)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is {value}")
    except MeasurementError as err:
        print(f"stailgm_meas.post {args.bench}: error: {err}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
