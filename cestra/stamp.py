"""The commit that a generator runs on, for the first line of what it writes."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit():
    """The short hash of HEAD, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"cannot read the commit of {ROOT}: {error}") from None
    if not head:
        raise RuntimeError(f"git gave no commit for {ROOT}")
    return f"{head} with uncommitted changes" if changed else head
