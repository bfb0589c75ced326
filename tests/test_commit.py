"""A record names a commit that holds everything that made it"""

import subprocess

import pytest

from thimod import model_records


def git(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.com", *arguments], cwd=folder, check=True,
                   capture_output=True)


def test_a_clean_tree_gives_its_commit_and_a_changed_one_is_refused(tmp_path):
    print("a made-up repository with one committed file, then a change to it")
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.sp").write_text("* deck\n")
    git(tmp_path, "add", "deck.sp")
    git(tmp_path, "commit", "-q", "-m", "deck")
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=tmp_path, capture_output=True, text=True, check=True).stdout.strip()
    assert model_records.commit(tmp_path) == head

    # an untracked file leaves the commit whole, a change to a tracked one does not
    (tmp_path / "notes.txt").write_text("scratch\n")
    assert model_records.commit(tmp_path) == head
    (tmp_path / "deck.sp").write_text("* deck, changed\n")
    with pytest.raises(model_records.RecordError, match="uncommitted changes .*deck.sp"):
        model_records.commit(tmp_path)


def test_a_folder_outside_any_repository_is_refused(tmp_path):
    with pytest.raises(model_records.RecordError, match="cannot read the commit"):
        model_records.commit(tmp_path)
