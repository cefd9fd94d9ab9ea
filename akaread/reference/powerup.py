import argparse
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from akaread import BUILD, kit, ngspice, render, results, sim
from akaread.reference.benches import NETLIST, SLICE

CORNERS = ("ff_m40", "ss_m40")
SAMPLES = 40
JOBS = 2
OUT = BUILD / "powerup"
RAMP = {"ramp_us": 1, "hold_us": 5, "stop_us": 6, "step_ns": 5}
BAND = 0.02  # of a sample's own value at the end of the run
SHARE = 0.5  # of the nominal sink current at the end of the run
QUANTITIES = ("vref", "vclamp", "isink")
UNITS = {"vref": "v", "vclamp": "v", "isink": "ua"}
FIGURES = tuple(f"{name}_{part}_{UNITS[name]}" for name in QUANTITIES for part in ("end", "low", "high")) + ("vce_max_v",)


class PowerUpError(RuntimeError):
    pass


def mismatch_corner(corner):
    """The corner with every model file's mismatch section in place of its plain one."""
    chosen = dict(corner)
    for key in kit.CORNER_FILES:
        value = corner.get(key, kit.TYPICAL.get(key))
        if value is None:
            raise kit.KitError(f"corner {corner.get('name')!r} has no {key}")
        chosen[key] = f"{value}_mismatch"
    return chosen


def deck(corner, block, slice_netlist, seed=None):
    chosen = mismatch_corner(corner) if seed is not None else corner
    return render.render("benches/powerup.sp.j2", header=kit.corner_header(chosen), block=str(Path(block).resolve()),
                         slice=str(Path(slice_netlist).resolve()), seed=seed, **RAMP)


def run_sample(job):
    """One power-up run, nominal without a seed; its figures, or the reason it failed."""
    corner_name, seed, block, slice_netlist, folder = job
    start = time.monotonic()
    try:
        text = deck(sim.corner(corner_name), block, slice_netlist, seed)
        found = results.parse_figures(ngspice.run_deck(text, folder, "powerup"), FIGURES)
    except (kit.KitError, render.RenderError, ngspice.SimulationError, results.ResultError) as error:
        return {"corner": corner_name, "seed": seed, "error": str(error)}
    return {"corner": corner_name, "seed": seed, "seconds": round(time.monotonic() - start, 1),
            **{name: values[0] for name, values in found.items()}}


def settled(figures, name, band=BAND):
    end = figures[f"{name}_end_{UNITS[name]}"]
    spread = band * abs(end)
    return end - spread <= figures[f"{name}_low_{UNITS[name]}"] and figures[f"{name}_high_{UNITS[name]}"] <= end + spread


def started(figures, nominal_isink, band=BAND, share=SHARE):
    """A sample has started when VREF, VCLAMP and the sink current stay within the band of their own values at
    the end through the last microsecond, and the sink current ends above the share of the nominal run's."""
    if nominal_isink <= 0:
        raise PowerUpError(f"the nominal sink current is {nominal_isink:g} uA, so the nominal run did not start")
    return all(settled(figures, name, band) for name in QUANTITIES) and figures["isink_end_ua"] > share * nominal_isink


def describe(figures, verdict):
    return (f"{figures['corner']} seed {figures['seed']:>3}: VREF {figures['vref_end_v']:.4f} V, "
            f"VCLAMP {figures['vclamp_end_v']:.4f} V, sink {figures['isink_end_ua']:.2f} uA, "
            f"VCE up to {figures['vce_max_v']:.3f} V, {'started' if verdict else 'NOT STARTED'}")


def summarize(runs):
    """The verdicts of one corner from its nominal run and its samples, in that order, and the lines to print."""
    nominal, samples = runs[0], runs[1:]
    failed = [found for found in runs if "error" in found]
    lines = [f"{found['corner']} seed {found['seed'] or 'nominal'} failed: {found['error']}" for found in failed]
    if "error" in nominal:
        return {"error": nominal["error"]}, lines
    try:
        verdicts = [None if "error" in found else started(found, nominal["isink_end_ua"]) for found in samples]
    except PowerUpError as error:
        return {"error": str(error), "nominal": nominal}, lines + [f"{nominal['corner']}: {error}"]
    lines += [describe(found, verdict) for found, verdict in zip(samples, verdicts) if verdict is not None]
    count = sum(1 for verdict in verdicts if verdict)
    seconds = sum(found.get("seconds", 0) for found in runs)
    lines.append(f"{nominal['corner']}: started = {count} of {len(samples)} ({seconds:.0f} s of ngspice)")
    entry = {"started": count, "of": len(samples), "failed_runs": len(failed), "ngspice_seconds": round(seconds, 1),
             "vce_max_v": max(found["vce_max_v"] for found in runs if "error" not in found), "nominal": nominal,
             "samples": [dict(found, started=verdict) for found, verdict in zip(samples, verdicts)]}
    return entry, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m akaread.reference.powerup",
                                     description="bandgap power-up over mismatch samples, outside CI")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--block", default=str(NETLIST), help="bandgap netlist")
    parser.add_argument("--slice", default=str(SLICE), help="csa_slice netlist of the eight idle slices")
    parser.add_argument("--out", default=str(OUT))
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        if arguments.samples < 1 or arguments.jobs < 1:
            raise PowerUpError("--samples and --jobs must be 1 or more")
        for path in (arguments.block, arguments.slice):
            if not Path(path).is_file():
                raise PowerUpError(f"{path} is missing")
        for name in arguments.corners:
            sim.corner(name)
    except (PowerUpError, kit.KitError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1

    # RUNS
    work = [(name, seed, arguments.block, arguments.slice, out / "runs" / name / (f"seed_{seed}" if seed else "nominal"))
            for name in arguments.corners for seed in [None, *range(1, arguments.samples + 1)]]
    start = time.monotonic()
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        done = list(pool.map(run_sample, work))
    seconds = time.monotonic() - start

    # VERDICTS
    report = {"samples": arguments.samples, "band": BAND, "share": SHARE, "seconds": round(seconds, 1), "corners": {}}
    status = 0
    for name in arguments.corners:
        entry, lines = summarize([found for found in done if found["corner"] == name])
        print("\n".join(lines))
        report["corners"][name] = entry
        if "error" in entry or entry["failed_runs"] or entry["started"] < entry["of"]:
            status = 1
    highest = [entry["vce_max_v"] for entry in report["corners"].values() if "vce_max_v" in entry]
    if highest:
        report["vce_max_v"] = max(highest)
        print(f"vce_max_v = {report['vce_max_v']:.4f}")
    print(f"powerup: {len(work)} runs in {seconds:.0f} s")
    out.mkdir(parents=True, exist_ok=True)
    (out / "powerup.json").write_text(json.dumps(report, indent=1) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
