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


# ALLOWANCES
def over_limit(ours, hd, limit):
    """ours more than limit times hd, a figure at the limit being within it. A product of LEF sizes
    can miss the limit in its last bit, so the limit takes 1e-9 of room."""
    return ours > limit * hd * (1 + 1e-9)


def pending_problems(prefix, judged, rows):
    """judged is {name: (past, text)}. An item past its limit needs its row with a reason, and a row
    for an item within its limit, or for no item judged, is stale."""
    problems = []
    for name, (past, text) in judged.items():
        key = prefix + name
        if past and key not in rows:
            problems.append(f"{name}: {text}, and signoff/pending has no {key}")
        elif past and not rows[key]:
            problems.append(f"{key}: on signoff/pending with no reason")
        elif not past and key in rows:
            problems.append(f"{key}: on signoff/pending but {text}")
    for key in sorted(rows):
        if key.startswith(prefix) and key[len(prefix):] not in judged:
            problems.append(f"{key}: on signoff/pending but names no cell of this run")
    return problems


def write_report(path, lines, problems):
    """Writes a Markdown report, with a Failures section where there are problems."""
    if problems:
        lines = lines + ["", "## Failures", ""] + [f"- {text}" for text in problems]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
