#!/usr/bin/env python3
# ------------------------------------------------------------------------
#  dc_paths.py
#  Off-switch count on every supply-to-ground path
# ------------------------------------------------------------------------

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

# ------------------------------------------------------------------------
#  Settings
# ------------------------------------------------------------------------

OFF_MARGIN    = 0.2
MIN_OFF       = 2
MAX_PATHS     = 200000
KIT_LIBRARY   = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_PREFIX    = "sky130_fd_pr__"
SWITCH_PREFIX = "xs"


class PathError(Exception):
    pass


# ------------------------------------------------------------------------
#  Netlist
# ------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PathError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def tokens(line):
    line = re.sub(r"'[^']*'", "''", line)
    line = re.sub(r"\{[^}]*\}", "{}", line)
    line = line.split(";")[0].split("$ ")[0]
    return line.split()


def positional(fields):
    return [field for field in fields if "=" not in field]


def read_netlist(path):
    if not os.path.isfile(path):
        raise PathError(f"netlist {path} is missing")
    with open(path) as handle:
        text = handle.read()
    subckts, current = {}, None
    for line in logical_lines(text):
        fields = tokens(line)
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise PathError(f"nested .subckt {fields[1]} in {path}")
            ports = positional(fields[2:])
            current = {"name": fields[1].lower(), "ports": [p.lower() for p in ports], "elements": []}
        elif keyword == ".ends":
            if current is None:
                raise PathError(f".ends without .subckt in {path}")
            subckts[current["name"]] = current
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            current["elements"].append(fields)
    if current is not None:
        raise PathError(f".subckt {current['name']} has no .ends in {path}")
    if not subckts:
        raise PathError(f"no .subckt in {path}")
    return subckts


def flatten(subckts, block):
    """Leaf devices of a block with hierarchical names and ngspice node names."""
    if block not in subckts:
        raise PathError(f"the netlist has no .subckt {block}")
    devices = []

    def walk(name, prefix, mapping, depth):
        if depth > 20:
            raise PathError(f"subcircuit {name} nests too deep")
        for fields in subckts[name]["elements"]:
            element = fields[0].lower()
            nodes = positional(fields[1:])

            def net(node):
                node = node.lower()
                if node in mapping:
                    return mapping[node]
                if node == "0":
                    return "0"
                return f"{prefix}.{node}"

            kind = element[0]
            if kind == "x":
                if len(nodes) < 2:
                    raise PathError(f"instance {element} has no model")
                model = nodes[-1].lower()
                pins = [net(n) for n in nodes[:-1]]
                path = f"{prefix}.{element}"
                if model in subckts:
                    child = subckts[model]
                    if len(child["ports"]) != len(pins):
                        raise PathError(f"{path}: {len(pins)} nodes for {len(child['ports'])} ports of {model}")
                    walk(model, path, dict(zip(child["ports"], pins)), depth + 1)
                elif model.startswith(KIT_PREFIX):
                    devices.append({"name": path, "leaf": element, "model": model, "pins": pins})
                else:
                    raise PathError(f"{path}: subcircuit {model} is neither in the netlist nor in the kit")
            elif kind in "rvl":
                if len(nodes) < 3:
                    raise PathError(f"element {element} has too few nodes")
                devices.append({"name": f"{prefix}.{element}", "leaf": element, "model": kind,
                                "pins": [net(n) for n in nodes[:2]]})

    walk(block, "xdut", {port: port for port in subckts[block]["ports"]}, 0)
    return devices


def classify(devices):
    switches, closed = [], []
    for device in devices:
        model = device["model"]
        if model in ("r", "v", "l") or model.startswith(KIT_PREFIX + "res"):
            closed.append({"name": device["name"], "ends": device["pins"][:2]})
        elif "fet" in model and device["leaf"].startswith(SWITCH_PREFIX):
            if len(device["pins"]) != 4:
                raise PathError(f"{device['name']}: a MOSFET needs four nodes")
            drain, gate, source, body = device["pins"]
            switches.append({"name": device["name"], "type": "pfet" if "pfet" in model else "nfet",
                             "drain": drain, "gate": gate, "source": source, "body": body})
    if not switches:
        raise PathError("no switch (MOSFET instance named XS...) in the block")
    return switches, closed


# ------------------------------------------------------------------------
#  State table
# ------------------------------------------------------------------------

def read_states(path, ports):
    if not os.path.isfile(path):
        raise PathError(f"state table {path} is missing")
    try:
        with open(path) as handle:
            table = json.load(handle)
    except json.JSONDecodeError as error:
        raise PathError(f"state table {path} is not valid JSON: {error}") from None
    for key in ("nets", "ground", "sources", "defaults", "states"):
        if key not in table:
            raise PathError(f"state table lacks {key}")

    nets = {net.lower() for net in table["nets"]}
    ground = table["ground"].lower()
    sources = [source.lower() for source in table["sources"]]
    open_ports = {port.lower() for port in table.get("open", [])}

    def values(entry, where):
        result = {}
        for name, value in entry.items():
            if name.lower() not in nets:
                raise PathError(f"{where} names {name}, which is not a known port")
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise PathError(f"{where}: {name} = {value!r} is not a voltage")
            result[name.lower()] = float(value)
        return result

    defaults = values(table["defaults"], "defaults")
    states = {}
    for state, entry in table["states"].items():
        merged = dict(defaults)
        merged.update(values(entry, f"state {state}"))
        states[state] = merged
    if not states:
        raise PathError("the state table has no states")

    if ground not in ports:
        raise PathError(f"ground {ground} is not a port of the block")
    for source in sources:
        if source not in ports:
            raise PathError(f"source {source} is not a port of the block")
    driven = [port for port in ports if port in nets]
    for port in ports:
        if port != ground and port not in nets and port not in open_ports:
            raise PathError(f"port {port} is neither driven by the state table nor listed open")
    for state, merged in states.items():
        for port in driven:
            if port not in merged:
                raise PathError(f"state {state} gives no voltage for {port}")
    return {"ground": ground, "sources": sources, "driven": driven, "states": states}


# ------------------------------------------------------------------------
#  Operating points
# ------------------------------------------------------------------------

def node_vector(node, ground):
    return "0" if node in ("0", ground) else node


def operating_points(netlist, block, ports, table, switches, corner="tt", includes=()):
    if shutil.which("ngspice") is None:
        raise PathError("ngspice is not on PATH")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.isfile(os.path.join(pdk, KIT_LIBRARY)):
        raise PathError("PDK_ROOT does not hold the sky130A combined library")

    ground = table["ground"]
    probes = sorted({node_vector(s["gate"], ground) for s in switches} - {"0"})
    first = next(iter(table["states"].values()))
    lines = [f"dc paths {block}",
             f".lib {os.path.join(pdk, KIT_LIBRARY)} {corner}",
             f".include {os.path.abspath(netlist)}"]
    for include in includes:
        if not os.path.isfile(include):
            raise PathError(f"include file {include} is missing")
        lines.append(f".include {os.path.abspath(include)}")
    for port in table["driven"]:
        lines.append(f"vdrive_{port} {port} 0 {first[port]}")
    pins = ["0" if port == ground else port for port in ports]
    lines.append(f"xdut {' '.join(pins)} {block}")
    lines.append(".control")
    for state, voltages in table["states"].items():
        for port in table["driven"]:
            lines.append(f"alter vdrive_{port} dc = {voltages[port]}")
        lines.append("op")
        lines.append(f"echo state_begin {state}")
        lines.extend(f"print v({probe})" for probe in probes)
        lines.append(f"echo state_end {state}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]

    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        deck = os.path.join(folder, "paths.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines))
        run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    if run.returncode != 0:
        raise PathError(f"ngspice failed on {netlist}:\n{output[-3000:]}")

    points, state = {}, None
    for line in run.stdout.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "state_begin":
            state, points[fields[1]] = fields[1], {}
        elif len(fields) == 2 and fields[0] == "state_end":
            state = None
        elif state is not None:
            match = re.match(r"^v\((\S+)\)\s*=\s*(\S+)$", line.strip())
            if match:
                points[state][match.group(1).lower()] = float(match.group(2))
    for name in table["states"]:
        got = points.get(name, {})
        missing = [probe for probe in probes if probe not in got]
        if missing:
            raise PathError(f"no operating point in state {name} (missing {missing[:3]}):\n{output[-2000:]}")
        got["0"] = got[ground] = 0.0
        for port in table["driven"]:
            got[port] = table["states"][name][port]
    return points


# ------------------------------------------------------------------------
#  Paths
# ------------------------------------------------------------------------

def switch_is_off(switch, volts, ceiling, margin=OFF_MARGIN):
    # Judge by the gate alone against the rails. A DC path holds its nodes
    # between ground and the highest source, and a floating channel can sit
    # at its gate level and look off while it would conduct.
    gate = volts[switch["gate"]]
    if switch["type"] == "nfet":
        return gate < margin
    return gate > ceiling - margin


def edge_groups(switches, closed, volts, ground, ceiling):
    """Parallel devices between the same two nets form one edge, off only if all of them are."""
    groups = {}

    def add(a, b, name, off):
        a, b = node_vector(a, ground), node_vector(b, ground)
        if a == b:
            return
        key = tuple(sorted((a, b)))
        group = groups.setdefault(key, {"names": [], "off": True})
        group["names"].append(name)
        group["off"] = group["off"] and off

    for switch in switches:
        off = switch_is_off(switch, volts, ceiling)
        add(switch["drain"], switch["source"], f"{switch['name']}[{'off' if off else 'on'}]", off)
    for element in closed:
        add(element["ends"][0], element["ends"][1], f"{element['name']}[closed]", False)
    return groups


def paths(groups, sources, ground="0"):
    neighbours = {}
    for (a, b), group in groups.items():
        neighbours.setdefault(a, []).append((b, group))
        neighbours.setdefault(b, []).append((a, group))
    stops = set(sources) | {ground}
    found = []

    def walk(node, visited, trail, off):
        for other, group in neighbours.get(node, []):
            if other in visited:
                continue
            step = trail + [" | ".join(group["names"]), other]
            count = off + (1 if group["off"] else 0)
            if other == ground:
                found.append((count, step))
                if len(found) > MAX_PATHS:
                    raise PathError(f"more than {MAX_PATHS} paths")
            elif other not in stops:
                walk(other, visited | {other}, step, count)

    for source in sources:
        walk(source, {source}, [source], 0)
    return found


def short_name(node):
    return node[5:] if node.startswith("xdut.") else node


def check_state(switches, closed, volts, table):
    ceiling = max(volts[source] for source in table["sources"])
    groups = edge_groups(switches, closed, volts, table["ground"], ceiling)
    found = paths(groups, table["sources"])
    if not found:
        return None, []
    found.sort(key=lambda item: item[0])
    least = found[0][0]
    weak = [item for item in found if item[0] < MIN_OFF]
    return least, (weak or found[:1])


def describe(trail, ground):
    nodes = [ground if part == "0" else short_name(part) for part in trail]
    return " ".join(node.upper() if index % 2 == 0 else f"-{node}-" for index, node in enumerate(nodes))


# ------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Count off switches on every DC path to ground.")
    parser.add_argument("netlist")
    parser.add_argument("states")
    parser.add_argument("--block", help="subcircuit to check (default: the netlist's file name)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--include", action="append", default=[], help="extra model file, repeatable")
    args = parser.parse_args(argv)

    try:
        block = (args.block or os.path.splitext(os.path.basename(args.netlist))[0]).lower()
        subckts = read_netlist(args.netlist)
        if block not in subckts:
            raise PathError(f"{args.netlist} has no .subckt {block}")
        ports = subckts[block]["ports"]
        table = read_states(args.states, ports)
        switches, closed = classify(flatten(subckts, block))
        points = operating_points(args.netlist, block, ports, table, switches, args.corner, args.include)
    except PathError as error:
        print(f"dc_paths: {error}", file=sys.stderr)
        return 1

    failed = []
    print(f"{block}: {len(switches)} switches, rule: at least {MIN_OFF} off on every path")
    for state in table["states"]:
        least, worst = check_state(switches, closed, points[state], table)
        if least is None:
            print(f"{state:<10} no DC path from {', '.join(table['sources']).upper()} to ground")
            continue
        print(f"{state:<10} least off = {least}   {describe(worst[0][1], table['ground'])}")
        for count, trail in worst[1:]:
            print(f"{'':<10} least off = {count}   {describe(trail, table['ground'])}")
        if least < MIN_OFF:
            failed.append(state)
    if failed:
        print(f"dc_paths: {block} breaks the rule in {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
