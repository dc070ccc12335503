# The supply-ramp post: READY's error over a ramp, its time and VDD then.
import numpy as np
import pytest

from stailgm_meas import post
from stailgm_meas.measure import write_wrdata


def test_supply_ramp_reads_the_error_after_ready(tmp_path):
    t = np.linspace(0, 12e-6, 1201)
    vdd = np.clip(t / 10e-6, 0, 1) * 1.8
    ready = np.where(t > 9.5e-6, 1.8, 0.0)
    # the output at full scale (10 uA) but 2% low until 9.6 us: READY's rise sees that 2%
    out = np.where(t < 9.6e-6, 9.8e-6, 10e-6)
    write_wrdata(tmp_path / "wakeup_fs.txt", {"fs_on": np.array([10e-6])})
    write_wrdata(tmp_path / "supply_ramp.txt", {"time": t, "en": np.full_like(t, 1.8), "ready": ready,
                                                "out": out, "vdd": vdd})
    figures = dict(post.supply_ramp(tmp_path, None))
    assert figures["ready_error_pct"] == pytest.approx(2.0, rel=1e-3)
    assert figures["t_ready_us"] == pytest.approx(9.5, abs=0.02)
    assert figures["vdd_at_ready"] == pytest.approx(1.71, abs=0.005)
