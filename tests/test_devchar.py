"""Quick check that a device measurement returns a physically sensible number."""
import pytest

from filtertune import devchar


@pytest.mark.sim
def test_nfet_vth_and_gm_id_are_physical(tmp_path):
    v = devchar.vth(tmp_path, "n", 10, 1, "tt")
    # thick-oxide 3.3 V NMOS: threshold well inside 0.5..1.0 V, both methods agree
    assert 0.5 < v["vth_cc"] < 1.0
    assert abs(v["vth_cc"] - v["vth_ex"]) < 0.1
    t = devchar.gm_id_table(tmp_path, "n", 1.0, "tt")
    g = t["gm_id"]
    # weak inversion below the 1/(n*UT) ceiling (n >= 1 -> < 38.7 /V), falling into strong
    assert 10 < g[1e-8] < 38.7
    assert g[3e-5] < g[1e-6] < g[1e-8]
    assert 20e-6 < t["kprime"] < 400e-6
