"""Study records"""

import hashlib
import subprocess


def git(repository, *arguments):
    """Return the output of a git command in repository, or None where it fails."""
    run = subprocess.run(["git", "-C", str(repository), *arguments], capture_output=True, text=True)
    return run.stdout.strip() if run.returncode == 0 else None


def netlist_commit(repository, netlist, root, study):
    """Return the short HEAD commit of repository where it holds the netlist as it stands, else None."""
    data = netlist.read_bytes()
    blob = hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()
    relative = netlist.relative_to(root).as_posix()
    if git(repository, "rev-parse", f"HEAD:{relative}") == blob:
        return git(repository, "rev-parse", "--short", "HEAD")
    print(f"{study}: the HEAD of {repository} holds another {relative}, so the outputs name no commit", flush=True)
    return None


def aligned(lines):
    """Return rows of words as lines of left-aligned columns."""
    widths = [max(len(row[index]) for row in lines if index < len(row)) for index in range(max(map(len, lines)))]
    return ["  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in lines]


def origins(records, quote=""):
    """Return each command that made the runs, with the commit of its netlist."""
    made = sorted({(record["command"], record["commit"] or "") for record in records})
    return [f"{quote}{command}{quote} on " + (f"the netlist of commit {commit}" if commit else "an uncommitted netlist")
            for command, commit in made]
