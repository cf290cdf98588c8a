"""Shared test helpers"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def kaolin(*arguments, timeout=900):
    """Run python -m kaolin from the repository root and return the finished process."""
    print("kaolin " + " ".join(str(argument) for argument in arguments))
    result = subprocess.run(
        [sys.executable, "-m", "kaolin", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=timeout,
    )
    print(result.stdout)
    print(result.stderr)
    return result


def replace_once(path, old, new):
    """Replace text that occurs exactly once in a file."""
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} occurs {text.count(old)} times in {path}"
    path.write_text(text.replace(old, new))


def read_table(path):
    """Return the rows of a whitespace table under its header line, each as a dict of strings, skipping * lines."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("*")]
    header, *rows = lines
    return [dict(zip(header, row)) for row in rows]
