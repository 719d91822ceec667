"""Half-step study"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from sluice.characterise.function import load_function
from sluice.characterise.pace import paced
from sluice.characterise.setup import corner_of, read_setup
from sluice.characterise.sidestates import chosen_at, read_sidestates
from sluice.characterise.tables import plan
from sluice.characterise.trial import LOADS_PF, SLEWS_NS, points, run_sweep


def main(argv=None):
    parser = argparse.ArgumentParser(description="Every sweep of a cell at the characteriser's step and at half of it")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="tt_1p20V_25C")
    parser.add_argument("--work", default="build/probe/halfstep")
    parser.add_argument("--jobs", type=int, default=8)
    arguments = parser.parse_args(argv)

    setup = read_setup()
    corner = paced([corner_of(setup, arguments.corner)], setup.options, Path(arguments.work) / "pace")[0]
    function = load_function(arguments.cell)
    path = Path("cells") / arguments.cell / "sidestates.json"
    planned = plan(function, chosen_at(function, read_sidestates(function, path), corner, path))
    netlist = Path("build/extracted") / f"{arguments.cell}.spice"
    print(f"halfstep {arguments.cell} at {corner.name}: {len(planned)} sweeps, "
          f"{datetime.now(timezone.utc):%Y-%m-%d %H:%M UTC}", flush=True)

    # Each sweep at both steps
    jobs = [(index, scale) for index in range(len(planned)) for scale in (1.0, 0.5)]

    def run(job):
        index, scale = job
        folder = Path(arguments.work) / arguments.cell / corner.name / f"sweep{index}-{scale}"
        return run_sweep(function, planned[index].sweep, netlist, corner, setup.options, points(corner.pace), folder,
                         step_scale=scale)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(run, jobs))

    # Largest move of any delay at each table point
    moves = np.zeros((len(SLEWS_NS), len(LOADS_PF)))
    worst = (0.0, "")
    for (index, _), full, half in zip(jobs[::2], results[::2], results[1::2]):
        for at, (one, other) in enumerate(zip(full, half)):
            for side in ("forward", "back"):
                for pin, delay in getattr(one, side).delays.items():
                    move = abs(delay - getattr(other, side).delays[pin])
                    place = np.unravel_index(at, moves.shape)
                    moves[place] = max(moves[place], move)
                    if move > worst[0]:
                        worst = (move, f"{planned[index].sweep.label} ({side} edge, {pin}) at slew "
                                       f"{SLEWS_NS[place[0]] * corner.pace:g} ns, load {LOADS_PF[place[1]]} pF")
    print("largest move in ps, slew down, load across:")
    for row in moves:
        print("  " + " ".join(f"{value * 1e12:6.3f}" for value in row))
    print(f"halfstep {arguments.cell}: largest {worst[0] * 1e12:.3f} ps, {worst[1]}; "
          f"{int((moves > 0.5e-12 * corner.pace).sum())} of {moves.size} points move by more than "
          f"{0.5 * corner.pace:g} ps, the limit at pace {corner.pace}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
