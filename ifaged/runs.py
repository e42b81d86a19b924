import subprocess
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
SOURCES = ("ifaged", "coefficients", "profiles", "cells")


def commit(paths=SOURCES):
    """the short commit of the work tree, marked where the given paths hold changes"""
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                           text=True, cwd=REPOSITORY).stdout.strip() or "unknown"
    if subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *paths],
                      cwd=REPOSITORY).returncode:
        found += " with uncommitted changes"
    return found
