"""Search of mirror units and sense amplifier"""

import argparse
import itertools
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace

from grismo.sizing import cmfb, fcs, report
from grismo.sizing.device import TableError, Tables
from grismo.sizing.tables import cores
from grismo.sizing.fcs import IB_POINTS, Size

# Candidates: mirror units, steering pair, sense inputs and loads, and the sense tails against ibcm
NMOS_UNITS = (Size(10.0, 2.0), Size(20.0, 2.0), Size(40.0, 2.0))
PMOS_UNITS = (Size(20.0, 2.0), Size(40.0, 2.0))
STEERING = (Size(10.0, 0.5), Size(11.0, 0.5), Size(12.0, 0.5), Size(14.0, 0.5))
SENSE_INPUTS = (Size(14.0, 1.0), Size(20.0, 1.0), Size(28.0, 1.0))
SENSE_LOADS = (Size(8.0, 0.8), Size(10.0, 0.8), Size(12.0, 0.8), Size(12.0, 1.0), Size(16.0, 1.0))
SENSE_TAILS = ((4, 4), (10, 8))


def candidates(sizes=None, sense=None):
    """Return every (FCS sizes, sense sizes) pair of the grid around the given sizes."""
    sizes = fcs.FcsSizes() if sizes is None else sizes
    sense = cmfb.SenseSizes() if sense is None else sense
    grid = itertools.product(NMOS_UNITS, PMOS_UNITS, STEERING, SENSE_INPUTS, SENSE_LOADS, SENSE_TAILS)
    return [(replace(sizes, nmos_unit=nmos, pmos_unit=pmos, steering=steering),
             replace(sense, input=sense_input, load=load, tail_units=tail, bias_units=bias))
            for nmos, pmos, steering, sense_input, load, (tail, bias) in grid]


def figures(candidate):
    """Return the worst figures of one candidate over every corner and IB, or the error it met."""
    sizes, sense = candidate
    tables = Tables()
    constants = report.design_constants()
    worst = {"phase margin": 90.0, "cm error": 0.0, "saturation": 9.0, "trim used": 0.0}
    try:
        for corner in fcs.corners():
            least = report.saturation(tables, sizes, sense, corner, constants)
            worst["saturation"] = min([worst["saturation"]] + [margin for margin, _ in least.values()])
            for ib in IB_POINTS:
                budget = cmfb.budget(tables, sizes, sense, corner.name, corner.vdd, ib, constants)
                worst["cm error"] = max(worst["cm error"], budget.total)
                if budget.terms:
                    loop = cmfb.loop(tables, sizes, sense, corner.name, corner.vdd, ib, budget.fraction)
                    worst["phase margin"] = min(worst["phase margin"], loop.phase_margin)
    except TableError as error:
        return candidate, None, str(error)
    worst["supply"] = report.supply_current(sizes, sense, 20e-6)
    return candidate, worst, ""


def meets_goals(worst):
    """Return whether the worst figures meet every limit and goal that the search judges."""
    return (worst["phase margin"] >= cmfb.PHASE_MARGIN_GOAL and worst["cm error"] <= cmfb.CM_ERROR_GOAL
            and worst["saturation"] >= fcs.SATURATION_LIMIT and worst["supply"] <= fcs.SUPPLY_GOAL)


def least_margin(worst):
    """Return the least margin to the goals, each relative to its goal; negative where one is short."""
    return min((worst["phase margin"] - cmfb.PHASE_MARGIN_GOAL) / cmfb.PHASE_MARGIN_GOAL,
               (cmfb.CM_ERROR_GOAL - worst["cm error"]) / cmfb.CM_ERROR_GOAL,
               (worst["saturation"] - fcs.SATURATION_LIMIT) / fcs.SATURATION_LIMIT,
               (fcs.SUPPLY_GOAL - worst["supply"]) / fcs.SUPPLY_GOAL)


def rank(results):
    """Order the results by their least relative margin to the goals, greatest first."""
    return sorted([entry for entry in results if entry[1] is not None], key=lambda entry: -least_margin(entry[1]))


def describe(candidate):
    sizes, sense = candidate
    return (f"NMOS unit {sizes.nmos_unit.w:g}/{sizes.nmos_unit.l:g}, PMOS unit {sizes.pmos_unit.w:g}/"
            f"{sizes.pmos_unit.l:g}, steering {sizes.steering.w:g}/{sizes.steering.l:g}, sense input {sense.input.w:g}/{sense.input.l:g}, load "
            f"{sense.load.w:g}/{sense.load.l:g}, tails {sense.tail_units}:{sense.bias_units}")


def main(argv=None):
    """Rank the grid and say whether the sizes in the code are its pick."""
    parser = argparse.ArgumentParser(description="Rank a grid of sizes and compare its pick with the code's")
    parser.add_argument("-j", "--jobs", type=cores, default=os.cpu_count() or 1, help="candidates at a time")
    args = parser.parse_args(argv)
    grid = candidates()
    print(f"search: {len(grid)} candidates on {args.jobs} cores")
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(figures, grid))
    failed = [entry for entry in results if entry[1] is None]
    for candidate, _, error in failed:
        print(f"search: {describe(candidate)} left the tables: {error}")
    ranked = rank(results)
    print(f"  {'candidate':96} {'PM deg':>7} {'cm mV':>6} {'sat mV':>7} {'supply':>7} {'margin':>7}")
    for candidate, worst, _ in ranked[:15]:
        print(f"  {describe(candidate):96} {worst['phase margin']:7.1f} {worst['cm error'] * 1e3:6.1f} "
              f"{worst['saturation'] * 1e3:7.1f} {worst['supply'] * 1e6:7.0f} {100 * least_margin(worst):6.1f}%")
    print("  margin: the least margin to the goals (phase margin, common-mode error, saturation, supply), "
          "each relative to its goal")
    if not ranked or not meets_goals(ranked[0][1]):
        print("search: no candidate meets every goal")
        return 1
    pick = ranked[0][0]
    chosen = (fcs.FcsSizes(), cmfb.SenseSizes())
    if pick != chosen:
        print(f"search: the pick ({describe(pick)}) is not the sizes in the code ({describe(chosen)})")
        return 1
    print(f"search: the sizes in the code are the pick: {describe(pick)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
