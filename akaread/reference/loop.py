import argparse
import cmath
import math
import os
import re
import sys
from pathlib import Path

from akaread import BUILD, kit, ngspice, render, sim

CELL = "bandgap"

# LOOP BREAKS
# Each loop is broken where its net meets the gates of one device, or of the numbered devices of one name.
# The replica and VBL loops are broken at their amplifiers' inputs, because the Miller capacitor from sh_g to
# rsrc would bypass a break at the shunt gates.
BREAKS = {
    "core": {"device": "XMN_DRIVE", "net": "amp_o"},
    "replica": {"device": "XMP_SHUNT_IN_A", "net": "rsrc"},
    "vbl": {"device": "XMP_VBL_IN_A", "net": "VBL"},
}

SWEEP = {"points": 20, "start_hz": 1, "stop_hz": 1e10}  # points per decade


class LoopError(RuntimeError):
    pass


def joined_lines(text):
    """Netlist lines with their '+' continuations joined on."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_span(lines, cell=CELL):
    """Indices of the first .subckt line of the cell and of its .ends."""
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]), None)
    if start is None:
        raise LoopError(f"the netlist has no .subckt {cell}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].strip().lower().startswith(".ends")), None)
    if end is None:
        raise LoopError(f".subckt {cell} has no .ends")
    return start, end


def source_names(name):
    return f"VLOOP_{name.upper()}", f"ILOOP_{name.upper()}"


def break_loop(text, name, device, net, cell=CELL):
    """The netlist with one loop of the cell broken for double injection.

    The gates of the devices move onto a new net on the load side. The voltage source joins it to the driver's
    net with its positive end on the load side, and the current source feeds the load side."""
    lines = joined_lines(text)
    start, end = cell_span(lines, cell)
    load = f"{net}_load"
    body = [line.split() for line in lines[start + 1:end]]
    if any(load.lower() in (word.lower() for word in words[1:]) for words in body if words):
        raise LoopError(f".subckt {cell} already has a net {load}")
    pattern = re.compile(rf"{re.escape(device)}\d*", re.IGNORECASE)
    moved = 0
    for offset, words in enumerate(body):
        if not words or not pattern.fullmatch(words[0]):
            continue
        if len(words) < 5 or words[2].lower() != net.lower():
            raise LoopError(f"the gate of {words[0]} is not on {net}")
        words[2] = load
        lines[start + 1 + offset] = " ".join(words)
        moved += 1
    if not moved:
        raise LoopError(f".subckt {cell} has no device {device} or {device}0 to {device}N to break the {name} loop at")
    voltage, current = source_names(name)
    lines[end:end] = [f"{voltage} {load} {net} dc 0 ac 1", f"{current} 0 {load} dc 0 ac 0"]
    return "\n".join(lines) + "\n", load


def read_wrdata(path, vectors):
    """Frequencies and one list of complex values for each vector that ngspice's wrdata wrote."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} is missing")
    frequencies, values = [], [[] for _ in range(vectors)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError:
            raise LoopError(f"{path}:{number} is not a row of numbers") from None
        if len(words) != 3 * vectors:
            raise LoopError(f"{path}:{number} has {len(words)} columns, not {3 * vectors}")
        frequencies.append(words[0])
        for index in range(vectors):
            values[index].append(complex(words[3 * index + 1], words[3 * index + 2]))
    if not frequencies:
        raise LoopError(f"{path} is empty")
    return frequencies, values


def middlebrook(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def loop_gain(voltage_file, current_file):
    """Loop gain at each frequency from the two injection runs.

    Tv is -V(driver side)/V(load side). The current source feeds 1 A into the load side, and the voltage source
    carries what goes on into the driver, so Ti = I(into driver)/I(into load) with both currents flowing away
    from the injection point."""
    frequencies, (driver, load) = read_wrdata(voltage_file, 2)
    again, (into_driver,) = read_wrdata(current_file, 1)
    if len(again) != len(frequencies) or any(abs(a - b) > 1e-6 * b for a, b in zip(again, frequencies)):
        raise LoopError("the two injection runs are on different frequencies")
    gains = []
    for volts_driver, volts_load, amps in zip(driver, load, into_driver):
        if volts_load == 0 or amps == 1:
            raise LoopError("an injection run reads zero on the load side")
        gains.append(middlebrook(-volts_driver / volts_load, amps / (1 - amps)))
    return frequencies, gains


def unwrapped_degrees(values):
    phases, last = [], None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if last is not None:
            phase += 360 * round((last - phase) / 360)
        phases.append(phase)
        last = phase
    return phases


def margins(frequencies, gains):
    """Low-frequency gain, the one fall through 0 dB and the phase margin there.

    The loop must be negative feedback at the lowest frequency (a loop gain with a positive real part, within
    90 degrees of zero phase) and its gain must cross 0 dB exactly once."""
    if len(frequencies) < 2 or len(frequencies) != len(gains):
        raise LoopError("the loop gain needs two frequencies or more")
    decibels = [20 * math.log10(abs(gain)) if gain else -math.inf for gain in gains]
    if decibels[0] <= 0:
        raise LoopError(f"the gain is {decibels[0]:.2f} dB at {frequencies[0]:g} Hz, so it never crosses 0 dB")
    if complex(gains[0]).real <= 0:
        raise LoopError(f"the loop is not negative feedback at {frequencies[0]:g} Hz: loop gain phase "
                        f"{math.degrees(cmath.phase(gains[0])):.1f} degrees")
    phases = unwrapped_degrees(gains)
    crossings = []
    for index in range(len(gains) - 1):
        above, below = decibels[index], decibels[index + 1]
        if (above > 0) != (below > 0):
            share = above / (above - below)
            low, high = math.log10(frequencies[index]), math.log10(frequencies[index + 1])
            crossing = 10 ** (low + share * (high - low))
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            crossings.append((crossing, phase))
    if not crossings:
        raise LoopError(f"the gain never crosses 0 dB up to {frequencies[-1]:g} Hz ({decibels[-1]:.2f} dB there)")
    if len(crossings) > 1:
        raise LoopError(f"the gain crosses 0 dB {len(crossings)} times, at "
                        + ", ".join(f"{crossing:.4g} Hz" for crossing, _ in crossings))
    crossing, phase = crossings[0]
    return {"pm_deg": 180 + phase, "fc_hz": crossing, "gain_db": decibels[0]}


def run_loop(name, netlist_text, header, folder, breaks=BREAKS, sweep=SWEEP):
    """One loop: the broken netlist and the deck in their own folder, one ngspice run, and its margins."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    chosen = breaks[name]
    broken, load = break_loop(netlist_text, name, chosen["device"], chosen["net"])
    lines = joined_lines(netlist_text)
    ports = [word.lower() for word in lines[cell_span(lines)[0]].split()[2:]]
    # A port of the block is probed on the bench's net of the same name.
    driver = chosen["net"].lower() if chosen["net"].lower() in ports else f"xdut.{chosen['net']}"
    netlist = folder / f"{CELL}.spice"
    netlist.write_text(broken)
    voltage, current = source_names(name)
    deck = render.render("benches/loop.sp.j2", loop=name, header=str(Path(header).resolve()),
                         netlist=str(netlist.resolve()), device=chosen["device"], net=chosen["net"], driver=driver, load=load,
                         voltage_source=voltage.lower(), current_source=current.lower(), **sweep)
    for stale in ("voltage.txt", "current.txt"):
        (folder / stale).unlink(missing_ok=True)
    ngspice.run_deck(deck, folder, "loop")
    return margins(*loop_gain(folder / "voltage.txt", folder / "current.txt"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m akaread.reference.loop",
                                     description="phase margins of the bandgap's loops by double injection")
    parser.add_argument("netlist", nargs="?", help="netlist holding .subckt bandgap; $SIGNOFF_NETLIST under signoff")
    parser.add_argument("--corner", default="tt_27", help="corner of a local run")
    parser.add_argument("--out", default=None, help="work folder of a local run, build/runs/loop_CORNER by default")
    parser.add_argument("--loops", nargs="+", choices=sorted(BREAKS), default=list(BREAKS))
    arguments = parser.parse_args(argv)

    # SIGNOFF OR LOCAL
    netlist = os.environ.get("SIGNOFF_NETLIST") or arguments.netlist
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.out or BUILD / "runs" / f"loop_{arguments.corner}")
    try:
        if not netlist:
            raise LoopError("no netlist: give a path or set SIGNOFF_NETLIST")
        if not Path(netlist).is_file():
            raise LoopError(f"{netlist} is missing")
        text = Path(netlist).read_text()
        header = os.environ.get("SIGNOFF_HEADER")
        if not header:
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(f"* {arguments.corner}\n" + kit.corner_header(sim.corner(arguments.corner)) + "\n")

        # LOOPS
        for name in arguments.loops:
            found = run_loop(name, text, header, folder / name)
            for figure, value in found.items():
                print(f"{name}_{figure} = {value:.6g}")
    except (LoopError, kit.KitError, render.RenderError, ngspice.SimulationError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
