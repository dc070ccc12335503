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

COLUMN_CELLS = 8
COLUMN_WAKEUP_FILE = "column_wakeup.txt"
COLUMN_WAKEUP_TAPS = tuple(f"tap{i}" for i in range(1, COLUMN_CELLS + 1))  # each cell's own output
COLUMN_WAKEUP_COLUMNS = ("time", "en", "ready") + COLUMN_WAKEUP_TAPS + ("bus",)
COLUMN_WAKEUP_FS_FILE = "column_wakeup_fs.txt"
COLUMN_WAKEUP_FS_COLUMNS = tuple(f"fs{i}" for i in range(1, COLUMN_CELLS + 1)) + ("fs_bus",)

PLANE_GLOB = "plane_*.txt"  # one file per Y level, any order
PLANE_COLUMNS = ("x", "y", "out")

STEER_GLOB = "steer_*.txt"  # one file per Y level, any order; columns as the plane's

STABILITY_GLOB = "stability_*.txt"  # one file per loop and condition, any number
STABILITY_FREQ_COLUMN = "frequency"
STABILITY_GAIN_COLUMN = "t"  # complex return ratio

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
PM_MAX_DC_PHASE_DEG = 30.0  # T's phase at the lowest frequency; near 180 means positive feedback
