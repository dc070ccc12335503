"""File names, column names and measurement settings of the post-processing front ends.

Every name a deck must agree with is here; change them here only.
"""

# Input files, read from $SIGNOFF_DIR (default: the current folder). Column roles go by position.
MULTIPLY_FILE = "multiply.txt"
MULTIPLY_COLUMNS = ("x", "y", "out")

LINEARITY_FILE = "linearity.txt"
LINEARITY_COLUMNS = ("x", "out")

THD_FILE = "thd.txt"
THD_COLUMNS = ("time", "out")

WAKEUP_FILES = ("wakeup_1.txt", "wakeup_2.txt", "wakeup_3.txt", "wakeup_4.txt")  # the four EN phases
WAKEUP_COLUMNS = ("time", "en", "ready", "out")
WAKEUP_FS_FILE = "wakeup_fs.txt"
WAKEUP_FS_COLUMN = "fs_on"
# each phase's supply record: VDD's current (A, drawn from the supply) and the cells' FAST line
WAKEUP_SUPPLY_FILES = tuple(name.replace("wakeup_", "wakeup_supply_") for name in WAKEUP_FILES)
WAKEUP_SUPPLY_COLUMNS = ("time", "en", "ready", "ivdd", "fast")
# each phase's sequencer record: CLK at the macro's pin and the sequencer's VDD_OK (the monitor's output, buffered)
WAKEUP_SEQ_FILES = tuple(name.replace("wakeup_", "wakeup_seq_") for name in WAKEUP_FILES)
WAKEUP_SEQ_COLUMNS = ("time", "en", "clk", "ready", "vdd_ok")

# The re-wake record: one transient of several wakes, each after a sleep, and the supply as above.
REWAKE_FILE = "rewake.txt"
REWAKE_COLUMNS = ("time", "en", "ready", "out")
REWAKE_MIN_AWAKE = 500e-9  # an EN-high stretch this long is a full wake; shorter ones are drops mid-wake
REWAKE_SEQ_FILE = "rewake_seq.txt"  # columns as WAKEUP_SEQ_COLUMNS

COLUMN_CELLS = 8
COLUMN_WAKEUP_FILE = "column_wakeup.txt"
COLUMN_WAKEUP_TAPS = tuple(f"tap{i}" for i in range(1, COLUMN_CELLS + 1))  # each cell's own output
COLUMN_WAKEUP_COLUMNS = ("time", "en", "ready") + COLUMN_WAKEUP_TAPS + ("bus",)
COLUMN_WAKEUP_FS_FILE = "column_wakeup_fs.txt"
COLUMN_WAKEUP_SUPPLY_FILE = "column_wakeup_supply.txt"  # columns as WAKEUP_SUPPLY_COLUMNS
COLUMN_WAKEUP_SEQ_FILE = "column_wakeup_seq.txt"  # columns as WAKEUP_SEQ_COLUMNS
COLUMN_REWAKE_FILE = "column_rewake.txt"  # columns as COLUMN_WAKEUP_COLUMNS, two wakes in one record
COLUMN_REWAKE_FS_FILE = "column_rewake_fs.txt"  # columns as COLUMN_WAKEUP_FS_COLUMNS
COLUMN_WAKEUP_FS_COLUMNS = tuple(f"fs{i}" for i in range(1, COLUMN_CELLS + 1)) + ("fs_bus",)

PLANE_GLOB = "plane_*.txt"  # one file per Y level, any order
PLANE_COLUMNS = ("x", "y", "out")

STEER_GLOB = "steer_*.txt"  # one file per Y level, any order; columns as the plane's

STABILITY_GLOB = "stability_*.txt"  # one file per loop and condition, any number
STABILITY_FREQ_COLUMN = "frequency"
STABILITY_GAIN_COLUMN = "t"  # complex return ratio
# the bias block's beta multiplier (a positive-feedback loop, columns as the mirror loops'), with --bias-loop
BIAS_LOOP_FILE = "bias_loop.txt"

# Full scale over temperature and supply (benches/fs_temp.sp): one row per operating point
FS_TEMP_FILE = "fs_temp.txt"
FS_TEMP_COLUMNS = ("temp", "vdd", "fs", "iref", "beta_n", "beta_p")
FS_TEMP_REF_C = 27.0  # the coefficients are %/C of full scale here
FS_TEMP_REF_VDD = 1.8
FS_TEMP_MIN_POINTS = 3  # temperatures a supply needs for a fit
VDD_TOL = 1e-4  # a supply matches a level within 0.1 mV
CALIBRATION_BOUND_PCT = 1.0  # the scale's drift a calibration allows, % FS

# Input levels (V, differential).
X_FS = 0.2  # FS point of the linearity sweep
GRID_LEVELS = (-0.2, -0.1, 0.0, 0.1, 0.2)
PLANE_Y_LEVELS = tuple(round(-0.2 + 0.025 * k, 4) for k in range(17))  # the plane's Y levels, 25 mV apart
LEVEL_TOL = 1e-6  # a swept source value matches a level within 1 uV

# Measurement settings.
LINEARITY_MIN_POINTS = 5
PLANE_MIN_X_POINTS = 17  # X points at each Y level, at least one every 25 mV
PLANE_MIN_PRODUCT = 0.25  # fitted k X_FS Y_FS against the output's span (about 0.5 for a multiplier)
STEER_X_SPAN = 0.05  # the small-X slope: X over -50..+50 mV
STEER_MIN_X_POINTS = 11  # at least one every 10 mV
THD_HARMONICS = 9  # fundamental and harmonics 2..9
THD_MIN_PERIODS = 8
THD_POINTS_PER_PERIOD = 256  # uniform resampling grid
THD_MAX_STEP_PER_PERIOD = 1 / 50  # longest transient step; at T/50 the 9th harmonic reads 0.04 dB low
THD_MIN_CAPTURED = 0.9  # share of AC power in harmonics 1..N; less means wrong f0 or no steady state
THD_MIN_FUNDAMENTAL = 0.5  # share of AC power in the fundamental; less means a wrong f0
WAKE_BAND = 0.01  # 1% of the on-state output
WAKE_FS_TOL = 0.03  # record end within 3% of the on-state full scale, else the macro did not wake
WAKE_MIN_HOLD = 0.1  # in-band share of the record after EN needed to call it settled
CLAMP_BEFORE_READY = 50e-9  # the clamp opens two 20 ns clock edges before READY: judge it shut up to here
INRUSH_WINDOW = 1e-9  # the supply's peak is judged as its largest 1 ns mean
PM_MAX_DC_PHASE_DEG = 30.0  # T's phase at the lowest frequency; near 180 means positive feedback

# The column (stailgm_column_cells): eight cells, each read at its own tap and on the buses.
COLUMN_CELLS = 8
COLUMN_LINEARITY_FILE = "column_linearity.txt"
COLUMN_LINEARITY_COLUMNS = ("x", "bus") + tuple(f"tap{i}" for i in range(1, COLUMN_CELLS + 1))
COLUMN_DOT_FILE = "column_dot.txt"
COLUMN_DOT_COLUMNS = ("time",) + (tuple(f"x{i}" for i in range(1, COLUMN_CELLS + 1))
                      + tuple(f"y{i}" for i in range(1, COLUMN_CELLS + 1))
                      + ("bus",) + tuple(f"tap{i}" for i in range(1, COLUMN_CELLS + 1)))
COLUMN_DOT_SEED = 20261220  # the dot product's random vectors; fixed, so every run reads the same set
COLUMN_DOT_RANDOM = 25  # random vectors in CI; the long record (make column-dot-long) takes 500
COLUMN_DOT_INCLUDE = "build/column/dot_vectors.spice"
# the bus's fitted full scale k sum(X_FS Y_FS) against the expected one (the cells' sum, else half the bus's span:
# about 1 for a dot product) under which the fit is refused: no product on the bus
COLUMN_DOT_MIN_PRODUCT = 0.25
# each vector held 1 us, read at the hold's end (the next edge's start): at tt, 1 us holds read within 0.0015%
# of the column's FS of 3 us holds, and the dot error the same to 0.0004%
COLUMN_DOT_HOLD = 0.4e-6
COLUMN_DOT_EDGE = 0.1e-6  # the drivers' edges between vectors
COLUMN_DOT_EARLY = 0.2e-6  # a second read this far into each hold: the settling check
# first X = 0, Y = +200 mV on every cell for 1 us: the operating point there solves without gmin stepping at every
# corner (at X = Y = 0 it fell back to it at ss cold, and the sequencer's latches came out wrong)
COLUMN_DOT_START = 1e-6
COLUMN_DOT_START_Y = 0.2
COLUMN_CROSSTALK_FILE = "column_crosstalk.txt"
COLUMN_CROSSTALK_COLUMNS = ("time", "xa", "ya") + tuple(f"tap{i}" for i in range(1, COLUMN_CELLS + 1))
COLUMN_CROSSTALK_CELLS_FILE = "column_crosstalk_cells.txt"
COLUMN_CROSSTALK_CELLS_COLUMNS = ("victim_cell", "aggressor_cell")
CROSSTALK_LEAD = 1e-9  # a step's window opens this long before its driver's zero crossing
CROSSTALK_SETTLED = 40e-9  # the settled value: mean over the last 40 ns of each step's window
CROSSTALK_SETTLED_TOL = 0.05  # that span's own spread, % of the victim's full scale; more is not settled
COLUMN_YSTEP_FILE = "column_ystep.txt"
COLUMN_YSTEP_COLUMNS = ("time", "y", "bus") + tuple(f"tap{i}" for i in range(1, COLUMN_CELLS + 1))
YSTEP_READS = (50e-9, 100e-9)  # after the Y drive's zero crossing; settled as CROSSTALK_SETTLED
YSTEP_BEFORE = 1e-9  # the output before the step is read this long before the drive's zero crossing
YSTEP_MIN_REVERSAL = 0.5  # ... and must be under -0.5 times the settled value: a full reversal, not a small step

# The kit cells that command benches include themselves: the sequencer's (from synthesis) and the wake gates'
# (the Makefile's WAKE_GATE_CELLS), each extracted under build/extracted.
KIT_CELL_LISTS = ("build/seq/cells.txt", "build/extracted/wake_gate_cells.txt")

# VDD up with VDD_LOGIC absent (benches/logic_off.sp): the record's nodes, how the post reads their wells.
LOGIC_OFF_RAW = "logic_off.raw"
LOGIC_OFF_PREFIX = "xdut."                      # the macro's own nodes; the fixture's are not judged
LOGIC_OFF_VDD, LOGIC_OFF_VDD_LOGIC = "vdd", "vddl"
# the sequencer's nodes and the lines its drivers' drains sit on: p+ in VDD_LOGIC's wells
LOGIC_OFF_LOGIC_PREFIXES = ("xdut.xseq.", "xdut.sleep", "xdut.pwr", "xdut.fastc", "xdut.fast", "xdut.clamp", "ready")
# p+ in the cell's VDDA wells (as the junctions bench lists them: the output stage and the cascode bias sit in VDD's
# wells, which the check of every node against VDD covers), the followers' p-wells over their deep n-wells at VDDA,
# and the Y side's and the NBIAS slices' source-tied wells; the drawn cell comes extracted flat, so its inner blocks'
# nets are xsteer_qs (not xsteer.qs)
_CELL = "xdut.xcell.xc."
LOGIC_OFF_WELL_PAIRS = tuple((_CELL + node, _CELL + "vdda") for node in ("xsteer_qsr", "xsteer_qs")) + \
    (("xdut.ib", _CELL + "vdda"), ("xdut.ibf", _CELL + "vdda"), ("xdut.xcell.gp", _CELL + "vdda"),
     ("xdut.xcell.gn", _CELL + "vdda")) + \
    tuple((_CELL + tail, _CELL + "xsteer_qs") for tail in ("ta1", "ta2", "ta3", "tb1", "tb2", "tb3")) + \
    ((_CELL + "nbias", _CELL + "xsteer_qsr"), (_CELL + "xlb_nx", _CELL + "xlb_qf"))

# READY over a supply ramp (benches/supply_ramp.sp); the on-state full scale in WAKEUP_FS_FILE
SUPPLY_RAMP_FILE = "supply_ramp.txt"
SUPPLY_RAMP_COLUMNS = ("time", "en", "ready", "out", "vdd")
