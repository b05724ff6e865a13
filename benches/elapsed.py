import os
import sys
from pathlib import Path


def main() -> int:
    """Print a run's wall time as '<bench>_seconds = N', from its deck's and its log's modification times."""
    if len(sys.argv) != 2:
        print("elapsed.py: expected one argument, the bench's name", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            print(f"elapsed.py: {path}: no such file", file=sys.stderr)
            return 2
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        print(f"elapsed.py: {log} is older than {deck}", file=sys.stderr)
        return 2
    print(f"{sys.argv[1]}_seconds = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
