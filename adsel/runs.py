import subprocess
from pathlib import Path

from adsel.template import ROOT


def commit_name():
    """The checkout's short commit, marked where tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        # Without the index refresh this read takes no lock while others work in the tree.
        dirty = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--untracked-files=no"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head + (" with uncommitted changes" if dirty else "")


def read_pending(path):
    """{key: reason} of each row of a pending list; '#' lines are comments."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no pending list")
    rows = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, *reason = line.split(None, 1)
        rows[key] = reason[0].strip() if reason else ""
    return rows
