# ===========================================================================
# loops.py  MDAC loop gains in hold and sampling, by double injection
# ===========================================================================
# The stage under test and its next stage are copied from the product
# netlists with probes added: zero-volt series sources and zero-amp current
# sources at each break point. Switches sit static in hold (or sampling).
# Keepers (10 to 100 Mohm paths, and an ideal copy of the switched-capacitor
# CMFB's DC level) give the floating capacitor nodes an operating point; they
# act below about 100 kHz, far under every loop's crossover. They are kept
# low enough that junction leakage of a few nA moves no node by more than
# tens of mV.
import math
import os
import re

from bamvik import measure
from bamvik.loop import (add_lines, devices_on, instance_model, instances_of, middlebrook,
                         netlist_text, pin_nets, ports, rename_subckt, replace_model, replace_node,
                         subckt)
from bamvik.spicerun import ROOT

KEEP = "1e8"
KEEP_CM = "1e7"

# OTA internals the probes need: CMFB node, its DC reference, the devices it
# controls, and each booster's output with the cascode that it drives
OTAS = {
    "ota_stage1": dict(cmfb="vcmfb", ref="vcmref", controlled=["XMPCP", "XMPCN"],
                       boosters={"booster_n": ("gnp", "XMCNP"), "booster_p": ("gpp", "XMCPP")}),
    "ota_stage2": dict(cmfb="vcmfb", ref="vcmref", controlled=["XMPCP", "XMPCN"],
                       boosters={"booster_n": ("gnp", "XMCNP"), "booster_p": ("gpp", "XMCPP")}),
    "ota_backend_half": dict(cmfb="cmfb", ref="vbn", controlled=["XM3", "XM4"], boosters={}),
    "ota_backend_floor": dict(cmfb="cmfb", ref="vbn", controlled=["XM3", "XM4"], boosters={}),
}


def netlist():
    """The cells as the sign-off command hands them to this run, schematic or drawn."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise measure.MeasureError("SIGNOFF_NETLIST is not set")
    return netlist_text(path)


def project_file(path):
    return (ROOT / path).read_text()


def probed_ota(text, name, tag):
    """OTA copy with probes at the CMFB gate and at each booster output."""
    info = OTAS[name]
    lines = rename_subckt(subckt(text, name), f"{name}_{tag}")
    for device in info["controlled"]:
        lines = replace_node(lines, device, info["cmfb"], "probe_cmg")
    extra = [f"Vzc probe_cmg {info['cmfb']} DC 0 AC 0",
             f"Izc 0 {info['cmfb']} AC 0",
             f"Ekc probe_cmk 0 VOL='(v(voutp)+v(voutn))/2 - v(vocm) + v({info['ref']})'",
             f"Rkc probe_cmk {info['cmfb']} {KEEP_CM}"]
    for kind, (node, cascode) in info["boosters"].items():
        lines = replace_node(lines, cascode, node, f"probe_{kind}")
        extra += [f"Vz{kind} probe_{kind} {node} DC 0 AC 0", f"Iz{kind} 0 {node} AC 0"]
    return add_lines(lines, extra)


def break_points(text, name, ota):
    """The OTA instance in MDAC `name` and its summing and output nets, by connectivity.

    Each output net must also reach a device other than the OTA (the
    feedback switch), or breaking it would open no loop.
    """
    instance, nets = pin_nets(text, name, ota, ["vinp", "vinn", "voutp", "voutn"])
    lines = subckt(text, name)
    for pin in ("voutp", "voutn"):
        others = [device for device in devices_on(lines, nets[pin]) if device != instance]
        if not others:
            raise measure.MeasureError(f"{name}: the OTA's {pin} net {nets[pin]} reaches nothing else")
    return instance, nets


def probed_mdac(text, name, ota, tag, probe=True):
    """MDAC copy with keepers, the probed OTA and differential output probes.

    Returns the lines and the OTA's instance name in the copy (in a flat
    extraction, the schematic's instance name, which prefixes its nets).
    """
    if not instances_of(subckt(text, name), ota):
        return probed_flat_mdac(text, name, ota, tag, probe)
    instance, nets = break_points(text, name, ota)
    sum_p, sum_n, out_p, out_n = (nets[pin] for pin in ("vinp", "vinn", "voutp", "voutn"))
    lines = rename_subckt(subckt(text, name), f"{name}_{tag}")
    lines = replace_model(lines, instance, f"{ota}_{tag}")
    extra = [f"Rks1 {sum_p} vcmi {KEEP_CM}", f"Rks2 {sum_n} vcmi {KEEP_CM}"]
    for capacitor, nodes in instances_of(lines, "cap_cmim"):
        if nodes[0] in (sum_p, sum_n) or nodes[1] in (sum_p, sum_n):
            extra.append(f"Rk{capacitor} {nodes[0]} {nodes[1]} {KEEP}")
    if probe:
        lines = replace_node(lines, instance, out_p, "probe_xp")
        lines = replace_node(lines, instance, out_n, "probe_xn")
        extra += [f"Vzp {out_p} probe_xp DC 0 AC 0", f"Vzn {out_n} probe_xn DC 0 AC 0 180",
                  "Izp 0 probe_xp AC 0", "Izn 0 probe_xn AC 0 180"]
    return add_lines(lines, extra), instance


# ---------------------------------------------------------------------------
# flat extractions
# ---------------------------------------------------------------------------
# A drawn MDAC comes back flat: its devices are renumbered, and the OTA's
# nets keep their schematic names behind the instance name (xota_vcmfb). The
# OTA's own devices are found by their nets in the schematic, and each match
# must add up to the schematic device's width, so that a probe never lands on
# part of a device or on a device that only shares its nets.
def is_flat(lines, instance):
    return not any(line.split()[0].lower() == instance.lower() for line in lines[1:-1])


def element_nodes(fields):
    cut = next((i for i, field in enumerate(fields) if "=" in field), len(fields))
    if fields[0][0].lower() == "c":
        return fields[1:3]
    return fields[1:cut - 1]


MICRONS = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3, "": 1e6}


def size(fields, key):
    """A device's dimension in um, from a value such as w=5u or w=5e-6."""
    for field in fields:
        if field.lower().startswith(f"{key}="):
            match = re.fullmatch(r"([-+0-9.e]+)([unpm]?)", field.split("=", 1)[1].lower())
            if match:
                return float(match.group(1)) * MICRONS[match.group(2)]
            break
    raise measure.MeasureError(f"{fields[0]} has no readable {key}")


def flat_matches(lines, device, net_of):
    """Instances in flat `lines` that together make up one schematic device line."""
    fields = device.split()
    model = instance_model(fields).lower()
    nodes = [net_of(node) for node in element_nodes(fields)]
    found = []
    for line in lines[1:-1]:
        candidate = line.split()
        if candidate[0][0].lower() != "x" or instance_model(candidate).lower() != model:
            continue
        theirs = element_nodes(candidate)
        if model.startswith("sg13_"):
            same = (len(theirs) == 4 and theirs[1] == nodes[1] and theirs[3] == nodes[3]
                    and sorted([theirs[0], theirs[2]]) == sorted([nodes[0], nodes[2]]))
        else:
            same = theirs == nodes
        if same:
            found.append(candidate)
    if model.startswith("sg13_"):
        width = sum(size(candidate, "w") for candidate in found)
        if abs(width - size(fields, "w")) > 0.01 * size(fields, "w"):
            raise measure.MeasureError(
                f"{fields[0]}: devices on its nets add up to {width:g} um, not {size(fields, 'w'):g} um")
    elif len(found) != 1:
        raise measure.MeasureError(f"{fields[0]}: {len(found)} matches in the extraction, not one")
    return [candidate[0] for candidate in found]


def replace_nodes(lines, names, old, new):
    """Rename node `old` to `new` on each of the named instances."""
    for name in names:
        lines = replace_node(lines, name, old, new)
    return lines


def probed_flat_mdac(text, name, ota, tag, probe=True):
    """Flat MDAC copy with the probes of probed_mdac and probed_ota in place."""
    # A drawn MDAC's schematic holds its OTA too, so the sign-off command
    # may hand the OTA over inside the extraction only.
    schematic = project_file(f"spice/{name}.spice")
    try:
        ota_text = "\n".join(subckt(text, ota))
    except measure.MeasureError:
        ota_text = project_file(f"spice/{ota}.spice")
    reference = schematic + "\n" + ota_text
    instance, nets = pin_nets(reference, name, ota, ["vinp", "vinn", "voutp", "voutn"])
    ota_lines = subckt(reference, ota)
    _, pins = pin_nets(reference, name, ota, ports(ota_lines))
    prefix = f"{instance.lower()}_"

    def net_of(node):
        return pins[node] if node in pins else prefix + node

    lines = rename_subckt(subckt(text, name), f"{name}_{tag}")
    if not any(node.startswith(prefix) for line in lines[1:-1] for node in element_nodes(line.split())):
        raise measure.MeasureError(f"{name}: no net of {instance} in the extraction")
    devices = {line.split()[0].upper(): line for line in ota_lines[1:-1]}

    # the OTA's side of each output: its devices there and the wiring to its nets
    outputs = {}
    for pin in ("voutp", "voutn"):
        out = nets[pin]
        own = []
        for device, line in devices.items():
            # the extraction stands in for the schematic's estimated wire loads
            if instance_model(line.split()).lower() == "cparasitic":
                continue
            if pin in element_nodes(line.split()):
                if instance_model(line.split()).lower() in ("booster_n", "booster_p"):
                    raise measure.MeasureError(f"{ota}: {device} is a subcircuit on {pin}")
                own += flat_matches(lines, line, net_of)
        for line in lines[1:-1]:
            fields = line.split()
            if fields[0][0].lower() == "c" and out in fields[1:3]:
                other = fields[2] if fields[1] == out else fields[1]
                if other.startswith(prefix):
                    own.append(fields[0])
        outputs[pin] = own
        others = [device for device in devices_on(lines, out) if device not in own]
        if not others:
            raise measure.MeasureError(f"{name}: the OTA's {pin} net {out} reaches nothing else")

    # CMFB gate and booster outputs, as probed_ota breaks them
    info = OTAS[ota]
    controlled = [flat_matches(lines, devices[device.upper()], net_of) for device in info["controlled"]]
    cascodes = {kind: flat_matches(lines, devices[cascode.upper()], net_of)
                for kind, (_, cascode) in info["boosters"].items()}
    cmfb = prefix + info["cmfb"]
    for names in controlled:
        lines = replace_nodes(lines, names, cmfb, f"{prefix}probe_cmg")
    sense = ("probe_xp", "probe_xn") if probe else (nets["voutp"], nets["voutn"])
    extra = [f"Vzc {prefix}probe_cmg {cmfb} DC 0 AC 0",
             f"Izc 0 {cmfb} AC 0",
             f"Ekc {prefix}probe_cmk 0 VOL='(v({sense[0]})+v({sense[1]}))/2 - v({net_of('vocm')}) "
             f"+ v({prefix}{info['ref']})'",
             f"Rkc {prefix}probe_cmk {cmfb} {KEEP_CM}"]
    for kind, (node, _) in info["boosters"].items():
        lines = replace_nodes(lines, cascodes[kind], prefix + node, f"{prefix}probe_{kind}")
        extra += [f"Vz{kind} {prefix}probe_{kind} {prefix}{node} DC 0 AC 0", f"Iz{kind} 0 {prefix}{node} AC 0"]

    sum_p, sum_n, out_p, out_n = (nets[pin] for pin in ("vinp", "vinn", "voutp", "voutn"))
    extra += [f"Rks1 {sum_p} vcmi {KEEP_CM}", f"Rks2 {sum_n} vcmi {KEEP_CM}"]
    for capacitor, nodes in instances_of(lines, "cap_cmim"):
        if nodes[0] in (sum_p, sum_n) or nodes[1] in (sum_p, sum_n):
            extra.append(f"Rk{capacitor} {nodes[0]} {nodes[1]} {KEEP}")
    if probe:
        lines = replace_nodes(lines, outputs["voutp"], out_p, "probe_xp")
        lines = replace_nodes(lines, outputs["voutn"], out_n, "probe_xn")
        extra += [f"Vzp {out_p} probe_xp DC 0 AC 0", f"Vzn {out_n} probe_xn DC 0 AC 0 180",
                  "Izp 0 probe_xp AC 0", "Izn 0 probe_xn AC 0 180"]
    return add_lines(lines, extra), instance


def kept_switch(text, name="bootstrap_switch", tag="kept"):
    """Bootstrapped-switch copy with a keeper across its boost capacitor.

    Returns the lines and the copy's name.
    """
    lines = rename_subckt(subckt(text, name), f"{name}_{tag}")
    found = instances_of(lines, "cap_cmim")
    if len(found) != 1:
        raise measure.MeasureError(f"{name} holds {len(found)} capacitors, not the one boost capacitor")
    capacitor, (top, bottom) = found[0]
    supplies = [port for port in ports(lines) if port.lower() in ("vdd", "vss")]
    if len(supplies) != 2:
        raise measure.MeasureError(f"{name} has no vdd and vss ports")
    # In a static on state the boost capacitor's plates reach only gates,
    # junctions and the off recharge devices, so its charge is undefined and
    # at -40 C the operating point settled with the switch off. The keeper
    # holds the charge that the off phase leaves, the supply across it.
    extra = [f"Ek{capacitor} keep_{capacitor} {bottom} vdd vss 1",
             f"Rk{capacitor} keep_{capacitor} {top} {KEEP}"]
    return add_lines(lines, extra), f"{name}_{tag}"


# ---------------------------------------------------------------------------
# measurements: probe sources, driver and load nodes
# ---------------------------------------------------------------------------
def probes(dut, ota_instance, ota, flat=False):
    """Each loop: its voltage and current sources and its x (driver) and y (load) nodes.

    In a flat extraction the sources sit in the MDAC and the OTA's nets carry
    its instance name as a prefix.
    """
    if flat:
        sources, nodes = dut, f"{dut}.{ota_instance}_"
    else:
        sources = nodes = f"{dut}.{ota_instance}"
        nodes += "."
    found = {"cm": dict(v=[f"v.{sources}.vzc"], i=[f"i.{sources}.izc"],
                        x=[f"{nodes}{OTAS[ota]['cmfb']}"], y=[f"{nodes}probe_cmg"])}
    for kind, (node, _) in OTAS[ota]["boosters"].items():
        found[kind] = dict(v=[f"v.{sources}.vz{kind}"], i=[f"i.{sources}.iz{kind}"],
                           x=[f"{nodes}{node}"], y=[f"{nodes}probe_{kind}"])
    return found


def differential(dut, out_p, out_n):
    return dict(v=[f"v.{dut}.vzp", f"v.{dut}.vzn"], i=[f"i.{dut}.izp", f"i.{dut}.izn"],
                x=[f"{dut}.probe_xp", f"{dut}.probe_xn"], y=[out_p, out_n])


def control(loops, frequencies="dec 40 1e3 2e10", report=()):
    """Two AC runs a loop, each writing its ratios' ingredients.

    The operating-point voltages of the `report` nodes go to the log.
    """
    lines = [".control", "op"]
    lines += [f"print v({node})" for node in report]
    for name, probe in loops.items():
        for mode in ("v", "i"):
            for device in probe[mode]:
                lines.append(f"alter @{device}[acmag]=1")
            lines.append(f"ac {frequencies}")
            if mode == "v":
                vectors = [f"v({node})" for node in probe["x"] + probe["y"]]
            else:
                vectors = [f"i({device.replace('i.', 'v.', 1).replace('.iz', '.vz')})"
                           for device in probe["i"]]
            columns = " ".join(f"real({v}) imag({v})" for v in vectors)
            lines.append(f"wrdata {name}_{mode}.txt {columns}")
            for device in probe[mode]:
                lines.append(f"alter @{device}[acmag]=0")
    lines.append(".endc")
    return "\n".join(lines)


def operating_point(log, nodes):
    """Voltages of `nodes` as the control section printed them after its op."""
    found = {}
    for node in nodes:
        matches = re.findall(rf"^\s*v\({re.escape(node)}\)\s*=\s*(\S+)\s*$", log,
                             re.MULTILINE | re.IGNORECASE)
        if len(matches) != 1:
            raise measure.MeasureError(f"operating point of {node}: {len(matches)} values in the log, not one")
        try:
            found[node] = float(matches[0])
        except ValueError:
            found[node] = float("nan")
        if not math.isfinite(found[node]):
            raise measure.MeasureError(f"operating point of {node}: {matches[0]} is not a number")
    return found


def complex_columns(path, count):
    from bamvik import results
    frequency, data = results.wrdata(path, 2 * count)
    values = data[:, 0::2] + 1j * data[:, 1::2]
    return frequency, values


def loop_gain(folder, name, sides):
    """Middlebrook's loop gain of one probe from its two runs."""
    frequency, volts = complex_columns(folder / f"{name}_v.txt", 2 * sides)
    _, currents = complex_columns(folder / f"{name}_i.txt", sides)
    if sides == 1:
        tv = -volts[:, 0] / volts[:, 1]
        into_load = -currents[:, 0]
        ti = (1 - into_load) / into_load
    else:
        tv = -(volts[:, 0] - volts[:, 1]) / (volts[:, 2] - volts[:, 3])
        load_p, load_n = -currents[:, 0], -currents[:, 1]
        driver_p, driver_n = 1 - load_p, -1 - load_n
        ti = (driver_p - driver_n) / (load_p - load_n)
    return frequency, middlebrook(tv, ti)


def gains(folder, loops):
    return {name: loop_gain(folder, name, len(probe["x"])) for name, probe in loops.items()}


def margins(folder, loops):
    return {name: measure.phase_margin(*curve) for name, curve in gains(folder, loops).items()}


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------
PHASES = {
    # s sb se h hb dp dpb dn dnb dz dzb; hold takes D = 0, sampling no decision
    "hold": "lo hi lo hi lo lo hi lo hi hi lo",
    "sampling": "hi lo hi lo hi lo hi lo hi lo hi",
}
OTHER = {"hold": "sampling", "sampling": "hold"}


def sources(supply):
    return f"""
Vsup  sup 0 {supply}
Rsup  sup vdd 0.2
Vhi   hi  0 {supply}
Vlo   lo  0 0
Vrp   rp  0 0.8
Rrp   rp  vrefp 5
Vrn   rn  0 0.4
Rrn   rn  vrefn 5
Vcmin cin 0 0.55
Rvip  cin vip 1k
Rvin  cin vin 1k
Xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi pre preb vdd 0 bias
Xref  vrefp vrefn t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 reference_ladder
"""
