import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kayra import codestep, spice  # noqa: E402


def main():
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
    rows = ["band_set,kind,direction,point,phase,short_pct,worst_period,before_ps,after_ps"]
    worst = {}
    for result in results:
        print(f"# {result.plan.name}: H = {result.hop} fine codes from the calibration transient's tuning line; "
              f"the settled period moved {result.recentre[0]:+.1f} codes across the hop into the slower band and "
              f"{result.recentre[1]:+.1f} into the faster one; settled periods stay within "
              f"{result.residual:.2f}% of their code's median; {result.short_segments} segments had no settled "
              f"period left")
        hold = result.hold
        print(f"# {result.plan.name} held hop {hold.before} to {hold.after}: settled period "
              f"{hold.settled * 1e12:.3f} ps; the periods after the hop depart "
              + " ".join(f"{value:+.3f}" for value in hold.departure[:8])
              + f" %; within {codestep.HOLD_LIMIT}% from period {hold.cycles} after the hop")
        print(f"hop_settle_{result.plan.name}_pct = {hold.second_pct():.4f}")
        print(f"hop_settle_{result.plan.name}_cycles = {hold.cycles}")
        for (kind, direction), found in result.figures.items():
            point, figure = codestep.worst_of(found)
            print(f"# {result.plan.name} {kind} {direction}: worst {figure.short_pct:.3f}% at point {point} "
                  f"(phase {figure.phase:.3f}), period {figure.worst:+d} from the step")
            if kind not in worst or figure.short_pct > worst[kind][0]:
                worst[kind] = (figure.short_pct, result.plan.name, direction, point, figure.phase)
            for number, each in sorted(found, key=lambda item: item[0]):
                rows.append(f"{result.plan.name},{kind},{direction},{number},{each.phase:.4f},"
                            f"{each.short_pct:.4f},{each.worst},{each.before * 1e12:.3f},{each.after * 1e12:.3f}")
    (folder / "codestep_steps.csv").write_text("\n".join(rows) + "\n")

    settle = max(results, key=lambda result: result.hold.second_pct())
    print(f"# slowest settling: {settle.plan.name} bands, hop {settle.hold.before} to {settle.hold.after}")
    print(f"hop_settle_pct = {settle.hold.second_pct():.4f}")
    for kind in ("fine", "hop"):
        value, name, direction, point, phase = worst[kind]
        print(f"# worst {kind} step: {name} bands, {direction}, point {point} (phase {phase:.3f})")
        print(f"{kind}_short_pct = {value:.3f}")
    print(spice.cpu_line())


if __name__ == "__main__":
    main()
