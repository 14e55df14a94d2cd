"""The commit that a generated table names."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def describe(root=ROOT):
    """Short hash of HEAD, with a note when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True, check=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")
