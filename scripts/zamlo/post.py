# ---------------------------------------------------------------------------
# post.py
# Run folder and error exit shared by the post scripts
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path


def run_file(name: str) -> Path:
    """Path of a file that the bench's ngspice run wrote in its own folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def run(main, label: str) -> None:
    """Call main; on any error print the reason, print no figure, and exit 1."""
    try:
        main()
    except Exception as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
