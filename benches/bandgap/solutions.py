"""bandgap benches' count of second solutions, from a deck's run.log."""
from __future__ import annotations

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from pigment_ring.spice import second_solutions  # noqa: E402


def main() -> int:
    try:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    except KeyError:
        print("solutions.py: SIGNOFF_DIR is not set (signoff sets it for a post script)", file=sys.stderr)
        return 2
    if not log.is_file():
        print(f"solutions.py: {log} does not exist", file=sys.stderr)
        return 1
    print(f"second_solutions = {second_solutions(log.read_text())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
