# The logic-off post: ngspice's binary raw file and the largest forward junction over it.
import numpy as np
import pytest

from stailgm_meas.measure import MeasurementError, junction_forward, read_raw


def write_raw(path, columns):
    names = list(columns)
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(columns[names[0]][1])}", "Variables:"]
    header += [f"\t{k}\t{name}\t{kind}" for k, (name, (kind, _)) in enumerate(columns.items())]
    data = np.column_stack([values for _, values in columns.values()]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def record(tmp_path, **nodes):
    columns = {"time": ("time", [0.0, 1e-6]), "v(vdd)": ("voltage", [1.8, 1.8]),
               "v(vddl)": ("voltage", [0.0, 0.0]), "i(vsup)": ("current", [-1e-9, -1e-9])}
    columns.update({f"v({name})": ("voltage", values) for name, values in nodes.items()})
    write_raw(tmp_path / "r.raw", columns)
    return read_raw(tmp_path / "r.raw")


def test_raw_names_nodes_without_v(tmp_path):
    read = record(tmp_path, **{"xdut.a": [0.1, 0.2]})
    assert read["xdut.a"][0] == "voltage" and np.allclose(read["xdut.a"][1], [0.1, 0.2])
    assert read["i(vsup)"][0] == "current"


def test_worst_of_each_junction_kind(tmp_path):
    vectors = record(tmp_path, **{"xdut.n1": [0.0, -0.12], "xdut.p1": [1.8, 1.85], "xdut.xseq.q": [0.0, 0.05],
                                  "xdut.vdda": [0.0, 0.0], "xdut.ib": [0.0, 0.2],
                                  "xdut.dev#body": [-0.5, -0.5], "fixture": [-1.0, -1.0]})
    args = ("xdut.", "vdd", "vddl", ("xdut.xseq.",))
    assert junction_forward(vectors, *args, ()) == pytest.approx((0.12, "xdut.n1 under VSS"))
    fwd, where = junction_forward(vectors, *args, (("xdut.ib", "xdut.vdda"),))
    assert (fwd, where) == (pytest.approx(0.2), "xdut.ib over xdut.vdda")
    # the logic's wells follow VDD_LOGIC, not VDD
    vectors = record(tmp_path, **{"xdut.xseq.q": [0.0, 0.15]})
    assert junction_forward(vectors, *args, ()) == pytest.approx((0.15, "xdut.xseq.q over vddl"))


def test_a_missing_node_is_refused(tmp_path):
    vectors = record(tmp_path, **{"xdut.a": [0.0, 0.0]})
    with pytest.raises(MeasurementError, match="not in the record"):
        junction_forward(vectors, "xdut.", "vdd", "vddl", (), (("xdut.ib", "xdut.vdda"),))
    with pytest.raises(MeasurementError, match="not a node voltage"):
        junction_forward(vectors, "xdut.", "i(vsup)", "vddl", (), ())


def test_a_short_file_is_refused(tmp_path):
    record(tmp_path, **{"xdut.a": [0.0, 0.0]})
    data = (tmp_path / "r.raw").read_bytes()
    (tmp_path / "r.raw").write_bytes(data[:-8])
    with pytest.raises(MeasurementError, match="bytes of data"):
        read_raw(tmp_path / "r.raw")
