"""All-point side-state study"""

import argparse
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from sluice.characterise.function import load_function
from sluice.characterise.ngspice import Clock
from sluice.characterise.pace import paced
from sluice.characterise.setup import corner_of, read_setup
from sluice.characterise.sidestates import candidates, screen
from sluice.characterise.trial import LOADS_PF, SLEWS_NS
from sluice.study.slowest import table_delays


def main(argv=None):
    parser = argparse.ArgumentParser(description="Every side state of a cell at every point of one corner's "
                                                 "table, against the committed Liberty")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="tt_1p20V_25C")
    parser.add_argument("--work", default="build/probe/allpoints")
    parser.add_argument("--jobs", type=int, default=8)
    arguments = parser.parse_args(argv)

    setup = read_setup()
    corner = paced([corner_of(setup, arguments.corner)], setup.options, Path(arguments.work) / "pace")[0]
    function = load_function(arguments.cell)
    tables = table_delays(corner.lib[0], function, corner)
    netlist = Path("build/extracted") / f"{arguments.cell}.spice"
    print(f"allpoints {arguments.cell} at {corner.name}: {len(candidates(function))} side states, "
          f"{datetime.now(timezone.utc):%Y-%m-%d %H:%M UTC}", flush=True)

    # Every state over the whole table, forward edge only
    clock = Clock()
    everywhere = [(slew, load) for slew in range(len(SLEWS_NS)) for load in range(len(LOADS_PF))]
    states = screen(function, netlist, corner, setup.options, Path(arguments.work) / arguments.cell / corner.name,
                    arguments.jobs, clock, everywhere)
    measured = [{arc: np.array(delays).reshape(tables[arc].shape) for arc, delays in delays_by_arc.items()}
                for _, _, delays_by_arc in states]

    # Table against the slowest state at every point
    print("arc, largest share of the table below and above the slowest state over the whole table, and where:")
    worst = []
    for arc, table in tables.items():
        slowest = np.max([delays[arc] for delays in measured if arc in delays], axis=0)
        share = (table - slowest) / slowest
        low, high = np.unravel_index(share.argmin(), share.shape), np.unravel_index(share.argmax(), share.shape)
        worst.append(share.min())
        print(f"  {arc.name:14} {share.min() * 100:+.3f}% at {SLEWS_NS[low[0]] * corner.pace:g} ns, "
              f"{LOADS_PF[low[1]]:g} pF; {share.max() * 100:+.3f}% at {SLEWS_NS[high[0]] * corner.pace:g} ns, "
              f"{LOADS_PF[high[1]]:g} pF", flush=True)
    print(f"allpoints {arguments.cell} at {corner.name}: the table lies at most {-min(worst) * 100:.3f}% below the "
          f"slowest state; {clock.jobs} sweeps took {clock.seconds / 60:.1f} core-minutes", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
