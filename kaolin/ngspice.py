"""ngspice runner"""

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
LOG = "run.log"
TAIL_LINES = 20
ONE_THREAD = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.MULTILINE)


class NgspiceError(Exception):
    """An ngspice run that failed, ran too long or left no output."""


def run(folder, deck, pdk_root, name="run.sp", outputs=(), timeout=None):
    """Run a deck in batch mode in its own folder, and return the text of its log.

    The folder gets the deck as name, a copy of the kit's .spiceinit and the
    log run.log. Each of outputs is a file that the deck must write there.
    A timeout in seconds stops ngspice, and None waits for it to end.
    """
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise NgspiceError(f"no {KIT} .spiceinit at {spiceinit}")
    if not ONE_THREAD.search(deck):
        raise NgspiceError(f"{name} has no line set num_threads=1")

    # Put the kit's .spiceinit beside the deck, because it loads the PSP model
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    (folder / name).write_text(deck)

    # Remove the log and outputs of an earlier run, so that none of them passes for this one
    log = folder / LOG
    for output in (LOG, *outputs):
        (folder / output).unlink(missing_ok=True)

    # Run ngspice
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                                timeout=timeout)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired as expired:
        text = expired.output.decode(errors="replace") if isinstance(expired.output, bytes) else expired.output or ""
        log.write_text(text)
        raise NgspiceError(failure(folder, f"ngspice ran past its time-out of {timeout:g} s", text)) from None

    # Check the exit status and the outputs
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise NgspiceError(failure(folder, f"ngspice failed with exit status {result.returncode}", result.stdout))
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise NgspiceError(failure(folder, "ngspice wrote no " + ", ".join(missing), result.stdout))
    return result.stdout


def failure(folder, reason, text):
    """Return the message of a failed run, with the last lines of its log."""
    lines = [line for line in text.splitlines() if line.strip()][-TAIL_LINES:]
    tail = "\n".join(f"    {line}" for line in lines) if lines else "    (the log is empty)"
    return f"{folder.name}: {reason}, see {folder / LOG}. The log ends\n{tail}"
