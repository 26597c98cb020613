#!/usr/bin/env python3
"""Model bench: fit the real-number model to the transistors at one corner and compare."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Amplitudes at the pins (V): two for the fit, one for the comparison
FIT_SMALL = 0.05
FIT_LARGE = 0.2
COMPARED = 0.1

# The bench source ramps from one level to the other in 250 ps
RAMP_NS = 0.25

# ngspice settings of signoff's own runs, so the transistors see what the other benches see
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FLIP_FLOP = "sky130_fd_sc_hd__dfxtp_1"

# The model's enable time is the datasheet's promise, not a fit
ENABLE_NS = 200


class BenchError(Exception):
    pass


def number(text):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"not a number: {text!r}") from None


def parse_edges(text):
    """Delays from the edge deck, keyed by (common mode, amplitude, start)."""
    edges = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "edge":
            continue
        if len(fields) != 5:
            raise BenchError(f"garbled edge line: {line!r}")
        common, amplitude, start, delay = (number(field) for field in fields[1:])
        if delay >= 98 or delay <= 0:
            raise BenchError(f"no delay at CM {common} V, {amplitude} V, start {start:+.0f}")
        edges[(round(common, 4), round(amplitude, 4), int(start))] = delay
    return edges


def parse_trip(text):
    """Offset and hysteresis (V) from the trip deck, keyed by common mode."""
    trips = {}
    common = None
    hysteresis = None
    for line in text.splitlines():
        match = re.match(r"\s*common mode (\S+) V\s*$", line)
        if match:
            common = round(number(match.group(1)), 4)
            hysteresis = None
            continue
        match = re.match(r"\s*(hyst_mv|offset_mv) = (\S+)\s*$", line)
        if match and common is not None:
            value = number(match.group(2))
            if value >= 999:
                raise BenchError(f"no trip point at CM {common} V")
            if match.group(1) == "hyst_mv":
                hysteresis = value / 1000
            else:
                if hysteresis is None:
                    raise BenchError(f"offset before hysteresis at CM {common} V")
                trips[common] = (value / 1000, hysteresis)
                common = None
    return trips


def fit_edge(small_delay, large_delay, trip_point, rising):
    """t0 (ns) and k (ns.V) of one edge from its delays at the two fit amplitudes.

    The deck times an edge from the input's zero crossing, and the model from the input passing
    the trip point, so the ramp's time between the two comes off first.
    """
    def overdrive_and_lead(amplitude):
        slope = 2 * amplitude / RAMP_NS
        if rising:
            return amplitude - trip_point, trip_point / slope
        return amplitude + trip_point, -trip_point / slope

    small_overdrive, small_lead = overdrive_and_lead(FIT_SMALL)
    large_overdrive, large_lead = overdrive_and_lead(FIT_LARGE)
    if small_overdrive <= 0:
        raise BenchError(f"the trip point {trip_point * 1000:.1f} mV lies beyond the fit amplitude")
    small = small_delay - small_lead
    large = large_delay - large_lead
    k = (small - large) / (1 / small_overdrive - 1 / large_overdrive)
    t0 = large - k / large_overdrive
    if k <= 0 or t0 <= 0:
        raise BenchError(f"fit gave t0 = {t0:.4f} ns and k = {k:.5f} ns.V, not both positive")
    return t0, k


def fit(edges, trips, commons):
    """Module parameters from the edges and trip points at the low, middle and high CM."""
    parameters = {}
    for name, common in zip(("LOW", "MID", "HIGH"), commons):
        if common not in trips:
            raise BenchError(f"the trip deck gave nothing at CM {common} V")
        offset, hysteresis = trips[common]
        parameters[f"CM_{name}"] = common
        parameters[f"OFFSET_{name}"] = offset
        parameters[f"HYSTERESIS_{name}"] = hysteresis
        for edge, start, trip_point in (("RISE", -1, offset + hysteresis / 2),
                                        ("FALL", 1, offset - hysteresis / 2)):
            try:
                small = edges[(common, FIT_SMALL, start)]
                large = edges[(common, FIT_LARGE, start)]
            except KeyError:
                raise BenchError(f"the edge deck gave no {edge.lower()} edge at CM {common} V") from None
            t0, k = fit_edge(small, large, trip_point, start < 0)
            parameters[f"T0_{edge}_{name}"] = t0
            parameters[f"K_{edge}_{name}"] = k
    return parameters


def parameter_file(parameters, corner, enable_ns):
    items = [f".{name}({value:.6g})" for name, value in parameters.items()]
    items.append(f".T_ENABLE({enable_ns:g})")
    body = ", \\\n  ".join(items)
    return (f"// Piadif model parameters at {corner}, written by scripts/model_bench.py from the\n"
            f"// transistor runs of the model bench (make model-parameters); do not edit.\n"
            f"`define PIADIF_PARAMETERS \\\n  {body}\n")


def worst_error(transistor, model):
    """Largest |model - transistor| / transistor in percent over every compared edge."""
    worst = 0.0
    for key, delay in transistor.items():
        if key not in model:
            raise BenchError(f"the model gave no edge at CM {key[0]} V, start {key[2]:+d}")
        worst = max(worst, abs(model[key] - delay) / delay * 100)
    return worst


def parse_model(text):
    delays = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "model":
            if len(fields) != 5:
                raise BenchError(f"garbled model line: {line!r}")
            common, amplitude, start, delay = (number(field) for field in fields[1:])
            delays[(round(common, 4), round(amplitude, 4), int(start))] = delay
    return delays


# Running

def deck_for(bench, folder, header, netlist, flip_flop):
    """The bench deck with the corner's header, signoff's netlist and absolute includes."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}", f".include {flip_flop}"]
    for line in lines[1:]:
        match = re.match(r"(\s*)\.include\s+(\S+)\s*$", line)
        if match and not match.group(2).startswith("/"):
            line = f"{match.group(1)}.include {ROOT / 'benches' / match.group(2)}"
        out.append(line)
    path = folder / bench
    path.write_text("\n".join(out) + "\n")
    return path


def flip_flop_netlist(folder):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    match = re.search(rf"^\.subckt {FLIP_FLOP} .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"{FLIP_FLOP} not found in {library}")
    path = folder / f"{FLIP_FLOP}.spice"
    path.write_text(match.group(0) + "\n")
    return path


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    for line in output.splitlines():
        if re.match(r"\s*error\b", line, re.I):
            raise BenchError(f"{command[0]} reported: {line.strip()} (see {log})")
    return output


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        supply = number(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"model bench: {missing} is not set; it runs under signoff", file=sys.stderr)
        return 2

    try:
        (folder / ".spiceinit").write_text(SPICEINIT)
        flip_flop = flip_flop_netlist(folder)
        decks = [deck_for(bench, folder, header, netlist, flip_flop)
                 for bench in ("model_edges.sp", "trip.sp")]
        with ThreadPoolExecutor(max_workers=2) as pool:
            logs = list(pool.map(
                lambda deck: run(["ngspice", "-b", deck.name], folder, deck.stem + ".log"), decks))
        edges = parse_edges(logs[0])
        trips = parse_trip(logs[1])
        commons = (0.1, 0.9, round(supply - 0.1, 4))
        parameters = fit(edges, trips, commons)
        svh = folder / f"piadif_{corner}.svh"
        svh.write_text(parameter_file(parameters, corner, ENABLE_NS))

        build = folder / "model.vvp"
        run(["iverilog", "-g2012", "-o", str(build), str(svh),
             str(ROOT / "model/piadif.sv"), str(ROOT / "model/piadif_edges_tb.sv")],
            folder, "iverilog.log")
        millivolts = round(COMPARED * 1000)
        model = parse_model(run(["vvp", "-n", str(build), f"+millivolts={millivolts}"],
                                folder, "vvp.log"))
        compared = {key: delay for key, delay in edges.items() if key[1] == COMPARED}
        if len(compared) != 6:
            raise BenchError(f"{len(compared)} transistor edges at {millivolts} mV, not 6")
        error = worst_error(compared, model)
    except BenchError as failure:
        print(f"model bench failed: {failure}")
        print("delay_error_pct = 999")
        return 1

    for name, value in parameters.items():
        print(f"fit {name} {value:.6g}")
    for key in sorted(compared):
        print(f"compare CM {key[0]} V start {key[2]:+d}: transistors {compared[key]:.4f} ns, "
              f"model {model[key]:.4f} ns")
    print(f"delay_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
