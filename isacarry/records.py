"""The commit that a record under runs/ was made at."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# sources whose changes a record's figures follow
SOURCES = ("cells", "rtl", "benches", "isacarry", "layout", "signoff")


def revision():
    """Short hash of HEAD, marked when the sources differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    clean = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *SOURCES], cwd=ROOT).returncode == 0
    return head if clean else f"{head}, with uncommitted changes"
