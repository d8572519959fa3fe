import re
import subprocess

import pytest

from cestra import stamp


def test_commit_names_head():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=stamp.ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    assert re.fullmatch(r"[0-9a-f]{7,}( with uncommitted changes)?", stamp.commit())
    assert stamp.commit().startswith(head)


def test_commit_outside_a_checkout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(stamp, "ROOT", tmp_path)
    with pytest.raises(RuntimeError):
        stamp.commit()
