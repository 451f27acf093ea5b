"""Missing tools, a missing kit and failed simulations give a clear error, never a pass."""
import pytest

from filtertune import cli, kit, ngspice


def test_missing_ngspice_is_named(tmp_path, monkeypatch, capsys):
    out = tmp_path / "d"
    assert cli.main(["generate", "configs/default.yaml", "--out", str(out)]) == 0
    monkeypatch.setenv("PATH", str(tmp_path))          # nothing on PATH
    assert cli.main(["check", str(out), "--corners", "tt", "--mc", "2"]) == 2
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_missing_pdk_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.corner("tt").lib_text()


def test_unknown_corner_is_named(tmp_path, capsys):
    out = tmp_path / "d"
    cli.main(["generate", "configs/default.yaml", "--out", str(out)])
    assert cli.main(["check", str(out), "--corners", "xx"]) == 2
    assert "unknown corner 'xx'" in capsys.readouterr().err


@pytest.mark.sim
def test_failed_measurement_raises(tmp_path):
    deck = tmp_path / "bad.cir"
    deck.write_text("* no crossing\nV1 a 0 DC 1 AC 1\nR1 a 0 1k\n.control\nac dec 5 1 10\n"
                    "meas ac fx when vdb(a)=-3\n.endc\n.end\n")
    with pytest.raises(ngspice.SimError, match="fx"):
        ngspice.run(deck)


@pytest.mark.sim
def test_non_convergence_raises(tmp_path):
    deck = tmp_path / "nc.cir"
    deck.write_text("* floating node, singular\nV1 a 0 DC 1\nC1 a b 1p\nC2 b c 1p\n"
                    ".control\nop\n.endc\n.end\n")
    with pytest.raises(ngspice.SimError):
        ngspice.run(deck)


def test_wrong_kit_name_is_named(monkeypatch):
    """A spec table written for a kit this machine does not have (`nokit`): a clear error."""
    from filtertune import spec
    sheet = {**spec.load(), "PDK": "nokit"}
    monkeypatch.setattr(spec, "load", lambda path=None: sheet)
    with pytest.raises(kit.KitError, match="no nokit folder"):
        kit.pdk_root()
