# ===========================================================================
# bootstrap_stress.py  Worst terminal voltage of the bootstrapped switch
# ===========================================================================
import sys

import numpy as np

from bamvik import measure, results

PORTS = ["vin", "outs", "outf", "ck", "ckb", "vdd", "vss"]
INTERNAL = ["gate", "top", "bot", "mid", "pg"]
COLUMNS = ["vdd", "p1", "p1b",
           "vlo", "slo", "flo"] + [f"xlo.{net}" for net in INTERNAL] + \
          ["vhi", "shi", "fhi"] + [f"xhi.{net}" for net in INTERNAL]
BENCH_PORTS = {"xlo": ["vlo", "slo", "flo", "p1", "p1b", "vdd", "0"],
               "xhi": ["vhi", "shi", "fhi", "p1", "p1b", "vdd", "0"]}
PLANNED = {"xlo": 0.3, "xhi": 0.9}
TRACK_MV = 5.0
EDGE_S = 1.0e-9
RAIL_ALLOWANCE = 0.01

# The kit's safe operating area of its low-voltage MOS devices: VGS_MAX,
# VGD_MAX and VDS_MAX in the parameter sets of the SG13G2 MOS model library
# (low-voltage devices, safe-operating-area check). It holds at every
# instant, clock edges included.
SOA_V = 1.6


def transistors(netlist):
    """(name, drain, gate, source, bulk) of each MOSFET in bootstrap_switch."""
    devices, inside = [], False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "bootstrap_switch"
            if inside and words[2:] != PORTS:
                raise measure.MeasureError(f"bootstrap_switch ports changed: {words[2:]}")
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside and len(words) > 5 and words[5].startswith("sg13_"):
            devices.append(tuple(words[:5]))
    if not devices:
        raise measure.MeasureError("no bootstrap_switch transistors in the netlist")
    return devices


def main():
    folder = results.run_folder()
    found = results.figures(folder / "run.log")
    judged_from, supply = results.need(found, "judged_from_s", "supply_v")
    time, data = results.wrdata(folder / "stress.txt", len(COLUMNS))
    wave = dict(zip(COLUMNS, data.T))
    wave["0"] = np.zeros_like(time)
    window = time >= judged_from

    # held phases, away from the clock edges, where the stress lasts
    edges = np.concatenate([measure.crossings(time, wave[phase], supply / 2, rising)
                            for phase in ("p1", "p1b") for rising in (True, False)])
    near = np.min(np.abs(time[:, None] - edges[None, :]), axis=1) < EDGE_S
    held_window = window & ~near

    # the judged samples are the planned over-range levels, tracked by the switch
    ends = measure.crossings(time, wave["p1"], supply / 2, rising=False)
    ends = ends[ends > judged_from]
    if ends.size < 2:
        raise measure.MeasureError("fewer than two samples in the judged window")
    for switch, level in PLANNED.items():
        port = BENCH_PORTS[switch]
        held = np.interp(ends - 0.2e-9, time, wave[port[0]])
        sampled = np.interp(ends - 0.2e-9, time, wave[port[1]])
        if np.max(np.abs(held - level)) > TRACK_MV * 1e-3:
            raise measure.MeasureError(f"{switch} input is not {level} V at its samples")
        if np.max(np.abs(sampled - held)) > TRACK_MV * 1e-3:
            raise measure.MeasureError(f"{switch} does not track its input")

    worst, worst_name, junction, edge, edge_name, gate_bulk = 0.0, "", 0.0, 0.0, "", 0.0
    for switch, ports in BENCH_PORTS.items():
        nets = dict(zip(PORTS, ports))
        nets.update({net: f"{switch}.{net}" for net in INTERNAL})
        for name, drain, gate, source, bulk in transistors(folder / "cells.spice"):
            for net in (drain, gate, source, bulk):
                if net not in nets:
                    raise measure.MeasureError(f"{name} net {net} is not saved by the bench")
            volts = {terminal: wave[nets[net]]
                     for terminal, net in zip("dgsb", (drain, gate, source, bulk))}
            for first, second in ("gs", "gd", "ds"):
                across = np.abs(volts[first] - volts[second])
                peak = float(np.max(across[held_window]))
                if peak > worst:
                    worst, worst_name = peak, f"{switch}.{name} v{first}{second}"
                peak = float(np.max(across[window]))
                if peak > edge:
                    edge, edge_name = peak, f"{switch}.{name} v{first}{second}"
            junction = max(junction, float(np.max(np.abs(volts["d"] - volts["b"])[window])))
            gate_bulk = max(gate_bulk, float(np.max(np.abs(volts["g"] - volts["b"])[window])))

    print(f"worst_v = {worst:.4f}")
    print(f"edge_v = {edge:.4f}")
    print(f"junction_v = {junction:.4f}")
    # A device between the rails sees the supply plus its clock's ringing.
    print(f"gate_bulk_v = {gate_bulk:.4f}")
    print(f"margin_mv = {(supply * (1 + RAIL_ALLOWANCE) - worst) * 1e3:.1f}")
    print(f"worst device: {worst_name}")
    # Edges included. Drain to bulk and gate to bulk are printed and not
    # judged here; they are open against the kit's 1.6 V (signoff/pending).
    print(f"soa_margin_mv = {(SOA_V - edge) * 1e3:.1f}")
    print(f"worst device at any instant: {edge_name}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"bootstrap_stress: {error}", file=sys.stderr)
        sys.exit(1)
