import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kayra import codestep, spice  # noqa: E402


def rows_of(results):
    """The three rows of a run: worst fine step, worst hop step and slowest settling."""
    worst = {kind: max(figure.short_pct for result in results for (each, _), found in result.figures.items()
                       if each == kind for _, figure in found) for kind in ("fine", "hop")}
    return worst["fine"], worst["hop"], max(result.hold.second_pct() for result in results)


def against_whole_samplers(results, folder, corner):
    """Every deck again with the whole samplers, with the figures of both side by side."""
    before = spice.cpu_seconds()
    whole = codestep.replay(results, folder / "whole", corner)
    print(f"# whole samplers: {(spice.cpu_seconds() - before) / 60:.2f} CPU minutes for the same decks")
    for now, then in zip(results, whole):
        name = now.plan.name
        print(f"# {name} held hop: settled {now.hold.settled * 1e12:.3f} ps, whole "
              f"{then.hold.settled * 1e12:.3f} ps ({100 * (now.hold.settled / then.hold.settled - 1):+.3f}%); "
              f"second period {now.hold.departure[1]:+.4f}%, whole {then.hold.departure[1]:+.4f}%; "
              f"within {codestep.HOLD_LIMIT}% from period {now.hold.cycles}, whole {then.hold.cycles}")
        print(f"# {name} recentre {now.recentre[0]:+.2f} {now.recentre[1]:+.2f} codes, whole "
              f"{then.recentre[0]:+.2f} {then.recentre[1]:+.2f}")
        for key, found in now.figures.items():
            other = dict(then.figures[key])
            for point, figure in sorted(found, key=lambda item: item[0]):
                print(f"# {name} {key[0]} {key[1]} point {point[0]} {point[1]}: phase {figure.phase:.3f} whole "
                      f"{other[point].phase:.3f}, short {figure.short_pct:.4f}% whole {other[point].short_pct:.4f}%"
                      f" ({figure.short_pct - other[point].short_pct:+.4f})")
    for label, value, old in zip(("fine_short_pct", "hop_short_pct", "hop_settle_pct"),
                                 rows_of(results), rows_of(whole)):
        print(f"# {label}: {value:.4f} with the held samplers, {old:.4f} with the whole samplers")


def main():
    parser = argparse.ArgumentParser(description="code-step bench of the ring")
    parser.add_argument("--against-whole-samplers", action="store_true",
                        help="run every deck again with the whole samplers and compare")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", f"build/bench/codestep/{corner}"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        results = codestep.run_corner(folder, corner)
    except (spice.SimulationError, ValueError) as exc:
        print(f"# codestep failed: {exc}")
        print(spice.cpu_line())
        sys.exit(1)

    # EVERY STEP
    rows = ["band_set,kind,direction,point,tap,phase,short_pct,worst_period,before_ps,after_ps"]
    worst = {}
    for result in results:
        line = result.line
        print(f"# {result.plan.name}: H = {result.hop} fine codes "
              f"({(line.top - line.top_fast) / line.slope():.2f} unrounded) from the calibration transient's tuning line; "
              f"the settled period moved {result.recentre[0]:+.1f} codes across the hop into the slower band and "
              f"{result.recentre[1]:+.1f} into the faster one; settled periods stay within "
              f"{result.residual:.2f}% of their code's median; {result.short_segments} segments had no settled "
              f"period left")
        single = [deck for deck in result.decks if deck.walk.name != "hold" and len(deck.walk.codes) == 2]
        fills = [deck for deck in single if deck.walk.changes[1].point >= codestep.POINTS]
        print(f"# {result.plan.name}: {len(result.decks) - len(single) - 1} walk decks, "
              f"{len(single) - len(fills)} single-step decks and {len(fills)} single steps into the holes left")
        for deck in result.decks:
            if deck.closer > 1:
                print(f"# {result.plan.name} {deck.walk.name} deck stopped once and ran again with guide corners "
                      f"{deck.closer} times closer")
        hold = result.hold
        print(f"# {result.plan.name} held hop {hold.before} to {hold.after}: settled period "
              f"{hold.settled * 1e12:.3f} ps; the periods after the hop depart "
              + " ".join(f"{value:+.3f}" for value in hold.departure[:8])
              + f" %; within {codestep.HOLD_LIMIT}% from period {hold.cycles} after the hop")
        print(f"hop_settle_{result.plan.name}_pct = {hold.second_pct():.4f}")
        print(f"hop_settle_{result.plan.name}_cycles = {hold.cycles}")
        for (kind, direction), found in result.figures.items():
            point, figure = codestep.worst_of(found)
            gap = codestep.largest_gap([each.phase for _, each in found])
            print(f"# {result.plan.name} {kind} {direction}: worst {figure.short_pct:.3f}% at point {point[0]} on "
                  f"{point[1]} (phase {figure.phase:.4f}), period {figure.worst:+d} from the step; "
                  f"{len(found)} steps on the taps, largest hole {gap:.4f} of the cycle")
            if kind not in worst or figure.short_pct > worst[kind][0]:
                worst[kind] = (figure.short_pct, result.plan.name, direction, point, figure.phase)
            for number, each in sorted(found, key=lambda item: item[0]):
                rows.append(f"{result.plan.name},{kind},{direction},{number[0]},{number[1]},{each.phase:.4f},"
                            f"{each.short_pct:.4f},{each.worst},{each.before * 1e12:.3f},{each.after * 1e12:.3f}")
    (folder / "codestep_steps.csv").write_text("\n".join(rows) + "\n")

    settle = max(results, key=lambda result: result.hold.second_pct())
    print(f"# slowest settling: {settle.plan.name} bands, hop {settle.hold.before} to {settle.hold.after}")
    print(f"hop_settle_pct = {settle.hold.second_pct():.4f}")
    for kind in ("fine", "hop"):
        value, name, direction, point, phase = worst[kind]
        print(f"# worst {kind} step: {name} bands, {direction}, point {point[0]} on {point[1]} (phase {phase:.4f})")
        print(f"{kind}_short_pct = {value:.3f}")
    print(spice.cpu_line())

    if args.against_whole_samplers:
        try:
            against_whole_samplers(results, folder, corner)
        except (spice.SimulationError, ValueError) as exc:
            print(f"# the decks with the whole samplers failed: {exc}")
            sys.exit(1)


if __name__ == "__main__":
    main()
