"""Checked-out revision"""

import subprocess


def tracked_changes(root):
    """Return the tracked files that differ from the checked-out commit, or None outside git."""
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                            capture_output=True, text=True)
    if status.returncode != 0:
        return None
    return [line[3:] for line in status.stdout.splitlines() if line.strip()]


def revision(root):
    """Name the checked-out commit, and whether tracked files differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if commit.returncode != 0:
        return "a tree outside git"
    changed = tracked_changes(root)
    return f"commit {commit.stdout.strip()}" + (" plus uncommitted changes" if changed else "")
