# ---------------------------------------------------------------------------
# records.py   commit named by a generated record
# ---------------------------------------------------------------------------

import subprocess
from pathlib import Path


def commit_name(left_out: Path, error: type[Exception], root: Path | None = None) -> str:
    """Short hash of HEAD, marked when the tree differs from it.

    left_out (the record or plot folder itself) is not counted, because every
    run rewrites it and the runs after the first would otherwise name a tree
    that is clean but for it.
    """
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                          cwd=root, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{left_out}"],
                            cwd=root, capture_output=True, text=True)
    if head.returncode or status.returncode:
        raise error(f"git can't name the commit: {(head.stderr or status.stderr).strip()}")
    return head.stdout.strip() + " with uncommitted changes" * bool(status.stdout.strip())
