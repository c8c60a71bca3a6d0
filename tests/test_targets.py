import subprocess

import pytest

from scripts import targets

MAKEFILE = "quick:\n\t@echo done\nslow:\n\t@sleep 1.2\nbroken:\n\t@exit 3\n"


@pytest.fixture
def clone(tmp_path):
    folder = tmp_path / "clone"
    folder.mkdir()
    (folder / "Makefile").write_text(MAKEFILE)
    for command in (["git", "init", "-q"], ["git", "add", "Makefile"],
                    ["git", "-c", "user.name=v", "-c", "user.email=v@v", "commit", "-qm", "m"]):
        subprocess.run(command, cwd=folder, check=True)
    return folder


def test_each_target_is_timed_and_named_with_its_commit(clone, tmp_path, monkeypatch):
    record = tmp_path / "targets.md"
    monkeypatch.setattr(targets, "RECORD", record)
    assert targets.main([str(clone), "slow", "quick"]) == 0
    text = record.read_text()
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=clone, capture_output=True, text=True).stdout.strip()
    rows = [line for line in text.splitlines() if line.startswith("| `make")]
    assert [row.split("|")[1].strip() for row in rows] == ["`make slow`", "`make quick`"]
    assert all(row.split("|")[2].strip() == head for row in rows)


def test_minutes_are_minutes(clone, tmp_path):
    # 1.2 s is 0.02 minutes
    assert targets.run(clone, "slow", tmp_path)["minutes"] == pytest.approx(0.02, abs=0.005)


def test_a_failing_target_is_recorded_and_fails(clone, tmp_path, monkeypatch):
    record = tmp_path / "targets.md"
    monkeypatch.setattr(targets, "RECORD", record)
    assert targets.main([str(clone), "broken", "quick"]) == 1
    rows = [line for line in record.read_text().splitlines() if line.startswith("| `make")]
    assert [row.split("|")[4].strip() for row in rows] == ["2", "0"]


def test_a_changed_tree_is_named(clone, tmp_path, monkeypatch):
    (clone / "Makefile").write_text(MAKEFILE + "other:\n\t@true\n")
    assert targets.commit(clone).endswith(" with changes")


def test_a_folder_without_a_makefile_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(targets, "RECORD", tmp_path / "targets.md")
    assert targets.main([str(tmp_path), "quick"]) == 1
    assert not (tmp_path / "targets.md").exists()


def test_a_later_run_keeps_the_rows_that_it_leaves_out(clone, tmp_path, monkeypatch):
    record = tmp_path / "targets.md"
    monkeypatch.setattr(targets, "RECORD", record)
    targets.main([str(clone), "quick", "broken"])
    targets.main([str(clone), "slow", "broken"])
    rows = [line.split("|")[1].strip() for line in record.read_text().splitlines() if line.startswith("| `make")]
    assert rows == ["`make slow`", "`make broken`", "`make quick`"]


def test_an_earlier_row_reads_back():
    assert targets.earlier("| `make slow` | abc123 | 1.5 | 0 |") == {
        "slow": {"target": "slow", "revision": "abc123", "minutes": 1.5, "status": 0}}


def test_a_garbled_earlier_row_fails():
    with pytest.raises(targets.TargetError, match="does not read"):
        targets.earlier("| `make quick` | abc123 | soon | 0 |")


def test_a_record_alone_is_no_change_to_the_commit(tmp_path, monkeypatch):
    from verta import kit
    for folder in ("doc", "circuits"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "a.txt").write_text("a\n")
    for command in (["git", "init", "-q"], ["git", "add", "."],
                    ["git", "-c", "user.name=v", "-c", "user.email=v@v", "commit", "-qm", "m"]):
        subprocess.run(command, cwd=tmp_path, check=True)
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    (tmp_path / "doc" / "a.txt").write_text("b\n")
    assert not kit.revision().endswith("with uncommitted changes")
    (tmp_path / "circuits" / "a.txt").write_text("b\n")
    assert kit.revision().endswith("with uncommitted changes")
