# ---------------------------------------------------------------------------
# records.py   commit, tables and headings of generated records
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


def simple_table(header: list, lines: list) -> str:
    """A reStructuredText simple table, each column as wide as its widest cell."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def join(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, join(header), rule, *map(join, lines), rule])


def heading(text: str, underline: str) -> str:
    return f"{text}\n{underline * len(text)}"
