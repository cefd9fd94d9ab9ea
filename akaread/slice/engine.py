import json
import time
from pathlib import Path

from akaread import BUILD, kit, tables
from akaread.slice import column, estimate
from akaread.slice.clamp import centre_reference, choose_clamp, follower_bitline, neighbour_lengths
from akaread.slice.energy import energy, mirroring_window, switched_capacitance
from akaread.slice.latch import latch_estimates, peak_at_sae, unresolved_band
from akaread.slice.mirrors import (device_points, device_sizes, headroom, mirror_group, offset_budget, settle_time,
                                   slice_area)
from akaread.slice.spec import (CELL_UNITS, FINGER_UNITS, INTEGRATIONS, LATCH_WIDTHS, LOAD, PEAK_AT_SAE, RAIL_OHM,
                                SizingError, bench_timing, corners_for_sizing, greatest, least, load_spec, locked_rows)

OUT = BUILD / "sizing" / "csa_slice.json"
RUNS = BUILD / "runs" / "sizing"


# ENGINE
def size(spec=None, runs=RUNS):
    """Sizes, timing and predictions of csa_slice for a specification."""
    started = time.monotonic()
    spec = spec or load_spec()
    target = spec["target"]
    runs = Path(runs)
    corners = corners_for_sizing()
    locked = kit.corners()
    fits = tables.load_pelgrom()
    rows = locked_rows()
    clamp_limit = (rows["bitline_clamp"]["max"] - rows["bitline_clamp"]["min"]) / 2
    pair, lengths, currents, clamp, tried = choose_clamp(spec, corners, locked, fits, clamp_limit, runs)
    centring = centre_reference(spec, lengths, currents, clamp, runs / "centre", corners)

    # Headroom of the stack with the LRS current, at every corner and the slow and cold crossing.
    spare = {}
    for name, corner in corners.items():
        level = clamp["levels"].get(name, {}).get("lrs_v") or follower_bitline(
            corner, clamp["w"], currents[name]["lrs"], currents[name]["replica"], spec["vbl"])
        spare[name] = headroom(spec, corner, currents[name]["lrs"] * level / spec["vbl"], level, clamp) * 1e3
    tightest = least(spare)
    if spare[tightest] < target["headroom_mv"]:
        raise SizingError(f"headroom: {spare[tightest]:.0f} mV left at {tightest}, target {target['headroom_mv']:g} mV")

    ss, ff, tt = locked["ss_125"], locked["ff_m40"], locked["tt_27"]
    design = {"i_lrs": currents["tt_27"]["lrs"], "i_hrs": currents["tt_27"]["hrs"], "i_ref": currents["tt_27"]["ref"]}
    latches = latch_estimates(clamp, currents, design, runs)
    rising = {key: peak_at_sae(fast) for key, (_, fast) in latches.items()}
    candidates = []
    for finger_units in FINGER_UNITS:
        settle, taus = settle_time(ss, currents["ss_125"], finger_units, clamp, spec)
        for latch_w in LATCH_WIDTHS:
            device = device_sizes(finger_units, clamp, latch_w)
            for integrate in INTEGRATIONS:
                slow, fast = latches[latch_w, integrate]
                if rising[latch_w, integrate] > PEAK_AT_SAE:
                    continue
                commit = (slow["sae_inverter_ps"] + 2 * slow["tau_ps"]) * 1e-3
                offset = offset_budget(tt, currents["tt_27"], finger_units, latch_w, slow["differential_ff"] * 1e-15,
                                       integrate, fits, spec, commit)
                resolve = slow["delay_ns"]
                windows = {"settle_ns": settle, "integrate_ns": integrate, "resolve_ns": resolve}
                switched = switched_capacitance(ff, device, fast["common_ff"] * 1e-15)
                energies = {state: energy(spec, currents["ff_m40"], state, windows, finger_units, switched,
                                          clamp["levels"]["ff_m40"][f"{state}_v"]) for state in ("lrs", "hrs")}
                candidates.append({
                    "area_um2": slice_area(device), "peak_at_sae_v": rising[latch_w, integrate],
                    "finger_units": finger_units, "latch_w": latch_w, "integrate_ns": integrate, "settle_ns": settle,
                    "resolve_ns": resolve, "taus": taus, "slow": slow, "offset": offset, "energy": energies,
                    "device": device,
                })
    if not candidates:
        raise SizingError(f"sense_delay: every latch and integration lifts X above {PEAK_AT_SAE:g} V before SAE at ff_m40, "
                          f"lowest {min(rising.values()):.2f} V")
    limits = {"offset_sigma_ua": (rows["offset_3sigma"]["max"] / 3), "delay_ns": rows["sense_delay"]["max"],
              "area_um2": rows["slice_area"]["max"]}

    def missed(found):
        return [name for name, value in (("area_um2", found["area_um2"]), ("offset_sigma_ua", found["offset"]["sigma_ua"]),
                                         ("offset_mean_ua", found["offset"]["mean_ua"]),
                                         ("regeneration_ps", found["slow"]["tau_ps"]),
                                         ("delay_ns", found["slow"]["delay_ns"])) if value > target[name]]

    def cost(found):
        states = {state: part["energy_pj"] for state, part in found["energy"].items()}
        return states[greatest(states)]

    # Within the area target: offset, area and delay in turn, each at its target where some candidate meets it,
    # else within 10% of the best. Energy decides last.
    # The area target leaves room for the dummies of the mirror group and for the error of the estimate.
    pool = [found for found in candidates if found["area_um2"] <= target["area_um2"]]
    if not pool:
        best = min(candidates, key=lambda found: found["area_um2"])
        raise SizingError(f"slice_area: every candidate is estimated above the {target['area_um2']:g} um2 target; "
                          f"best {best['area_um2']:.0f} um2 (share {best['finger_units'] / CELL_UNITS:g}, latch "
                          f"{best['latch_w']:g} um)")
    rows_of = {"offset_sigma_ua": "offset_3sigma", "delay_ns": "sense_delay", "area_um2": "slice_area"}
    for key, value in (("offset_sigma_ua", lambda found: found["offset"]["sigma_ua"]),
                       ("area_um2", lambda found: found["area_um2"]),
                       ("delay_ns", lambda found: found["slow"]["delay_ns"])):
        meeting = [found for found in pool if value(found) <= target[key]]
        if not meeting:
            # No candidate meets the target, so those within 10% of the best one that the limit allows stay.
            allowed = [value(found) for found in pool if value(found) <= limits[key]]
            meeting = [found for found in pool if allowed and value(found) <= min(limits[key], 1.1 * min(allowed))]
        if not meeting:
            best = min(pool, key=value)
            row = rows_of[key]
            raise SizingError(f"{row}: no latch, integration and share keep {key} within {limits[key]:g}; best "
                              f"{value(best):.3g} (share {best['finger_units'] / CELL_UNITS:g}, latch {best['latch_w']:g} um, "
                              f"integration {best['integrate_ns']:g} ns)")
        pool = meeting
    chosen = min(pool, key=lambda found: (cost(found), found["finger_units"], found["latch_w"], found["integrate_ns"]))
    lowest = min(candidates, key=cost)
    worst_energy = cost(chosen)
    energy_open = spec["open"].get("energy_pj")
    if worst_energy > target["energy_pj"] and not energy_open:
        raise SizingError(f"energy_per_read: best {worst_energy:.3f} pJ at ff_m40 against the {target['energy_pj']:g} pJ "
                          f"target (share {chosen['finger_units'] / CELL_UNITS:g}, latch {chosen['latch_w']:g} um, "
                          f"integration {chosen['integrate_ns']:g} ns)")
    missed_targets = missed(chosen) + (["clamp_error_mv"] if clamp.get("target_missed") else []) + (
        ["energy_pj"] if worst_energy > target["energy_pj"] else [])

    # Energy at tt_27 with the same windows, for holding the model against a supply integration there.
    typical_windows = {"settle_ns": chosen["settle_ns"], "integrate_ns": chosen["integrate_ns"],
                       "resolve_ns": chosen["resolve_ns"]}
    typical_fast = estimate.estimate("tt_27", runs / "estimate_tt", chosen["device"], design,
                                     {"edge_ns": 0.05, "integrate_ns": chosen["integrate_ns"], "load_ff": LOAD * 1e15})
    typical_switched = switched_capacitance(tt, chosen["device"], typical_fast["common_ff"] * 1e-15)
    energy_tt = {state: energy(spec, currents["tt_27"], state, typical_windows, chosen["finger_units"],
                               typical_switched, clamp["levels"]["tt_27"][f"{state}_v"]) for state in ("lrs", "hrs")}
    operating = device_points(tt, currents["tt_27"], clamp)

    timing = {"settle_ns": round(chosen["settle_ns"], 3), "integrate_ns": chosen["integrate_ns"],
              "resolve_ns": round(chosen["resolve_ns"], 3)}
    share = chosen["finger_units"] / CELL_UNITS
    neighbours = neighbour_lengths(spec, currents, clamp, runs)
    result = {
        "generator": "akaread.slice.engine",
        "candidates": [{"finger_units": found["finger_units"], "latch_w": found["latch_w"], "area_um2": found["area_um2"],
                        "integrate_ns": found["integrate_ns"], "settle_ns": found["settle_ns"],
                        "sigma_ua": found["offset"]["sigma_ua"], "delay_ss_ns": found["slow"]["delay_ns"],
                        "tau_ps": found["slow"]["tau_ps"], "energy_pj": cost(found)} for found in candidates],
        "pair_ua": list(pair),
        "currents_ua": {name: {key: value * 1e6 for key, value in row.items()} for name, row in currents.items()},
        "column": dict({key: round(value, 4) for key, value in lengths.items()}, access_w=column.ACCESS["w"],
                       access_l=column.ACCESS["l"], rppd_w=column.RPPD_W, reference_share=share, rail_ohm=RAIL_OHM),
        "neighbours": neighbours,
        "timing": timing,
        "device": chosen["device"],
        "predictions": {
            "clamp": {key: value for key, value in clamp.items() if key not in ("w", "l")},
            "reference_centre_ua": {key: value * 1e6 for key, value in centring.items()},
            "clamp_tried": [{"pair_ua": list(tried_pair), "w": option["w"], "error_mv": option["error_mv"],
                             "spread_mv": option["spread_mv"], "worst": option["worst"],
                             "least_area_um2": option["least_area_um2"]}
                            for tried_pair, _, _, options in tried for option in options],
            "headroom_mv": spare,
            "offset": chosen["offset"],
            "settle": chosen["taus"],
            "delay_ss_125": {key: value for key, value in chosen["slow"].items()},
            "unresolved_band": unresolved_band(chosen["slow"], currents["ss_125"], bench_timing()["hold_ns"]),
            "energy_ff_m40": chosen["energy"],
            "energy_tt_27": energy_tt,
            "operating_points": operating,
            "mirroring_window": mirroring_window({name: locked[name] for name in locked}, currents),
            "mirror_group": mirror_group(chosen["device"]),
            "area_um2": chosen["area_um2"],
        },
        "choices": {
            "finger_units": chosen["finger_units"],
            "latch_w": chosen["latch_w"],
            "integrate_ns": chosen["integrate_ns"],
            "mirror": "pmos",
            "mirror_reason": "the source line of the array is grounded, so the cell current must be sourced into the bitline",
            "energy_target_met": worst_energy <= target["energy_pj"],
            "energy_open": energy_open or None,
            "targets_missed": missed_targets,
            "lowest_energy": {"energy_pj": cost(lowest), "finger_units": lowest["finger_units"],
                              "latch_w": lowest["latch_w"], "integrate_ns": lowest["integrate_ns"],
                              "offset_sigma_ua": lowest["offset"]["sigma_ua"], "delay_ns": lowest["slow"]["delay_ns"]},
            "tried": len(candidates),
        },
        "seconds": round(time.monotonic() - started, 1),
    }
    return result


# OUTPUT
def write(result, path=OUT):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # Table lookups give numpy scalars, which JSON takes as plain numbers.
    path.write_text(json.dumps(result, indent=1, default=lambda value: value.item()))
    return path


def report(result):
    lines = [f"sizing: pair {result['pair_ua'][0]:g}/{result['pair_ua'][1]:g} uA, share "
             f"{result['column']['reference_share']:g}, latch {result['choices']['latch_w']:g} um, "
             f"in {result['seconds']} s ({result['choices']['tried']} candidates)"]
    lines.append(f"{'device':18} {'W (um)':>7} {'L (um)':>7} {'ng':>3}")
    for name, size in result["device"].items():
        lines.append(f"{name:18} {size['w']:7.2f} {size['l']:7.2f} {size['ng']:3d}")
    timing = result["timing"]
    lines.append(f"timing: settle {timing['settle_ns']:.2f} ns, integrate {timing['integrate_ns']:.2f} ns, "
                 f"resolve {timing['resolve_ns']:.2f} ns")
    prediction = result["predictions"]
    offset = prediction["offset"]
    lines.append(f"offset: sigma {offset['sigma_ua']:.2f} uA (cell pair {offset['cell_pair_ua']:.2f}, reference pair "
                 f"{offset['reference_pair_ua']:.2f}, latch {offset['latch_ua']:.2f}), rail shift {offset['rail_near_ua']:+.2f} uA nearest the feed and {offset['rail_far_ua']:+.2f} uA farthest, "
                 f"systematic mean up to {offset['mean_ua']:.2f} uA")
    for state, parts in prediction["energy_ff_m40"].items():
        lines.append(f"energy at ff_m40, {state}: {parts['energy_pj']:.3f} pJ (cell {parts['cell_pj']:.3f}, copies "
                     f"{parts['copies_pj']:.3f}, finger {parts['finger_pj']:.3f}, switching {parts['switching_pj']:.3f})")
    delay = prediction["delay_ss_125"]
    lines.append(f"delay at ss_125 with wiring: {delay['delay_ns']:.3f} ns, tau {delay['tau_ps']:.0f} ps")
    clamp = prediction["clamp"]
    lines.append(f"clamp: W {result['device']['MN_CLAMP']['w']:g} um, error {clamp['error_mv']:.1f} mV (spread "
                 f"{clamp['spread_mv']:.1f} at {clamp['worst']}, 3 sigma {clamp['mismatch_3sigma_mv']:.1f}, loop "
                 f"{clamp['loop_offset_mv']:.1f})")
    if clamp.get("summary"):
        lines.append(f"clamp target missed and open: {clamp['summary']}")
    for name, levels in clamp["levels"].items():
        lines.append(f"  bitline at {name}: LRS {levels['lrs_v']:.4f} V, HRS {levels['hrs_v']:.4f} V")
    lines.append(f"area: {prediction['area_um2']:.1f} um2 estimated from the row lengths")
    lines.append("headroom: " + ", ".join(f"{name} {value:.0f} mV" for name, value in prediction["headroom_mv"].items()))
    lines.append("mirroring window (PMOS, NMOS): " + ", ".join(
        f"{name} {row['pmos_mv']:.0f}/{row['nmos_mv']:.0f} mV" for name, row in prediction["mirroring_window"].items()))
    lines.append(f"mirror: {result['choices']['mirror']}, because {result['choices']['mirror_reason']}")
    if result["choices"]["targets_missed"]:
        lines.append("targets missed: " + ", ".join(result["choices"]["targets_missed"]))
    if not result["choices"]["energy_target_met"]:
        lines.append(f"energy target missed and open: {result['choices']['energy_open']}")
    return "\n".join(lines)
