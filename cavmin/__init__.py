import subprocess
from pathlib import Path

__version__ = "0.1.0"


class CavminError(Exception):
    """An input, run or check that cannot give a result."""


def source_commit():
    """The commit of the sources, marked +changes where tracked files differ from it; results and samples do not count."""
    top = Path(__file__).parent.parent
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=top, capture_output=True, text=True)
    if done.returncode:
        return "no commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc/results", ":(exclude)lib"],
                           cwd=top, capture_output=True, text=True)
    return done.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")
