# ---------------------------------------------------------------------------
# test_records.py   commit named by a generated record
# ---------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from zamlo.records import commit_name


def git(folder, *words):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *words],
                   cwd=folder, check=True, capture_output=True)


@pytest.fixture
def repository(tmp_path):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "record.rst").write_text("first\n")
    (tmp_path / "deck.sp").write_text("title\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def head(folder):
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder,
                          capture_output=True, text=True, check=True).stdout.strip()


def test_clean_tree(repository):
    assert commit_name(Path("doc/record.rst"), ValueError, repository) == head(repository)


def test_the_record_itself_is_not_counted(repository):
    (repository / "doc" / "record.rst").write_text("rewritten\n")
    assert commit_name(Path("doc/record.rst"), ValueError, repository) == head(repository)


@pytest.mark.parametrize("change", ["deck.sp", "new.sp"])
def test_other_changes_are_named(repository, change):
    (repository / change).write_text("changed\n")
    name = commit_name(Path("doc/record.rst"), ValueError, repository)
    assert name == head(repository) + " with uncommitted changes"


def test_no_repository_fails(tmp_path):
    with pytest.raises(KeyError, match="can't name the commit"):
        commit_name(Path("doc/record.rst"), KeyError, tmp_path)
