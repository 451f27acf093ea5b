"""Case c-03 (tests/fixtures/c-03-empty-design, from ../shared/cases): a design file that
names nothing (empty, comments only, `filter:` without a value) or an empty `--f0` list is
refused, exit 2 naming the file and the `filter:` section (or the list), nothing written;
the default section is built only when asked for, by `filter: {}`."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from filtertune import check, cli, design, generate, targets
from filtertune.design import DesignError, FilterDesign

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "c-03-empty-design"
SHARED = ROOT.parent / "shared" / "cases" / "c-03-empty-design"
COMMENT_ONLY = ROOT / "tests" / "cases" / "comment_only_design.yaml"


def _filtertune(cwd: Path, *args: str) -> subprocess.CompletedProcess:
    """The `filtertune` command (filtertune.cli:main) as its own process, in `cwd`."""
    return subprocess.run([sys.executable, "-m", "filtertune.cli", *args], cwd=cwd,
                          env={**os.environ, "PYTHONPATH": str(ROOT)},
                          capture_output=True, text=True)


# The case's README, run as it says in a copy of its folder: the empty file, the same with a
# comment line alone, the default design with an empty target list
CASE_RUNS = [
    (FIXTURE / "empty.yaml", ["generate", "empty.yaml", "--out", "D"], ["empty.yaml", "`filter:`"]),
    (COMMENT_ONLY, ["generate", "comment_only_design.yaml", "--out", "D"],
     ["comment_only_design.yaml", "`filter:`"]),
    (ROOT / "configs" / "default.yaml",
     ["generate", "configs/default.yaml", "--out", "D", "--f0", ""], ["--f0 = ''"]),
]


@pytest.mark.parametrize("src, args, named", CASE_RUNS, ids=["empty", "comment", "f0-empty"])
def test_case_c03_as_its_readme_says(tmp_path, src, args, named):
    """Exit 2, the message naming the file and `filter:` (or the empty list), D not created."""
    dst = tmp_path / args[1]
    dst.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(src, dst)
    r = _filtertune(tmp_path, *args)
    assert r.returncode == 2, r.stdout + r.stderr
    assert all(n in r.stderr for n in named), r.stderr
    assert r.stdout == "" and not (tmp_path / "D").exists()


# Other files of the same kind, each a file cut short or saved wrongly: never the default
EMPTY_KINDS = {
    "doc-start": "---\n", "null": "null\n", "tilde": "~\n", "doc-end": "---\n...\n",
    "blank-lines": "\n   \n\n", "filter-null": "filter:\n", "filter-tilde": "filter: ~\n",
    "top-empty-map": "{}\n", "top-empty-list": "[]\n", "top-empty-string": "''\n",
    "top-false": "false\n", "filter-string": "filter: ''\n", "filter-list": "filter: []\n",
}


@pytest.mark.parametrize("text", EMPTY_KINDS.values(), ids=EMPTY_KINDS.keys())
def test_a_design_file_naming_nothing_is_refused(tmp_path, text):
    path = tmp_path / "d.yaml"
    path.write_text(text)
    with pytest.raises(DesignError, match=rf"^{re.escape(str(path))}: .*`filter:`"):
        design.load(path)


def test_a_design_file_saved_as_utf16_is_refused_naming_it(tmp_path):
    path = tmp_path / "d.yaml"
    path.write_text("filter: {}\n", encoding="utf-16")
    with pytest.raises(DesignError, match=rf"^{re.escape(str(path))}: not valid YAML"):
        design.load(path)


def test_the_default_section_only_when_asked_for(tmp_path):
    """`filter: {}` asks for the default section; fields at the top are the whole file's
    design (the form read since the first commit)."""
    path = tmp_path / "d.yaml"
    path.write_text("filter: {}\n")
    assert design.load(path) == FilterDesign()
    path.write_text("c_pf: 20.0\n")
    assert design.load(path) == FilterDesign(c_pf=20.0)


@pytest.fixture
def no_run(monkeypatch):
    """Whatever comes after the loader raises: a loader that lets an empty design through
    fails the test at once, without generating views or running a bench."""
    def past(*a, **k):
        raise AssertionError("ran past the design's loader")
    from filtertune import signoff_flow
    for mod, name in ((generate, "generate"), (targets, "run"), (check, "measure_corners"),
                      (signoff_flow, "signoff")):
        monkeypatch.setattr(mod, name, past)


def _folder_with_empty_design(root: Path) -> Path:
    """A generated folder's files, its design.yaml empty (the rest as check leaves them)."""
    root.mkdir()
    (root / "design.yaml").write_text("")
    (root / "results.json").write_text("[]")
    (root / "figures.json").write_text(json.dumps({"tt": {}}))
    return root


@pytest.mark.parametrize("cmd", ["check", "signoff", "datasheet"])
def test_every_command_reading_a_folder_refuses_its_empty_design(tmp_path, capsys, no_run,
                                                                 cmd):
    """check, signoff and datasheet read DIR/design.yaml through design.load: exit 2 naming
    it, the folder left as it was."""
    d = _folder_with_empty_design(tmp_path / "d")
    before = sorted(p.name for p in d.iterdir())
    extra = ["--corners", "tt", "--mc", "2"] if cmd == "check" else []
    assert cli.main([cmd, str(d), *extra]) == 2
    assert f"{d / 'design.yaml'}: no `filter:` section" in capsys.readouterr().err
    assert sorted(p.name for p in d.iterdir()) == before


@pytest.mark.parametrize("cmd", ["generate", "sweep"])
def test_every_command_reading_a_file_refuses_an_empty_design(tmp_path, capsys, no_run, cmd):
    cfg = tmp_path / "e.yaml"
    cfg.write_text("")
    out = tmp_path / "out"
    assert cli.main([cmd, str(cfg), "--out", str(out), "--f0", "4e6"]) == 2
    assert f"{cfg}: no `filter:` section" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("cmd", ["generate", "sweep"])
@pytest.mark.parametrize("f0", ["", " , ", "4e6,", ",4e6", "4e6,,7e6", "4e6,x"])
def test_an_empty_or_cut_target_list_is_refused(tmp_path, capsys, no_run, cmd, f0):
    """An empty item is refused, not skipped: no list passes for fewer targets."""
    out = tmp_path / "out"
    assert cli.main([cmd, "configs/default.yaml", "--out", str(out), "--f0", f0]) == 2
    assert f"--f0 = {f0!r} is invalid" in capsys.readouterr().err
    assert not out.exists()


def _differences(a: Path, b: Path) -> list[str]:
    """Names of the files that are not byte for byte the same in the two folders."""
    names = {p.name for p in a.iterdir()} | {p.name for p in b.iterdir()}
    return sorted(n for n in names if not ((a / n).is_file() and (b / n).is_file()
                                           and (a / n).read_bytes() == (b / n).read_bytes()))


def test_fixture_is_the_shared_case():
    """The committed copy equals ../shared/cases/c-03-empty-design when that folder is there
    beside the repository. Where it is not (a clone alone), the test holds the committed copy
    alone: the empty file of 0 bytes and the README's command; no comparison is made then."""
    if SHARED.is_dir():
        assert _differences(FIXTURE, SHARED) == []
    assert sorted(p.name for p in FIXTURE.iterdir()) == ["README.md", "empty.yaml"]
    assert (FIXTURE / "empty.yaml").read_bytes() == b""
    assert "`filtertune generate empty.yaml --out D`" in (FIXTURE / "README.md").read_text()


def test_a_changed_or_missing_fixture_file_is_a_difference(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    shutil.copytree(FIXTURE, a)
    shutil.copytree(FIXTURE, b)
    assert _differences(a, b) == []
    (b / "empty.yaml").write_text("\n")
    assert _differences(a, b) == ["empty.yaml"]
    (b / "README.md").unlink()
    assert _differences(a, b) == ["README.md", "empty.yaml"]


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    from filtertune import cli
    d = tmp_path_factory.mktemp("corners") / "D"
    assert cli.main(["generate", "configs/default.yaml", "--out", str(d)]) == 0
    return d


@pytest.mark.parametrize("corners", ["", " , ", "tt,", ",tt", "tt,,ff_125_3v6_cl_rn"])
def test_empty_or_cut_corner_list_is_refused(generated, corners):
    """`--corners` as `--f0`: an empty list or an empty item is refused (exit 2), never a
    check of no corner that passes; nothing is written into the folder."""
    from filtertune import cli
    before = sorted(generated.rglob("*"))
    assert cli.main(["check", str(generated), "--corners", corners, "--no-pll"]) == 2
    assert sorted(generated.rglob("*")) == before


def test_design_path_that_is_a_folder_is_refused(tmp_path):
    """A folder given as the design file: exit 2 naming it, nothing written."""
    from filtertune import cli
    out = tmp_path / "D"
    assert cli.main(["generate", str(tmp_path), "--out", str(out)]) == 2
    assert not out.exists()
