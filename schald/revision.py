# ----------------------------------------------------------------------------
# revision.py    Commit that a recorded run was made on
# ----------------------------------------------------------------------------

import subprocess


def describe(root):
    """Short hash of HEAD, marked when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                          capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           cwd=root, capture_output=True, text=True).stdout.strip()
    return head + (" with local changes" if dirty else "")
