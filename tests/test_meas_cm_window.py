# stailgm_meas.cm_window: the table of headroom and plane runs at the common-mode windows' ends.
from stailgm_meas import cm_window

HEADROOM = """margin_sink_mv = 53.1
margin_quad_mv = 122.4
margin_pair_mv = 720.5
margin_mirror_mv = 140.7
margin_cascode_mv = 117.4
margin_follower_mv = 748.1
margin_replica_mv = -146.9
worst device: msa1
margin_worst_mv = 53.1
"""
PLANE = "plane_pct_fs = 0.61\ny_law_pct = 0.30\n"


def write_run(root, end, corner, headroom=None, plane=None):
    """A run folder as signoff sim leaves it: spec/BENCH/CORNER_PARAM/run.log, the plane's post.log beside it."""
    folder = root / f"{end}__{corner}"
    point = f"{corner}_{end.replace('-', '_')}"
    if headroom:
        (folder / "spec/headroom" / point).mkdir(parents=True)
        (folder / "spec/headroom" / point / "run.log").write_text(headroom)
    if plane:
        (folder / "spec/plane" / point).mkdir(parents=True)
        (folder / "spec/plane" / point / "post.log").write_text(plane)
    return folder


def test_reads_headroom_groups_device_and_plane(tmp_path):
    figures = cm_window.read_run(write_run(tmp_path, "x_cm-1.015", "fs_hot", HEADROOM, PLANE))
    assert figures["margin_worst_mv"] == 53.1
    assert figures["worst_device"] == "msa1"
    assert figures["margin_quad_mv"] == 122.4
    assert figures["plane_pct_fs"] == 0.61


def test_table_has_a_row_a_run_and_says_what_is_missing(tmp_path):
    write_run(tmp_path, "x_cm-1.015", "fs_hot", HEADROOM, PLANE)
    write_run(tmp_path, "y_cm-0.365", "tt", HEADROOM.replace("msa1", "mirp.xmin"))
    lines = cm_window.table(tmp_path).splitlines()
    assert len(lines) == 4
    assert lines[2] == "| x_cm = 1.015 | fs_hot | 53 | msa1 | 53 | 122 | 141 | 117 | 0.61 |"
    assert lines[3].startswith("| y_cm = 0.365 | tt | 53 | mirp.xmin |")
    assert lines[3].endswith("| no figure |")
