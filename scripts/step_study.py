"""Time-step rules of the transition decks against a run at stop/4000, with their cost.

Run from the repository's root: .venv/bin/python scripts/step_study.py
Writes reports/step_study.json, which `ubiety-pi report-liberty` puts into reports/liberty.md.
"""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ubiety_pi.characterise.step_study import make_cells, study  # noqa: E402
from ubiety_pi.kit import CORNERS  # noqa: E402


def parse(argv: list[str] | None = None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", type=Path, default=ROOT / "reports" / "step_study.json")
    parser.add_argument("--candidates", nargs="+", default=["transition/40", "transition/80", "transition/120", "floored/80"])
    parser.add_argument("--cells", nargs="+", default=make_cells(ROOT / "Makefile"), help="default: the Makefile's CELLS")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: cores)")
    return parser.parse_args(argv)


def main() -> int:
    arguments = parse()

    (ROOT / "build").mkdir(exist_ok=True)
    record = study(arguments.candidates, arguments.cells, arguments.corners, ROOT / "build", arguments.jobs)
    for rule in record["rules"]:
        print(f"{rule['rule']:<30} {rule['core_seconds_per_point']:7.3f} core-s per point, worst {rule['share']:.2f} at {rule['point']}")
    arguments.output.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
