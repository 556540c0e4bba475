"""Every locked unbuilt row stands or is backed by evidence"""

import shutil

import pytest

from wiscell.pending import EVIDENCE, PendingError, check, listed_miss, read_rows

FILES = ("signoff/pending", "signoff/wiscell.toml", "Makefile", "tests/fixtures/locked_pending", "benches/liberty.sp",
         "liberty/wiscell_array8x8__tt_1v80_27c.lib")


@pytest.fixture
def project(tmp_path, root):
    """A copy of the files the check reads, with the product files it looks for."""
    for name in FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / name, tmp_path / name)
    shutil.copytree(root / "wiscell", tmp_path / "wiscell")
    shutil.copytree(root / "doc", tmp_path / "doc")
    return tmp_path


def run(project):
    return check(project, project / "tests/fixtures/locked_pending", project / "signoff/pending",
                 project / "signoff/wiscell.toml", project / "Makefile")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_project_accounts_for_every_item(root):
    print("checking the project's own pending list")
    problems = check(root, root / "tests/fixtures/locked_pending", root / "signoff/pending",
                     root / "signoff/wiscell.toml", root / "Makefile")
    assert problems == []


def test_every_locked_key_has_a_rule(root):
    locked = [key for key in read_rows(root / "tests/fixtures/locked_pending") if key.startswith("unbuilt:")]
    assert sorted(locked) == sorted(EVIDENCE)


def test_dropped_row_without_evidence_fails(project):
    pending = project / "signoff/pending"
    pending.write_text("".join(line + "\n" for line in pending.read_text().splitlines()
                               if not line.startswith("unbuilt:release2:row_decoder")))
    assert run(project) == ["unbuilt:release2:row_decoder: the row was dropped, but there is no cell wiscell_row_decoder"]


def test_row_of_built_item_fails(project):
    with open(project / "signoff/pending", "a") as handle:
        handle.write("unbuilt:primitive:bitcell the logic-rule 6T bitcell is not drawn yet\n")
    assert run(project) == ["unbuilt:primitive:bitcell: the item exists (cell wiscell_bitcell), so its row must go"]


def test_removed_source_without_row_fails(project):
    (project / "wiscell/primitives/pair.py").unlink()
    assert run(project) == ["unbuilt:primitive:cross_coupled_pair: the row was dropped, but there is no file wiscell/primitives/pair.py"]


def test_fault_due_but_missing(project):
    edit(project / "signoff/wiscell.toml", 'name = "poly_diff_spacing"', 'name = "other_fault"')
    assert run(project) == ["fault poly_diff_spacing: its part exists (cell wiscell_bitcell), but no [[fault]] names it"]


def test_unknown_locked_key(project):
    with open(project / "tests/fixtures/locked_pending", "a") as handle:
        handle.write("unbuilt:block:sense_amp  a block no rule knows\n")
    assert run(project) == ["unbuilt:block:sense_amp: no rule says what shows that its item exists"]


@pytest.mark.parametrize("line", ["unbuilt:block:column16", "unbuilt block column16 reason", "wiscell:spec: reason"])
def test_garbled_pending_fails(project, line):
    with open(project / "signoff/pending", "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(PendingError, match="not a row of a key and a reason"):
        run(project)


def test_repeated_row_fails(project):
    with open(project / "signoff/pending", "a") as handle:
        handle.write("unbuilt:release2:row_decoder  again\n")
    with pytest.raises(PendingError, match="stands twice"):
        run(project)


def test_missing_files_fail(project):
    (project / "signoff/pending").unlink()
    with pytest.raises(PendingError, match="no such pending list"):
        run(project)


def test_garbled_configuration_fails(project):
    (project / "signoff/wiscell.toml").write_text("[library\ncells = 1\n")
    with pytest.raises(PendingError, match="not valid TOML"):
        run(project)


def test_missing_configuration_and_makefile_fail(project):
    (project / "Makefile").unlink()
    with pytest.raises(PendingError, match="no such Makefile"):
        run(project)
    (project / "signoff/wiscell.toml").unlink()
    with pytest.raises(PendingError, match="no such configuration"):
        run(project)


def test_row_of_built_fault_fails(project):
    print("a fault's unbuilt row must go once its [[fault]] exists")
    with open(project / "signoff/pending", "a") as handle:
        handle.write("unbuilt:fault:bl_blb_short_lvs the column slice with its short is not drawn yet\n")
    assert run(project) == ["unbuilt:fault:bl_blb_short_lvs: the item exists (fault bl_blb_short_lvs), so its row must go"]


def test_fault_of_built_column_is_due(project):
    print("the column exists, so its short fault must be declared")
    edit(project / "signoff/wiscell.toml", 'name = "bl_blb_short_lvs"', 'name = "other_short"')
    assert run(project) == [
        "unbuilt:fault:bl_blb_short_lvs: the row was dropped, but there is no fault bl_blb_short_lvs",
        "fault bl_blb_short_lvs: its part exists (cell wiscell_column16), but no [[fault]] names it",
    ]


# Test cases listed under misses:

def test_a_listed_miss_gives_its_reason():
    rows = {"misses:models_unprepared_read": "the models return old data"}
    assert listed_miss("misses:models_unprepared_read", rows) == "the models return old data"
    assert listed_miss("misses:other_case", rows) is None


@pytest.mark.parametrize("key", ["models_unprepared_read", "wiscell:spec:published_timing_errors", "misses:",
                                 "misses:two words"])
def test_a_miss_named_by_another_key_fails(key):
    with pytest.raises(PendingError, match="not a misses: key"):
        listed_miss(key, {})
