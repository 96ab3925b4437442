import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent.parent
sys.path.insert(0, str(ROOT))

from kayra.model.tables import OscTable  # noqa: E402

# Fastest code of each table made from the tt table: 4% short of FCW 20, so calibration must fail,
# and 3% above it, so a 35 mV droop saturates the fine code on band 0.
TARGETS = {"tt_short": 4.8e9, "tt_edge": 5.15e9}


def shortened(table, fastest_hz=TARGETS["tt_short"]):
    """A copy of the table with every period stretched so that its fastest code runs at fastest_hz."""
    fastest = min(table.fit_at(temp).period(0, 0) for temp in table.temperatures)
    scale = (1.0 / fastest_hz) / fastest
    if not scale > 1.0:
        raise ValueError(f"the table's fastest code is already below {fastest_hz / 1e9:.2f} GHz")
    source = (f"{table.source}; stretched by {scale:.5f} so the fastest code (band 0, fine 0) runs at "
              f"{fastest_hz / 1e9:.2f} GHz at the faster temperature end, by tests/cases/logic/short_table.py")
    return table.scaled(scale, source)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tests/cases/logic/short_table.py")
    parser.add_argument("--table", default=str(ROOT / "tests" / "cases" / "tables" / "tt.json"))
    parser.add_argument("--out", default=str(Path(__file__).parent))
    args = parser.parse_args(argv)
    table = OscTable.load(args.table)
    for name, fastest_hz in TARGETS.items():
        shortened(table, fastest_hz).save(Path(args.out) / f"{name}.json")
    return 0


if __name__ == "__main__":
    sys.exit(main())
