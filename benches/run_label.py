"""Names of the commit and of the run that a plot or a generated file comes from."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# A folder of `signoff sim CONFIG BENCH`, and a whole signoff run's folder in
# this checkout or in another one (a CI clone)
SIM_FOLDER = re.compile(r"build/signoff/(?P<config>[\w-]+)\.sim\.(?P<bench>\w+)/spec/(?P=bench)/(?P<corner>\w+)/")
WHOLE_RUN = re.compile(r"^(?P<checkout>.*?)/?build/signoff/(?P<config>[\w-]+)/spec/(?P<bench>\w+)/(?P<corner>\w+)/")


def head(folder):
    """The short HEAD commit of the checkout at folder, or None where git gives none."""
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None
    return found or None


def commit_label():
    """This checkout's commit, and whether tracked files differ from it."""
    commit = head(ROOT)
    if commit is None:
        return "no git commit"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return f"commit {commit}" + (" with local changes" if changed else "")


def config_in(checkout, name):
    """The configuration file of that name under signoff/ or corners/ of a checkout, or None."""
    for folder in ("signoff", "corners"):
        config = Path(folder) / f"{name}.toml"
        if (checkout / config).is_file():
            return config
    return None


def run_name(path):
    """The signoff command that left a file at path, or the path itself for a hand-made one."""
    path = Path(path).resolve()
    shown = str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
    match = SIM_FOLDER.search(shown)
    if match:
        config = config_in(ROOT, match["config"])
        return f"signoff sim {config} {match['bench']} --corner {match['corner']}" if config else shown
    match = WHOLE_RUN.match(str(path))
    if not match:
        return shown
    checkout = Path(match["checkout"] or "/")
    config = config_in(checkout, match["config"])
    if config is None:
        return shown
    commit = head(checkout)
    at = f" at commit {commit}" if commit else ""
    return f"signoff run {config}{at}, bench {match['bench']} at {match['corner']}"
