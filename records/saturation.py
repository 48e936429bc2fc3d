#!/usr/bin/env python3
"""Saturation margins of every MOS device"""

import glob
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import records

TOP = "hiprailbuffer"
TOP_FILE = "hiprailbuffer.sp"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
QUANTITIES = ["vds", "vgs", "vdss", "vth", "ids", "cgdol"]

# Follower at mid-rail with its full load, as in the psrr bench. The operating point takes each source's DC
# value, while the transient ramps them from 0 in 1 us as the offset bench does.
FIXTURE = """\
* Supply, mid-rail source and reference, ramped in 1 us in the transient
VSUP vdd 0 DC {vdd} PWL(0 0 1u {vdd})
VMID mid 0 DC {vdd/2} PWL(0 0 1u {vdd/2})
IREF vdd iref DC 5u PWL(0 0 1u 5u)
RREF vdd iref 10meg

* Follower at mid-rail, full load
VIN in_src 0 DC {vdd/2} PWL(0 0 1u {vdd/2})
RIN in_src inp 1k
* Hold PD low through a logic driver's resistance
RPD pd 0 1k
XDUT vdd 0 inp out out iref pd hiprailbuffer
RL out mid 20k
CL out 0 100p
"""
TOP_NETS = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "out", "out": "out", "iref": "iref", "pd": "pd"}

# Idle current of the output devices and the class-AB stacks, from the transient
OUTPUT_DEVICES = ["XCORE.XOUT.XMP", "XCORE.XOUT.XMN"]
STACK_DEVICES = ["XCORE.XCLASSAB.XMS1", "XCORE.XCLASSAB.XMS2"]
TRANSIENT = {"step": "5n", "stop": "10u", "check": "9u"}
IDLE_TOLERANCE = 0.25
OP_AGREEMENT = 0.01

# Input headroom at the slow cold corner, INP at mid-rail, held 25 mV inside half the supply
PAIR = "XCORE.XIN.XM2"
TAIL = "XCORE.XIN.XM0"
HEADROOM_MARGIN_MV = 25.0

# Devices allowed below VDSAT, by name, with the reason
SELF_CASCODE = "the lower device of a self-cascode pair, in triode by design; its upper device is judged"
NOT_SATURATED = {
    "XBIAS.XMR": SELF_CASCODE,
    "XBIAS.XMN1": SELF_CASCODE,
    "XBIAS.XMN3": SELF_CASCODE,
    "XBIAS.XMN4": SELF_CASCODE,
    "XBIAS.XMP4": SELF_CASCODE,
    "XCORE.XCLASSAB.XMB2": SELF_CASCODE,
    "XCORE.XCLASSAB.XMS1": SELF_CASCODE,
    "XCORE.XCLASSAB.XMS2": SELF_CASCODE,
    "XCORE.XCLASSAB.XMD4": SELF_CASCODE,
    "XBIAS.XMIP": "PD inverter, on in triode with PD low",
    "XBIAS.XMIN": "PD inverter, off with PD low",
    "XBIAS.XMBP": "PD inverter, off with PD low",
    "XBIAS.XMBN": "PD inverter, on in triode with PD low",
    "XBIAS.XMSW": "IREF pin switch, on in triode",
    "XBIAS.XMSP3": "XMP3's source switch, on in triode",
    "XBIAS.XMPI": "power-down clamp, off",
    "XBIAS.XMCBN": "power-down clamp, off",
    "XBIAS.XMCBNC": "power-down clamp, off",
    "XBIAS.XMCBPC": "power-down clamp, off",
    "XBIAS.XMCBP": "power-down clamp, off",
    "XBIAS.XMCBPS": "power-down clamp, off",
    "XCORE.XIN.XMCV1": "power-down clamp, off",
    "XCORE.XCLASSAB.XMCGP": "power-down clamp, off",
    "XCORE.XCLASSAB.XMCPG": "power-down clamp, off",
    "XCORE.XCLASSAB.XMCGN": "power-down clamp, off",
    "XCORE.XCLASSAB.XMCNG": "power-down clamp, off",
    "XCORE.XCLASSAB.XCPG": "gate capacitor, no channel current",
    "XCORE.XCLASSAB.XCNG": "gate capacitor, no channel current",
}

# Kick budget: the nodes that move while the output stage is off, and the capacitors that carry their charge to OUT
MIM_FF_PER_UM2 = 1.5
KICK_CAPACITORS = {"XCM1": "Cm1", "XCM2": "Cm2", "XCK": "Ck"}
KICK_NODES = {"v1": "xdut.xcore.v1", "x": "xdut.xcore.x", "gp": "xdut.xcore.gp", "gn": "xdut.xcore.gn"}
KICK_LOADS_PF = [20, 100]

# Output devices with OUT held 0.15 V from each rail at the swing rows' supply, held as the swing bench holds it
RAIL_BENCH = "saturation_rails"
RAIL_OFFSET = 0.15
RAIL_LOAD = 20e3
RAIL_HELD = 0.01
RAIL_SOURCE = "benches/swing.sp"
RAIL_HOLDS = {
    "low": {"prefix": "xdutl", "out": "outl", "carrier": "XCORE.XOUT.XMN"},
    "high": {"prefix": "xduth", "out": "outh", "carrier": "XCORE.XOUT.XMP"},
}


# Netlist

def out_folder(variant):
    return os.path.join(variant.work, "saturation")


def headroom_budget_mv(variant):
    """Half the supply of the slow cold corner, less the project's margin."""
    return 500 * variant.corner_settings[variant.slow_cold]["vdd"] - HEADROOM_MARGIN_MV


def top_file(variant):
    """The file of the top cell, the variant's own or else the one in circuit/ that the benches include."""
    own = os.path.join(variant.circuit, TOP_FILE)
    return own if os.path.isfile(os.path.join(variant.root, own)) else os.path.join("circuit", TOP_FILE)


def circuit_files(variant):
    """The top cell's file, then the variant's files, whose cells then take the place of any of the same name."""
    own = sorted(glob.glob(os.path.join(variant.root, variant.circuit, "*.sp")))
    top = os.path.join(variant.root, top_file(variant))
    return own if top in own else [top] + own


def read_subckts(paths):
    """Every .subckt of the given files as {name: (ports, [(instance, nodes, reference)])}."""
    subckts = {}
    for path in paths:
        lines = []
        with open(path) as handle:
            for raw in handle:
                line = raw.split(";")[0].rstrip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                elif line.strip() and not line.lstrip().startswith("*"):
                    lines.append(line.strip())
        current = None
        for line in lines:
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                current = tokens[1].lower()
                subckts[current] = ([port.lower() for port in tokens[2:] if "=" not in port], [])
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                positional = [token for token in tokens if "=" not in token]
                subckts[current][1].append((positional[0], [node.lower() for node in positional[1:-1]],
                                            positional[-1].lower()))
    return subckts


def flatten(subckts, cell, prefix, nets, path=()):
    """Every MOS device under a cell, with its ngspice instance, polarity and resolved nodes."""
    if cell not in subckts:
        raise KeyError(f"no subckt {cell} in the circuit")
    ports, instances = subckts[cell]
    devices = []
    for name, nodes, reference in instances:
        resolved = [nets[node] if node in nets else f"{prefix}.{node}" for node in nodes]
        if reference in MODELS:
            if len(resolved) != 4:
                raise ValueError(f"{name} in {cell} has {len(resolved)} nodes, not 4")
            devices.append({
                "name": ".".join(path + (name.upper(),)),
                "instance": f"n.{prefix}.{name.lower()}.n{reference}",
                "polarity": MODELS[reference],
                "model": reference,
                "drain": resolved[0], "gate": resolved[1], "source": resolved[2], "bulk": resolved[3],
                "diode": resolved[0] == resolved[1],
            })
        elif reference in subckts:
            inner_ports = subckts[reference][0]
            if len(inner_ports) != len(resolved):
                raise ValueError(f"{name} in {cell} has {len(resolved)} nodes for {len(inner_ports)} ports")
            devices += flatten(subckts, reference, f"{prefix}.{name.lower()}",
                               dict(zip(inner_ports, resolved)), path + (name.upper(),))
    return devices


def node_probe(net):
    return None if net == "0" else f"v({net})"


def figure_name(prefix, device):
    """A printable figure name for one device, such as tran_id_xcore_xout_xmp."""
    return f"{prefix}_{device['name'].lower().replace('.', '_')}"


def tracked(devices):
    """The devices whose current the transient prints, in the order of OUTPUT_DEVICES and STACK_DEVICES."""
    by_name = {device["name"]: device for device in devices}
    missing = [name for name in OUTPUT_DEVICES + STACK_DEVICES if name not in by_name]
    if missing:
        raise KeyError(f"{', '.join(missing)} not found in the circuit")
    return [by_name[name] for name in OUTPUT_DEVICES + STACK_DEVICES]


def deck(devices, circuit="circuit", top=os.path.join("circuit", TOP_FILE)):
    """The operating-point and power-up deck for these devices."""
    nets = sorted({device[end] for device in devices for end in ("drain", "gate", "source")} - {"0"})
    followed = tracked(devices)
    lines = ["* hiprailbuffer operating point of every MOS device",
             f"* Generated by records/saturation.py from {circuit}/*.sp; edit the script, not this deck",
             "",
             f".include {top}",
             "",
             FIXTURE,
             ".control",
             "op",
             "",
             "* Count the probed devices",
             f"let mos_devices = {len(devices)}",
             "print mos_devices",
             "",
             "* Print each node voltage"]
    lines += [f"print {node_probe(net)}" for net in nets]
    lines += ["", "* Print each device's operating point"]
    for device in devices:
        lines += [f"print @{device['instance']}[{quantity}]" for quantity in QUANTITIES]

    # Power up from 0, because a failed operating point silently becomes a transient one
    lines += ["", "* Ramp the supply from 0 and take the drain currents at the end",
              "save " + " ".join(f"@{device['instance']}[ids]" for device in followed),
              f"tran {TRANSIENT['step']} {TRANSIENT['stop']}"]
    for device in followed:
        current = figure_name("ids", device)
        lines += [f"let {current} = abs(@{device['instance']}[ids])",
                  f"meas tran {figure_name('tran_check', device)} find {current} at={TRANSIENT['check']}",
                  f"let {figure_name('tran_id', device)} = {current}[length({current}) - 1]",
                  f"print {figure_name('tran_id', device)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Operating point

def voltage(values, net):
    if net == "0":
        return 0.0
    return values[f"v({net})"]


def operating_point(device, values):
    """VDS - VDSAT and the rest of one device's operating point, in mV and uA, or raise KeyError."""
    quantity = {name: values[f"@{device['instance']}[{name}]"] for name in QUANTITIES}
    drain = voltage(values, device["drain"])
    gate = voltage(values, device["gate"])
    source = voltage(values, device["source"])
    polarity = device["polarity"]
    vds = records.drain_source(polarity, drain, source)
    vgs = records.gate_source(polarity, gate, source)
    return {
        "margin_mv": records.saturation_margin_mv(polarity, drain, source, quantity["vdss"]),
        "overdrive_mv": 1000 * (vgs - quantity["vth"]),
        "vds_mv": 1000 * vds,
        "vgs_mv": 1000 * vgs,
        "vdsat_mv": 1000 * quantity["vdss"],
        "vth_mv": 1000 * quantity["vth"],
        "id_ua": 1e6 * abs(quantity["ids"]),
        "model_vds_mv": 1000 * quantity["vds"],
        "cgdol_ff": 1e15 * quantity["cgdol"],
    }


def transient_currents(printed, devices):
    """Each tracked device's drain current at the end of the transient and at the check time, in uA."""
    currents = {}
    for device in tracked(devices):
        names = [figure_name("tran_id", device), figure_name("tran_check", device)]
        missing = [name for name in names if name not in printed]
        if missing:
            raise records.LogError(f"the log has no {', '.join(missing)}")
        currents[device["name"]] = {"end_ua": 1e6 * printed[names[0]], "check_ua": 1e6 * printed[names[1]]}
    return currents


def idle_rows(results, typical):
    """The idle-current table's rows: MP and MN against the typical corner, the stack currents, and the largest
    difference between operating point and transient in percent."""
    found = next((result for result in results if result["corner"] == typical), None)
    reference = {} if found is None or found["failed"] else found["transient"]
    rows = []
    for result in results:
        if result["failed"]:
            rows.append({"corner": result["corner"], "failed": result["failed"]})
            continue
        row = {"corner": result["corner"], "failed": None, "current": {}, "ratio": {}, "within": None,
               "difference": None}
        for name in OUTPUT_DEVICES + STACK_DEVICES:
            row["current"][name] = result["transient"][name]["end_ua"]
        checks = []
        for name in OUTPUT_DEVICES:
            if name in reference:
                row["ratio"][name], within = records.ratio_within(row["current"][name], reference[name]["end_ua"],
                                                                  IDLE_TOLERANCE)
                checks.append(within)
        if len(checks) == len(OUTPUT_DEVICES):
            row["within"] = all(checks)
        differences = [abs(result["points"][name]["id_ua"] - row["current"][name]) / row["current"][name]
                       for name in row["current"] if name in result["points"] and row["current"][name] > 0]
        if len(differences) == len(row["current"]):
            row["difference"] = 100 * max(differences)
        rows.append(row)
    return rows


def run_corner(variant, job):
    corner, devices = job
    out = os.path.join(out_folder(variant), corner)
    code, output = records.simulate("saturation", corner, out, variant.crossings, schematic=True)
    result = {"corner": corner, "points": {}, "transient": {}, "failed": None,
              "note": records.netlist_note(output), "missing": []}
    folders = [path for name, path in records.run_folders(out, "saturation").items()
               if records.sample_number(name) is None]
    try:
        if len(folders) != 1:
            raise records.LogError(f"{len(folders)} run folders; signoff: {records.last_line(output)}")
        text = records.read_log(os.path.join(folders[0], "run.log"))
        printed = records.figures(text, folders[0])
        if printed.get("mos_devices") != len(devices):
            raise records.LogError(f"the log reports {printed.get('mos_devices')} devices, "
                                   f"{variant.circuit}/ has {len(devices)}; the deck is stale")
        values = records.probes(text, folders[0])
        result["transient"] = transient_currents(printed, devices)
    except records.LogError as error:
        result["failed"] = str(error)
        records.progress(f"saturation {corner}: failed, {error}")
        return result
    result["nodes"] = {name: values.get(f"v({net})") for name, net in KICK_NODES.items()}
    result["nodes"]["vdd"] = values.get("v(vdd)")
    for device in devices:
        try:
            result["points"][device["name"]] = operating_point(device, values)
        except KeyError as error:
            result["missing"].append(f"{device['name']} {error}")
    records.progress(f"saturation {corner}: {len(result['points'])} devices, signoff exit {code}")
    return result


# Kick budget

def kick_capacitors(path):
    """Cm1, Cm2 and Ck in pF from their cap_cmim lines, at the MIM's nominal areal capacitance."""
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split(";")[0].split()
            if words and words[0] in KICK_CAPACITORS and "cap_cmim" in words:
                size = dict(word.split("=", 1) for word in words if "=" in word)
                found[KICK_CAPACITORS[words[0]]] = (float(size["w"].rstrip("u")) * float(size["l"].rstrip("u"))
                                                    * MIM_FF_PER_UM2 / 1000)
    missing = [name for name in KICK_CAPACITORS.values() if name not in found]
    if missing:
        raise KeyError(f"no cap_cmim line for {', '.join(missing)} in {path}")
    return found


def kick_budget(result, capacitors):
    """The charge that V1, X, GP, GN and SLEEP move onto OUT on entering power-down, in pC, and OUT's move in
    mV at each load, or None where a figure is missing.

    V1 falls to VSS, X and GP rise to VDD, GN falls to VSS and SLEEP rises to VDD while the output stage is
    off, so each charge is the capacitor times its node's move."""
    nodes = result.get("nodes", {})
    mp = result["points"].get(OUTPUT_DEVICES[0])
    mn = result["points"].get(OUTPUT_DEVICES[1])
    if result["failed"] or mp is None or mn is None or any(nodes.get(name) is None for name in
                                                           ("v1", "x", "gp", "gn", "vdd")):
        return None
    vdd = nodes["vdd"]
    charges = {
        "Cm1": capacitors["Cm1"] * -nodes["v1"],
        "Cm2": capacitors["Cm2"] * (vdd - nodes["x"]),
        "MP": mp["cgdol_ff"] / 1000 * (vdd - nodes["gp"]),
        "MN": mn["cgdol_ff"] / 1000 * -nodes["gn"],
        "Ck": capacitors["Ck"] * vdd,
    }
    total = sum(charges.values())
    compensation = capacitors["Cm1"] + capacitors["Cm2"] + capacitors["Ck"]
    moves = {load: 1000 * total / (load + compensation) for load in KICK_LOADS_PF}
    return {"nodes": nodes, "charges": charges, "total": total, "without_ck": total - charges["Ck"],
            "moves": moves}


def kick_section(results, capacitors):
    text = "\n" + records.heading("Kick budget", "-")
    text += ("\nEntering power-down, the output stage turns off within a few ns while V1 falls to VSS, X and GP "
             "rise to VDD, GN falls to VSS and SLEEP rises to VDD. OUT is then held only by its load, so each "
             "move reaches OUT as charge through its capacitor: Cm1 ({Cm1:.2f} pF) from V1, Cm2 ({Cm2:.2f} pF) "
             "from X, the gate-drain overlap of MP and MN (``cgdol`` of the operating point) from GP and GN, and "
             "Ck ({Ck:.2f} pF) from SLEEP. OUT moves by the sum over CL + Cm1 + Cm2 + Ck. The capacitors are "
             "taken at the MIM's nominal {mim} fF/um2 at every corner, and the levels from the operating "
             "points above. The wake bench measures the kick itself, which also holds the timing of the "
             "moves.\n\n").format(mim=MIM_FF_PER_UM2, **capacitors)
    header = (["Corner", "V1 (mV)", "X (mV)", "GP (mV)", "GN (mV)", "Cm1 (pC)", "Cm2 (pC)", "MP (pC)", "MN (pC)",
               "Ck (pC)", "Sum less Ck (pC)", "Sum (pC)"] + [f"OUT, {load} pF (mV)" for load in KICK_LOADS_PF])
    rows = []
    for result in results:
        budget = kick_budget(result, capacitors)
        if budget is None:
            rows.append([result["corner"]] + ["missing"] * (len(header) - 1))
            continue
        nodes, charges = budget["nodes"], budget["charges"]
        rows.append([result["corner"]] + [f"{1000 * nodes[name]:.0f}" for name in ("v1", "x", "gp", "gn")]
                    + [f"{charges[name]:+.3f}" for name in ("Cm1", "Cm2", "MP", "MN", "Ck")]
                    + [f"{budget['without_ck']:+.3f}", f"{budget['total']:+.3f}"]
                    + [f"{budget['moves'][load]:+.1f}" for load in KICK_LOADS_PF])
    text += records.table(header, rows)
    return text


# Output devices at the rails

def rail_supply(variant):
    """The one supply at which the swing rows run, such as 3.0 V for the hv variant."""
    supplies = {row["at"]["vdd"] for row in variant.settings.get("spec", [])
                if str(row.get("figure", "")).startswith("swing.") and "vdd" in row.get("at", {})}
    if len(supplies) != 1:
        raise records.ConfigError(f"{variant.config} states {len(supplies)} supplies for its swing rows, "
                                  "and the rail record needs exactly one")
    return supplies.pop()


def rail_devices(subckts, lines):
    """MP and MN of both held followers of the swing bench's circuit, as {hold: [MP, MN]}."""
    found = {}
    for hold, setting in RAIL_HOLDS.items():
        nets = records.instance_nets(lines, setting["prefix"], subckts[TOP][0])
        devices = {device["name"]: device for device in flatten(subckts, TOP, setting["prefix"], nets)}
        missing = [name for name in OUTPUT_DEVICES if name not in devices]
        if missing:
            raise KeyError(f"{', '.join(missing)} not found in the circuit")
        found[hold] = [devices[name] for name in OUTPUT_DEVICES]
    return found


def rail_deck(held, fixture, circuit="circuit"):
    """The swing bench's circuit, which holds OUT near each rail, with control lines that print the operating
    points of MP and MN."""
    lines = ["* hiprailbuffer output devices with OUT held 0.15 V from each rail",
             f"* Generated by records/saturation.py from {RAIL_SOURCE} and {circuit}/*.sp; edit the script, "
             "not this deck"]
    lines += fixture + [".control",
             "op",
             "",
             "* Print the supply, mid-rail and both held outputs"]
    lines += [f"print v({net})" for net in ("vdd", "mid") + tuple(setting["out"] for setting in RAIL_HOLDS.values())]
    for hold, devices in held.items():
        lines += ["", f"* Print MP and MN with OUT held at the {hold} rail"]
        nets = sorted({device[end] for device in devices for end in ("drain", "gate", "source")} - {"0"})
        lines += [f"print {node_probe(net)}" for net in nets if net not in ("vdd", RAIL_HOLDS[hold]["out"])]
        for device in devices:
            lines += [f"print @{device['instance']}[{quantity}]" for quantity in QUANTITIES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def rail_rows(values, held, supply):
    """One row per hold from a run's printed values: OUT, the load current and the operating points of MP and MN.
    Raises KeyError for a value that was not printed, and LogError for a run at another supply."""
    vdd = values["v(vdd)"]
    if abs(vdd - supply) > 1e-3:
        raise records.LogError(f"the run is at {vdd:.3f} V, not at the swing rows' {records.volts(supply)} V")
    rows = {}
    for hold, devices in held.items():
        out = values[f"v({RAIL_HOLDS[hold]['out']})"]
        target = RAIL_OFFSET if hold == "low" else vdd - RAIL_OFFSET
        points = {name: operating_point(device, values) for name, device in zip(OUTPUT_DEVICES, devices)}
        rows[hold] = {"out": out, "held": abs(out - target) <= RAIL_HELD,
                      "load_ua": 1e6 * abs(values["v(mid)"] - out) / RAIL_LOAD, "points": points,
                      "saturated": all(point["margin_mv"] > 0 for point in points.values())}
    return rows


def run_rails(variant, job):
    corner, held, supply = job
    out = os.path.join(out_folder(variant), "rails", corner)
    code, output = records.simulate(RAIL_BENCH, corner, out, variant.crossings, at=f"vdd={supply}",
                                    schematic=True)
    result = {"corner": corner, "rows": {}, "failed": None, "note": records.netlist_note(output)}
    folders = [path for name, path in records.run_folders(out, RAIL_BENCH).items()
               if records.sample_number(name) is None]
    try:
        if len(folders) != 1:
            raise records.LogError(f"{len(folders)} run folders; signoff: {records.last_line(output)}")
        values = records.probes(records.read_log(os.path.join(folders[0], "run.log")), folders[0])
        result["rows"] = rail_rows(values, held, supply)
    except KeyError as error:
        result["failed"] = f"the log has no {error}"
    except records.LogError as error:
        result["failed"] = str(error)
    records.progress(f"rails {corner}: " + (f"failed, {result['failed']}" if result["failed"] else
                                            f"signoff exit {code}"))
    return result


def rail_margins(results, hold):
    """The least VDS - VDSAT in mV of the device that carries the load at one hold, as (corner, margin), or None."""
    carrier = RAIL_HOLDS[hold]["carrier"]
    cases = [(result["corner"], result["rows"][hold]["points"][carrier]["margin_mv"]) for result in results
             if not result["failed"] and hold in result["rows"]]
    return records.worst(cases, "min") if cases else None


def rail_section(results, supply, variant):
    load = 1e6 * (supply / 2 - RAIL_OFFSET) / RAIL_LOAD
    text = "\n" + records.heading("Output devices at the rails", "-")
    text += f"""
With the supply at {records.volts(supply)} V, the supply of the swing rows, OUT is held at {RAIL_OFFSET} V and at VDD - {RAIL_OFFSET} V by a DC shift in the opened loop, as the swing bench holds it, with 20 kOhm to mid-rail and 100 pF. The 20 kOhm then carries {load:.1f} uA, which MN sinks at the low rail and MP sources at the high rail on top of its idle share. Both devices must stay saturated at both rails. The script writes ``{variant.bench_deck(RAIL_BENCH)}`` and runs it by ``signoff sim {variant.crossings} {RAIL_BENCH} --corner CORNER --at vdd={records.volts(supply)} --schematic`` at each corner. Currents are in uA and voltages in mV, with VSD and VSDAT for MP.

"""
    rows = []
    for result in results:
        for hold in RAIL_HOLDS:
            label = f"{RAIL_OFFSET}" if hold == "low" else f"VDD - {RAIL_OFFSET}"
            if result["failed"]:
                rows.append([result["corner"], label] + ["failed"] * 9)
                continue
            row = result["rows"][hold]
            points = [row["points"][name] for name in OUTPUT_DEVICES]
            cells = []
            for point in points:
                cells += [f"{point['id_ua']:.1f}", f"{point['vds_mv']:.1f}", f"{point['vdsat_mv']:.1f}"]
            state = "yes" if row["saturated"] else "no"
            rows.append([result["corner"], label, f"{1000 * row['out']:.1f}" + ("" if row["held"] else " (not held)"),
                         f"{row['load_ua']:.1f}"] + cells + [state])
    text += records.table(["Corner", "OUT held at (V)", "OUT (mV)", "Load", "MP ID", "MP VSD", "MP VSDAT", "MN ID",
                           "MN VDS", "MN VDSAT", "Saturated"], rows)
    text += "\n"
    for hold, words in (("low", f"MN at {RAIL_OFFSET} V"), ("high", f"MP at VDD - {RAIL_OFFSET} V")):
        least = rail_margins(results, hold)
        if least is None:
            text += f"No margin of {words} could be read. "
            continue
        state = "above" if least[1] > 0 else "below"
        text += f"The least VDS - VDSAT of {words} is {least[1]:.1f} mV, {state} VDSAT, at {least[0]}. "
    unsaturated = [f"{result['corner']} ({hold})" for result in results if not result["failed"]
                   for hold, row in result["rows"].items() if not row["saturated"]]
    unheld = [f"{result['corner']} ({hold})" for result in results if not result["failed"]
              for hold, row in result["rows"].items() if not row["held"]]
    text += ("A device is below VDSAT at " + ", ".join(unsaturated) + "." if unsaturated else
             "Both devices are saturated at both rails at every corner that was read.") + "\n"
    if unheld:
        text += f"\nOUT is more than {1000 * RAIL_HELD:.0f} mV from its held level at {', '.join(unheld)}.\n"
    return text


# Page

def cell(result, name, key, digits=1):
    if result["failed"]:
        return "failed"
    point = result["points"].get(name)
    if point is None:
        return "missing"
    return f"{point[key]:.{digits}f}"


def headroom(result):
    pair = result["points"].get(PAIR)
    tail = result["points"].get(TAIL)
    if result["failed"] or pair is None or tail is None:
        return None
    return pair["vgs_mv"] + tail["vdsat_mv"]


def idle_section(results, typical):
    rows = idle_rows(results, typical)
    text = "\n" + records.heading("Idle current", "-")
    text += f"""
The transient ramps the supply, IREF and the input from 0 in 1 us and runs to {TRANSIENT['stop'].removesuffix('u')} us, and the drain currents below are taken at its end, in uA. MP and MN carry the idle current, and are equal within the load current. The project's target is that each stays within {100 * IDLE_TOLERANCE:.0f}% of its value at {typical}. MS1 and MS2 set the class-AB stacks' current. The last column gives the largest difference between the operating point and the transient over these four devices.

"""
    table = []
    for row in rows:
        if row["failed"]:
            table.append([row["corner"]] + ["failed"] * 8)
            continue
        ratio = [row["ratio"].get(name) for name in OUTPUT_DEVICES]
        within = "missing" if row["within"] is None else ("yes" if row["within"] else "no")
        table.append([row["corner"]] + [f"{row['current'][name]:.1f}" for name in OUTPUT_DEVICES]
                     + ["missing" if value is None else f"{value:.3f}" for value in ratio] + [within]
                     + [f"{row['current'][name]:.2f}" for name in STACK_DEVICES]
                     + ["missing" if row["difference"] is None else f"{row['difference']:.2f}"])
    short = [name.split(".")[-1].removeprefix("X") for name in OUTPUT_DEVICES + STACK_DEVICES]
    text += records.table(["Corner", f"{short[0]} (uA)", f"{short[1]} (uA)", f"{short[0]} / typical",
                           f"{short[1]} / typical", f"Within {100 * IDLE_TOLERANCE:.0f}%", f"{short[2]} (uA)",
                           f"{short[3]} (uA)", "Op vs tran (%)"], table)
    outside = [row["corner"] for row in rows if not row["failed"] and row["within"] is False]
    apart = [row["corner"] for row in rows
             if not row["failed"] and row["difference"] is not None and row["difference"] > 100 * OP_AGREEMENT]
    unjudged = [row["corner"] for row in rows if row["failed"] or row["within"] is None or row["difference"] is None]
    scope = "every corner that was read" if unjudged else "every corner"
    text += "\n"
    text += (f"The idle current is outside {100 * IDLE_TOLERANCE:.0f}% of typical at {', '.join(outside)}. "
             if outside else f"The idle current is within {100 * IDLE_TOLERANCE:.0f}% of typical at {scope}. ")
    text += (f"The operating point differs from the transient by more than {100 * OP_AGREEMENT:.0f}% at "
             f"{', '.join(apart)}.\n" if apart else
             f"The operating point agrees with the transient within {100 * OP_AGREEMENT:.0f}% at {scope}.\n")
    if unjudged:
        text += f"\nNo idle current or no comparison could be made at {', '.join(unjudged)}.\n"
    unsettled = unsettled_devices(results)
    if unsettled:
        text += ("\nThese currents still moved by more than 1% over the last microsecond: "
                 + ", ".join(unsettled) + ".\n")
    return text


def unsettled_devices(results):
    """Devices whose transient current moved by more than OP_AGREEMENT between the check time and the end."""
    found = []
    for result in results:
        for name, current in result["transient"].items():
            if abs(current["end_ua"] - current["check_ua"]) > OP_AGREEMENT * abs(current["end_ua"]):
                found.append(f"{name} at {result['corner']}")
    return found


def page(devices, results, elapsed, variant, rails=(), supply=None):
    corners = [result["corner"] for result in results]
    notes = sorted({result["note"] for result in results + list(rails) if result["note"]})
    budget = headroom_budget_mv(variant)
    text = records.heading("Operating points", "=")
    text += f"""
This page is generated by ``{variant.command("saturation")}`` (``records/saturation.py``) from {records.revision()}. If you need to change it, edit the script and run the target again. The script writes ``{variant.bench_deck("saturation")}`` from the devices in ``{variant.circuit}/*.sp`` and runs it by ``signoff sim {variant.crossings} saturation --corner CORNER --schematic`` at each corner. The deck takes the operating point of every device, then powers the follower up in a transient for the idle currents. signoff reported the netlists as follows: {"; ".join(notes) if notes else "nothing"}. The {len(results) + len(rails)} runs took {elapsed:.0f} s.

The follower holds INP at mid-rail through 1 kOhm and drives 100 pF and 20 kOhm to mid-rail. IREF is 5 uA from VDD with 10 MOhm in parallel, as in the psrr bench. VDS and VGS come from the node voltages, taken positive for both types (VSD and VSG for a PMOS), and VDSAT and VTH from the PSP model's operating point (``vdss`` and ``vth``).

"""
    text += records.heading("Saturation margin", "-")
    text += "\nThe table gives VDS - VDSAT in mV. A negative entry is a device below VDSAT.\n\n"
    rows = [[device["name"], device["polarity"].upper(), "yes" if device["diode"] else "no"]
            + [cell(result, device["name"], "margin_mv") for result in results] for device in devices]
    text += records.table(["Device", "Type", "Diode"] + corners, rows)

    # Devices below VDSAT that must be saturated
    below = []
    for result in results:
        for device in devices:
            point = result["points"].get(device["name"])
            if point and point["margin_mv"] < 0 and not device["diode"] and device["name"] not in NOT_SATURATED:
                below.append(f"{device['name']} at {result['corner']}: VDS {point['vds_mv']:.1f} mV, "
                             f"VDSAT {point['vdsat_mv']:.1f} mV, {-point['margin_mv']:.1f} mV below")
    text += "\n" + records.heading("Devices below VDSAT", "-") + "\n"
    text += "".join(f"- {line}\n" for line in below) if below else "No device that must be saturated is below VDSAT.\n"
    diodes = [device["name"] for device in devices if device["diode"]]
    text += f"\nDiode-connected devices are saturated by construction and are not listed: {', '.join(diodes)}.\n"
    exempt = {name: reason for name, reason in NOT_SATURATED.items() if name in {device["name"] for device in devices}}
    if exempt:
        text += "\nThese devices need not be saturated:\n\n"
        text += "".join(f"- {name}: {reason}\n" for name, reason in exempt.items())
    else:
        text += "\nEvery other device must be saturated, and none is exempt.\n"

    text += "\n" + records.heading("Inversion", "-")
    text += "\nThe table gives VGS - VTH in mV. A negative entry is a device in weak inversion.\n\n"
    rows = [[device["name"]] + [cell(result, device["name"], "overdrive_mv") for result in results]
            for device in devices]
    text += records.table(["Device"] + corners, rows)

    text += idle_section(results, variant.typical)
    text += kick_section(results, kick_capacitors(os.path.join(variant.root, variant.schematic("hiprailbuffer_core"))))

    text += "\n" + records.heading("Input headroom", "-")
    text += f"""
With INP at mid-rail, the input pair's VSG ({PAIR}) plus the tail's VDSAT ({TAIL}) must be at most {budget:.0f} mV at {variant.slow_cold}. The other corners are given for comparison.

"""
    rows = []
    for result in results:
        total = headroom(result)
        pair = result["points"].get(PAIR)
        tail = result["points"].get(TAIL)
        state = "-"
        if result["corner"] == variant.slow_cold:
            state = "missing" if total is None else ("met" if total <= budget else "missed")
        rows.append([result["corner"], cell(result, PAIR, "vgs_mv"), cell(result, TAIL, "vdsat_mv"),
                     cell(result, TAIL, "vds_mv"), "missing" if total is None else f"{total:.1f}", state])
    text += records.table(["Corner", "Pair VSG (mV)", "Tail VDSAT (mV)", "Tail VSD (mV)", "Sum (mV)", "Budget"], rows)

    if rails:
        text += rail_section(rails, supply, variant)

    typical = next((result for result in results if result["corner"] == variant.typical), None)
    if typical and not typical["failed"]:
        text += "\n" + records.heading("Typical operating point", "-")
        text += f"\nAt {variant.typical}, in mV and uA:\n\n"
        rows = [[device["name"], cell(typical, device["name"], "id_ua", 2), cell(typical, device["name"], "vgs_mv"),
                 cell(typical, device["name"], "vth_mv"), cell(typical, device["name"], "vds_mv"),
                 cell(typical, device["name"], "vdsat_mv")] for device in devices]
        text += records.table(["Device", "ID", "VGS", "VTH", "VDS", "VDSAT"], rows)

    failed = [result for result in results if result["failed"] or result["missing"]]
    if failed:
        text += "\n" + records.heading("Failed runs and missing devices", "-") + "\n"
        for result in failed:
            for problem in ([result["failed"]] if result["failed"] else []) + result["missing"]:
                text += f"- {result['corner']}: {problem}\n"
    broken = [result for result in rails if result["failed"]]
    if broken:
        text += "\n" + records.heading("Failed rail runs", "-") + "\n"
        text += "".join(f"- {result['corner']}: {result['failed']}\n" for result in broken)
    return text, below


def main(arguments=None):
    parser = records.argument_parser("Record VDS - VDSAT of every MOS device of a variant and its idle currents.")
    options = parser.parse_args(arguments)
    variant = records.variant_of(parser, options.config)
    try:
        target = variant.bench_deck("saturation")
        corners = variant.all_corners
        budget = headroom_budget_mv(variant)
        rail_target = variant.bench_deck(RAIL_BENCH)
        supply = rail_supply(variant)
    except records.ConfigError as error:
        parser.error(str(error))
    started = time.monotonic()

    # Find every MOS device and write the deck
    paths = circuit_files(variant)
    devices = flatten(read_subckts(paths), TOP, "xdut", TOP_NETS)
    if not devices:
        records.progress(f"no MOS device found in {variant.circuit}/")
        return 1
    text = deck(devices, variant.circuit, top_file(variant))
    try:
        fixture = records.bench_circuit(RAIL_SOURCE, variant.root)
        held = rail_devices(read_subckts(paths), fixture)
    except records.ConfigError as error:
        parser.error(str(error))
    if options.list:
        for corner in corners:
            records.progress(f"saturation {corner}")
        for corner in variant.corners:
            records.progress(f"rails {corner} at {records.volts(supply)} V")
        records.progress(f"{len(corners)} runs of {target} ({len(devices)} devices from "
                         f"{', '.join(os.path.relpath(path, variant.root) for path in paths)}) and "
                         f"{len(variant.corners)} runs of {rail_target} "
                         f"through {variant.crossings} in {out_folder(variant)}, page {variant.page('saturation.rst')}")
        return 0
    for path, contents in ((target, text), (rail_target, rail_deck(held, fixture, variant.circuit))):
        os.makedirs(os.path.dirname(os.path.join(variant.root, path)), exist_ok=True)
        with open(os.path.join(variant.root, path), "w") as handle:
            handle.write(contents)
    records.progress(f"wrote {target} for {len(devices)} devices and {rail_target} for MP and MN")

    # Run the deck at every corner, two runs at a time
    shutil.rmtree(out_folder(variant), ignore_errors=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda corner: run_corner(variant, (corner, devices)), corners))
        rails = list(pool.map(lambda corner: run_rails(variant, (corner, held, supply)), variant.corners))

    # Check the model's VDS against the node voltages
    for result in results:
        for name, point in result["points"].items():
            if abs(point["model_vds_mv"] - point["vds_mv"]) > 1.0:
                records.progress(f"note: {name} at {result['corner']}: the model's vds is "
                                 f"{point['model_vds_mv']:.1f} mV, the nodes give {point['vds_mv']:.1f} mV")

    # Write the page, then report
    text, below = page(devices, results, time.monotonic() - started, variant, rails, supply)
    records.write_page(variant, "saturation.rst", text)
    for line in below:
        records.progress(f"below VDSAT: {line}")
    for row in idle_rows(results, variant.typical):
        if not row["failed"] and row["within"] is not None:
            ratios = ", ".join(f"{name.split('.')[-1]} {row['current'][name]:.1f} uA ({row['ratio'][name]:.3f})"
                               for name in OUTPUT_DEVICES)
            records.progress(f"idle current at {row['corner']}: {ratios}, "
                             + ("within" if row["within"] else "outside") + f" {100 * IDLE_TOLERANCE:.0f}%")
        if not row["failed"] and row["difference"] is not None and row["difference"] > 100 * OP_AGREEMENT:
            records.progress(f"note: at {row['corner']} the operating point differs from the transient "
                             f"by {row['difference']:.2f}%")
    for line in unsettled_devices(results):
        records.progress(f"note: {line} moved by more than 1% over the last microsecond")
    for result in results:
        total = headroom(result)
        if result["corner"] == variant.slow_cold and total is not None:
            state = "met" if total <= budget else "missed"
            records.progress(f"input headroom at {variant.slow_cold}: {total:.1f} mV against {budget:.0f} mV, {state}")
    for result in rails:
        for hold, row in result["rows"].items():
            mp, mn = (row["points"][name] for name in OUTPUT_DEVICES)
            records.progress(f"rails {result['corner']} {hold}: OUT {1000 * row['out']:.1f} mV, "
                             f"MP {mp['id_ua']:.1f} uA at VSD {mp['vds_mv']:.1f} mV (VSDAT {mp['vdsat_mv']:.1f}), "
                             f"MN {mn['id_ua']:.1f} uA at VDS {mn['vds_mv']:.1f} mV (VDSAT {mn['vdsat_mv']:.1f}), "
                             + ("saturated" if row["saturated"] else "below VDSAT")
                             + ("" if row["held"] else ", OUT not held"))
    problems = []
    if not any(result["corner"] == variant.typical and not result["failed"] for result in results):
        problems.append(f"{variant.typical}: no typical idle current, so no ratio")
    for result in results:
        if result["failed"]:
            problems.append(f"{result['corner']}: failed, {result['failed']}")
        problems += [f"{result['corner']}: {missing} missing" for missing in result["missing"]]
    problems += [f"rails {result['corner']}: failed, {result['failed']}" for result in rails if result["failed"]]
    return records.exit_status(problems)


if __name__ == "__main__":
    sys.exit(main())
