import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kayra.toml"
TRANSISTOR_BENCHES = ("osc", "codestep", "droop", "mismatch", "readout", "loop")


def read_values(path):
    """{(row, where): (value, unit)} from the values.csv that signoff sim leaves."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no values file: {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path} lacks the columns {sorted(missing)}")
        values = {}
        for line in reader:
            values[line["row"], line["where"]] = (line["value"], line["unit"])
    return values


def side_by_side(base, changed):
    """Rows present in either run, each with both values; a row that one run lacks reads 'none'."""
    keys = sorted(set(base) | set(changed))
    if not keys:
        raise ValueError("neither run printed a row")
    table = []
    for key in keys:
        unit = (base.get(key) or changed.get(key))[1]
        first = base[key][0] if key in base and base[key][0] != "" else "none"
        second = changed[key][0] if key in changed and changed[key][0] != "" else "none"
        table.append((key[0], key[1], first, second, unit))
    return table


def earlier_rows(values, changed):
    """The rows of an earlier run that the new run printed, matched by row and corner.

    A whole signoff run prints every bench's rows, so only those the new run also printed are kept.
    """
    if not changed:
        raise ValueError("the new run printed no row to match")
    return {key: value for key, value in same_places(values, changed).items() if key in changed}


def same_places(base, changed):
    """The as-is rows filed under the new run's places, where the new run adds its settings to the corner."""
    places = {(row, where.split()[0]): (row, where) for row, where in changed}
    return {places.get((row, where.split()[0]), (row, where)): value for (row, where), value in base.items()}


def simulate(bench, corners, out, at=None, jobs=8):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corners, "--out", str(out), "-j", str(jobs)]
    for setting in at or ():
        command += ["--at", setting]
    print("$ " + " ".join(command), flush=True)
    with open(Path(out).with_suffix(".log"), "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"# {bench}: signoff sim exited {result.returncode}; see {Path(out).with_suffix('.log')}")
    return result.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description="a bench at its corners, as is and with a setting changed")
    parser.add_argument("--bench", action="append", choices=TRANSISTOR_BENCHES)
    parser.add_argument("--corner", default="tt,ss,ff")
    parser.add_argument("--at", action="append", required=True,
                        help="the change, as signoff sim takes it (wire_c=3e-16); may repeat")
    parser.add_argument("--out", default=str(ROOT / "build" / "compare"))
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--base-values",
                        help="values.csv of an earlier signoff run of the same design, whose rows stand as the "
                             "as-is figures in place of a new run")
    args = parser.parse_args(argv)

    change = ",".join(args.at)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = []
    lines = []
    verdicts = []
    for bench in args.bench or TRANSISTOR_BENCHES:
        base_dir, changed_dir = out / f"{bench}_base", out / f"{bench}_changed"
        codes = (0 if args.base_values else simulate(bench, args.corner, base_dir, None, args.jobs),
                 simulate(bench, args.corner, changed_dir, args.at, args.jobs))
        try:
            changed = read_values(changed_dir / "spec" / "values.csv")
            if args.base_values:
                base = earlier_rows(read_values(args.base_values), changed)
            else:
                base = same_places(read_values(base_dir / "spec" / "values.csv"), changed)
            table = side_by_side(base, changed)
        except (FileNotFoundError, ValueError) as exc:
            failed.append(f"{bench}: {exc}")
            continue
        if any(codes):
            failed.append(f"{bench}: signoff sim exited {codes}")
        for row, where, first, second, unit in table:
            lines.append(f"{bench:9s} {row:22s} {where:10s} {first:>12s} {second:>12s} {unit}")
        # signoff's own table of the changed run, as it printed it
        table_md = changed_dir / "spec" / "table.md"
        if table_md.is_file():
            verdicts.append(f"## {bench} with {change}\n" + table_md.read_text())
        else:
            failed.append(f"{bench}: no signoff table {table_md}")

    header = f"{'bench':9s} {'row':22s} {'where':10s} {'as is':>12s} {change:>12s} unit"
    if args.base_values:
        header = f"# as is: {args.base_values}\n" + header
    print(header)
    print("\n".join(lines))
    (out / "table.txt").write_text(header + "\n" + "\n".join(lines) + "\n")
    if verdicts:
        print("\n".join(verdicts))
        (out / "signoff_tables.md").write_text("\n".join(verdicts))
    for item in failed:
        print(f"FAILED {item}")
    return 1 if failed else 0


if __name__ == "__main__":
    os.chdir(ROOT)
    sys.exit(main())
