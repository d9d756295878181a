"""The model bench: block simulations at one corner, then the model over 40 mismatch seeds."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import figures, params, sim_comparator, sim_ladder, spice, track


def block_parameters(folder, header, netlist, spreads=True):
    """Parameters of the model from the ladder, front-end and comparator simulations, run side by side.

    With spreads the mismatch runs and the T/H on a sine are made too; the adc bench's nominal model, which
    converts DC levels, leaves them out.
    """
    folder = Path(folder)
    start = time.time()
    with ThreadPoolExecutor(max_workers=3) as pool:
        ladder = pool.submit(sim_ladder.simulate, folder / "ladder", header, netlist,
                             **({} if spreads else {"mismatch_seeds": ()}))
        comparator = pool.submit(sim_comparator.simulate, folder / "comparator", header, netlist,
                                 **({} if spreads else {"mismatch_seed": None}))
        sine = pool.submit(track.simulate, folder / "track", header, netlist) if spreads else None
        table = ladder.result() | comparator.result() | (sine.result() if sine else {})
    path = folder / "model_parameters.json"
    params.save(table, path, spreads)
    return params.load(path, spreads), time.time() - start


def main():
    inputs = spice.signoff_inputs()
    parameters, seconds = block_parameters(inputs["dir"], inputs["header"], inputs["netlist"])
    results = figures.over_seeds(parameters)
    comparator, ladder, front = parameters["comparator"], parameters["ladder"], parameters["front_end"]
    print(f"# block simulations took {seconds / 60:.1f} minutes")
    print("# comparator noise is an estimate from .noise at the preamplifier's operating point")
    shown = {name: results[name] for name in ("dnl_lsb", "inl_lsb", "sndr_db", "dnl_lsb_mean", "inl_lsb_mean",
                                              "sndr_db_mean", "residual_mv", "residual_mv_mean", "worst_dnl_seed",
                                              "seeds")}
    shown |= {"trim_step_mv": (comparator["trip_mv"]["s1m15"] - comparator["trip_mv"]["s0m15"]) / 31,
              "noise_rms_estimate_mv": comparator["noise_rms_mv"], "sigma_trip_mv": comparator["sigma_trip_mv"],
              "sigma_rs_pct": 100 * ladder["sigma_rs"], "sigma_rf_pct": 100 * ladder["sigma_rf"],
              "settle_fraction": front["settle_fraction"],
              "pedestal_max_mv": max(abs(value) for value in front["pedestal_mv"]),
              "connection_max_mv": max(abs(value) for value in front["connection_mv"]),
              "track_delay_span_ns": max(parameters["track"]["delay_ns"]) - min(parameters["track"]["delay_ns"]),
              "block_minutes": seconds / 60}
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, params.ParameterError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
