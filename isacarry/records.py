"""The commit that a record under runs/ was made at."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# sources whose changes a record's figures follow
SOURCES = ("cells", "rtl", "benches", "isacarry", "layout", "model", "flow", "signoff")


def revision():
    """Short hash of HEAD, marked when the sources differ from it, untracked files too."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    changes = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--", *SOURCES], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout
    clean = not changes.strip()
    return head if clean else f"{head}, with uncommitted changes"
