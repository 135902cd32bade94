"""Table of the trim-code sweep against the calibration bench's search, from one `make trim-sweep` run.

Run as `python3 -m pitch_ribbon.trim_sweep FOLDER`, where FOLDER holds the spec/ folder that signoff sim left.
"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(path):
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def runs(folder):
    """Each run that both benches made, as (run name, calibration figures, sweep figures)."""
    calibration = folder / "spec" / "calibration"
    sweep = folder / "spec" / "trim_sweep"
    names = sorted(path.name for path in sweep.iterdir() if path.is_dir())
    if not names:
        raise RuntimeError(f"no sweep runs in {sweep}")
    for name in names:
        pair = [calibration / name / "post.log", sweep / name / "post.log"]
        for path in pair:
            if not path.is_file():
                raise RuntimeError(f"{path} is missing")
        searched, swept = (figures(path) for path in pair)
        if "trim_code" not in searched or "best_code" not in swept:
            raise RuntimeError(f"run {name} has no trim code or no best code (see its post.log)")
        yield name, searched, swept


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m pitch_ribbon.trim_sweep FOLDER", file=sys.stderr)
        return 2
    try:
        table = list(runs(Path(argv[1])))
    except (OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("| run | search code | best code | sweep at search (mV) | sweep at best (mV) | trimmed (mV) | "
          "step (mV) | fit residual (mV) | code 16 less untrimmed (mV) | search less trimmed (mV) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    agreement, off_by = [], []
    for name, searched, swept in table:
        search, best = int(searched["trim_code"]), int(swept["best_code"])
        at_search = swept[f"offset_code{search:02d}_mv"]
        at_best = swept[f"offset_code{best:02d}_mv"]
        raw_difference = swept["offset_code16_mv"] - searched["offset_raw_mv"]
        trimmed_difference = at_search - searched["offset_mv"]
        agreement += [abs(raw_difference), abs(trimmed_difference)]
        off_by.append(abs(search - best))
        print(f"| {name} | {search} | {best} | {at_search:.3f} | {at_best:.3f} | {searched['offset_mv']:.3f} | "
              f"{swept['trim_step_mv']:.3f} | {swept['fit_residual_mv']:.3f} | {raw_difference:+.4f} | "
              f"{trimmed_difference:+.4f} |")
    print()
    for name, _, swept in table:
        print(f"{name}: " + " ".join(f"{swept[f'offset_code{code:02d}_mv']:.3f}" for code in range(32)))
    print()
    print(f"runs = {len(table)}")
    print(f"search_off_best_max = {max(off_by)}")
    print(f"search_at_best = {sum(1 for value in off_by if value == 0)}")
    print(f"sweep_agreement_mv = {max(agreement):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
