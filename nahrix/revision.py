"""Checked-out revision"""

import subprocess


def revision(root):
    """Name the checked-out commit, and whether tracked files differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if commit.returncode != 0:
        return "a tree outside git"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                             capture_output=True, text=True).stdout.strip()
    return f"commit {commit.stdout.strip()}" + (" plus uncommitted changes" if changed else "")
