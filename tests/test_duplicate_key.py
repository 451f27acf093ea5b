"""Case c-07 (tests/fixtures/c-07-duplicate-key, from ../shared/cases, issue 55): a design file
that gives a key twice is refused, exit 2 naming the file and the key, nothing written. YAML
holds a mapping's keys unique; PyYAML kept the last value without a word, so `c_pf: 10` then
`c_pf: 20` built a 20 pF section. The package reads every YAML file through
filtertune/yamlfile.py, which refuses a repeated key at any depth: design files, the spec table
and the unmet list."""
import json
import shutil
from pathlib import Path

import pytest

from filtertune import cli, design, spec, unmet, yamlfile
from filtertune.design import DesignError
from test_empty_design import _differences, _filtertune, no_run  # noqa: F401 (a fixture)

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "c-07-duplicate-key"
SHARED = ROOT.parent / "shared" / "cases" / "c-07-duplicate-key"


@pytest.mark.parametrize("name, key, lines", [("dup_field", "c_pf", (2, 3)),
                                              ("dup_section", "filter", (1, 3))])
def test_case_c07_as_its_readme_says(tmp_path, name, key, lines):
    """`filtertune generate <file> --out D` in a copy of the case's folder: exit 2, the message
    naming the file, the key and both lines, D not created."""
    shutil.copy(FIXTURE / f"{name}.yaml", tmp_path)
    r = _filtertune(tmp_path, "generate", f"{name}.yaml", "--out", "D")
    assert r.returncode == 2, r.stdout + r.stderr
    assert f"{name}.yaml: key `{key}` given twice (lines {lines[0]} and {lines[1]})" in r.stderr
    assert r.stdout == "" and not (tmp_path / "D").exists()


# Other files of the same kind: a key twice at each depth of a design file, and in flow style
DUPLICATES = {
    "top-level-fields": ("c_pf: 10\nc_pf: 20\n", "c_pf"),
    "mirrors": ("filter:\n  mirrors: {ota_tail: 1.0}\n  mirrors: {ota_tail: 2.0}\n", "mirrors"),
    "mirror-field": ("filter:\n  mirrors:\n    ota_tail: 1.0\n    ota_tail: 2.0\n", "ota_tail"),
    "device-size": ("filter:\n  sizes:\n    ota_in: {w: 30, l: 1, w: 40}\n", "w"),
    "device-size-lines": ("filter:\n  sizes:\n    ota_in:\n      w: 30\n      w: 30\n", "w"),
    "flow": ("{filter: {c_pf: 10, c_pf: 10}}\n", "c_pf"),
    "same-value": ("filter:\n  ib_ua: 100\n  ib_ua: 100\n", "ib_ua"),
}


@pytest.mark.parametrize("text, key", DUPLICATES.values(), ids=list(DUPLICATES))
def test_a_key_given_twice_is_refused_at_every_depth(tmp_path, text, key):
    cfg = tmp_path / "d.yaml"
    cfg.write_text(text)
    with pytest.raises(DesignError, match=rf"d\.yaml: key `{key}` given twice"):
        design.load(cfg)


def test_the_same_key_in_two_mappings_is_not_a_repeat(tmp_path):
    """`w` in two device groups and `l` beside it: each mapping's keys are its own."""
    cfg = tmp_path / "d.yaml"
    cfg.write_text("filter:\n  sizes:\n    ota_in: {w: 30, l: 1, nf: 4}\n    ota_p: {w: 20, l: 1}\n")
    d = design.load(cfg)
    assert (d.sizes.ota_in.w, d.sizes.ota_p.w) == (30, 20)


@pytest.mark.parametrize("cmd", ["check", "signoff", "datasheet"])
def test_every_command_reading_a_folder_refuses_its_repeated_key(tmp_path, capsys, no_run, cmd):
    """check, signoff and datasheet read DIR/design.yaml through design.load: exit 2 naming
    it and the key, the folder left as it was."""
    d = tmp_path / "d"
    d.mkdir()
    (d / "design.yaml").write_text("filter:\n  c_pf: 10\n  c_pf: 20\n")
    (d / "results.json").write_text("[]")
    (d / "figures.json").write_text(json.dumps({"tt": {}}))
    before = sorted(p.name for p in d.iterdir())
    extra = ["--corners", "tt", "--mc", "2"] if cmd == "check" else []
    assert cli.main([cmd, str(d), *extra]) == 2
    assert f"{d / 'design.yaml'}: key `c_pf` given twice" in capsys.readouterr().err
    assert sorted(p.name for p in d.iterdir()) == before


@pytest.mark.parametrize("cmd", ["generate", "sweep"])
def test_every_command_reading_a_file_refuses_its_repeated_key(tmp_path, capsys, no_run, cmd):
    cfg = tmp_path / "d.yaml"
    shutil.copy(FIXTURE / "dup_field.yaml", cfg)
    out = tmp_path / "out"
    assert cli.main([cmd, str(cfg), "--out", str(out), "--f0", "4e6"]) == 2
    assert f"{cfg}: key `c_pf` given twice" in capsys.readouterr().err
    assert not out.exists()


def _repeat_first_key_of(text: str, section: str) -> str:
    """The text with the first entry under `section:` given a second time right after it."""
    lines = text.splitlines(keepends=True)
    k = lines.index(f"{section}:\n") + 1
    while lines[k].lstrip().startswith("#") or not lines[k].strip():
        k += 1
    return "".join(lines[:k + 1] + [lines[k]] + lines[k + 1:])


def test_the_spec_table_with_a_key_given_twice_is_refused(tmp_path):
    """A limit given twice in the spec table: the table is refused, not read at its last
    value."""
    sheet = tmp_path / "datasheet.yaml"
    sheet.write_text(spec.DATASHEET.read_text())
    spec.load(sheet)                                     # the copy reads
    sheet.write_text(_repeat_first_key_of(spec.DATASHEET.read_text(), "parameters"))
    with pytest.raises(yamlfile.DuplicateKey, match="given twice"):
        spec.load.__wrapped__(sheet)


def test_the_unmet_list_with_a_key_given_twice_is_refused(tmp_path):
    src = ROOT / "spec" / "unmet.yaml"
    lst = tmp_path / "unmet.yaml"
    lst.write_text(src.read_text().replace("\nspec:\n", "\nspec: []\nspec:\n", 1))
    assert lst.read_text() != src.read_text()
    with pytest.raises(yamlfile.DuplicateKey, match="key `spec` given twice"):
        unmet.read(lst)


def test_fixture_is_the_shared_case():
    """The committed copy equals ../shared/cases/c-07-duplicate-key when that folder is there
    beside the repository. Where it is not (a clone alone), the test holds the committed copy
    alone; no comparison is made then."""
    if SHARED.is_dir():
        assert _differences(FIXTURE, SHARED) == []
    assert sorted(p.name for p in FIXTURE.iterdir()) == ["README.md", "dup_field.yaml",
                                                          "dup_section.yaml"]
