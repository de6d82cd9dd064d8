#!/usr/bin/env python3
"""Miller capacitor of the reference buffer from the closed-loop pole Q.

The closed form is that of "EE 435, Lecture 16: Compensation of Feedback
Amplifiers", section "Basic Two-Stage Op Amp, Determination of C_C (with
Miller compensation)": D_FB(s) = s^2 Cc CL + s Cc (g_m0 - beta g_md)
+ g_oo g_od + beta g_md g_m0, which keeps the right-half-plane zero. The
lecture drops g_oo g_od against beta g_md g_m0; here it is kept, since the
operating point gives it, and it moves Q by well under 1%.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import netlist  # noqa: E402

TARGET_Q = 0.62
Q_LIMITS = (0.5, 0.707)
# near the loop's bandwidth, where the 4.5 kOhm upper leg of the VX divider already hides
# the VX decap and, while tracking, the DAC behind it
PROBE_HZ = 10e6
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                           r"unable to open|no such vector|undefined parameter|"
                           r"too (few|many) parameters for subcircuit", re.I | re.M)

# load states: trk low with the MSB trial code, and tracking with the drivers floating
STATES = {
    "msb": {"trk": 0, "code": 512},
    "track": {"trk": 1, "code": 0},
}


class CcError(Exception):
    pass


def read_subckts(text):
    """Every .subckt of a netlist by lower-case name."""
    try:
        return netlist.parse(text)
    except ValueError as error:
        raise CcError(f"garbled netlist: {error}") from error


def mos(cell, kind, gate=None, channel=()):
    """MOS devices of one kind with the given gate net and with every net of `channel` on a channel terminal.
    Drain and source are taken either way round, since an extractor may write them in either order."""
    return [element for element in cell.elements
            if element.kind == kind and len(element.nodes) >= 4
            and (gate is None or element.nodes[1] == gate)
            and all(net in (element.nodes[0], element.nodes[2]) for net in channel)]


def other_end(element, net):
    """The channel terminal of a MOS that is not `net`."""
    drain, source = element.nodes[0], element.nodes[2]
    return source if drain == net else drain


def sink(cell, pair):
    """M6: the NMOS from ref to vssa, directly or in series with a switch, which is told apart by its gate on one of
    the cell's ports (ref_en) where M6's gate is on an inner bias net."""
    found = []
    for upper in mos(cell, "n", channel=("ref",)):
        if upper in pair:
            continue
        middle = other_end(upper, "ref")
        if middle == "vssa":
            found.append(upper)
            continue
        for lower in mos(cell, "n", channel=(middle, "vssa")):
            switch_above, switch_below = upper.nodes[1] in cell.ports, lower.nodes[1] in cell.ports
            if switch_above != switch_below:
                found.append(lower if switch_above else upper)
    if not found:
        raise CcError("no NMOS joins ref to vssa, directly or through a switch (M6)")
    return found


@dataclass
class Devices:
    m1: list
    m4: list
    m5: list
    m6: list
    first_out: str
    mirror: str
    cc: list


def find_devices(cell):
    """M1, M4, M5, M6 and Cc by their nets, since an extracted netlist renames them."""
    need = ["vdda", "vssa", "vrefin", "ref", "fb"]
    if missing := [port for port in need if port not in cell.ports]:
        raise CcError(f"subckt {cell.name} lacks the ports {' '.join(missing)}")
    m1 = mos(cell, "n", gate="vrefin")
    if not m1:
        raise CcError("no NMOS has its gate on vrefin (M1)")
    m2 = mos(cell, "n", gate="fb")
    if not m2:
        raise CcError("no NMOS has its gate on fb (M2)")
    tails = {m1[0].nodes[0], m1[0].nodes[2]} & {m2[0].nodes[0], m2[0].nodes[2]}
    if len(tails) != 1:
        raise CcError("M1 and M2 share no tail node")
    tail = tails.pop()
    if len({other_end(element, tail) for element in m1 + m2}) != 2:
        raise CcError("the input devices do not end on two drains")
    first_out, mirror = other_end(m1[0], tail), other_end(m2[0], tail)
    m5 = mos(cell, "p", channel=("ref", "vdda"))
    if not m5:
        raise CcError("no PMOS joins ref and vdda (M5)")
    if {element.nodes[1] for element in m5} != {first_out}:
        raise CcError(f"M5's gate is not M1's drain {first_out}")
    m4 = mos(cell, "p", gate=mirror, channel=(first_out, "vdda"))
    if not m4:
        raise CcError(f"no PMOS mirrors {mirror} onto {first_out} (M4)")
    m6 = sink(cell, m1 + m2)
    cc = [element for element in cell.elements if element.name[0] in "cx" and not element.kind
          and len(element.nodes) >= 2 and set(element.nodes[:2]) == {first_out, "ref"}]
    if not cc:
        raise CcError(f"no capacitor joins {first_out} and ref (Cc)")
    return Devices(m1, m4, m5, m6, first_out, mirror, cc)


# closed form

def pole_q(gm0, gmd, cl, cc, goo=0.0, god=0.0, beta=1.0):
    """Closed-loop pole Q, with the right-half-plane zero kept."""
    if gm0 <= beta * gmd or min(gm0, gmd, cl, cc) <= 0:
        raise CcError(f"no pole pair: gm0 {gm0:.4g}, gmd {gmd:.4g}, CL {cl:.4g}, Cc {cc:.4g}")
    return math.sqrt(cl / cc) * math.sqrt(goo * god + beta * gm0 * gmd) / (gm0 - beta * gmd)


def cc_for_q(q, gm0, gmd, cl, goo=0.0, god=0.0, beta=1.0):
    if gm0 <= beta * gmd or min(q, gm0, gmd, cl) <= 0:
        raise CcError("no Cc gives that Q")
    return cl * (goo * god + beta * gm0 * gmd) / (q ** 2 * (gm0 - beta * gmd) ** 2)


def c1_damping(c1, cc, cl):
    """Factor by which C1 on M5's gate lowers the damping rate."""
    return 1 + c1 / cc + c1 / cl


def worse(values, limits=Q_LIMITS):
    """The value farthest from the middle of the band, relative to its half width."""
    if not values:
        raise CcError("no value to judge")
    middle, half = (limits[0] + limits[1]) / 2, (limits[1] - limits[0]) / 2
    return max(values, key=lambda value: abs(value - middle) / half)


# decks

def resolve(top_text, netlist_text, search):
    """Files to include for subcircuits that the top level uses and the netlist lacks."""
    known = set(read_subckts(netlist_text)) | set(read_subckts(top_text))
    files, todo, seen = [], list(read_subckts(top_text).values()), set()
    while todo:
        cell = todo.pop()
        for element in cell.elements:
            name = element.model
            if element.name[0] != "x" or element.kind or name in seen or name in known:
                continue
            seen.add(name)
            if name in {"cap_cmim", "rppd", "rhigh", "rsil", "cparasitic", "cap_rfcmim"}:
                continue
            path = next((folder / f"{name}.spice" for folder in search if (folder / f"{name}.spice").exists()), None)
            if path is None and name.startswith("sg13g2_"):
                path = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
            if path is None or not path.exists():
                raise CcError(f"no netlist defines {name}")
            if path not in files:
                files.append(path)
                added = read_subckts(path.read_text())
                known |= set(added)
                todo += added.values()
    return files


def buffer_instance(top):
    top_cells = read_subckts(top)
    for cell in top_cells.values():
        for element in cell.elements:
            if element.model == "refbuf":
                return cell, element
    raise CcError("the top level instantiates no refbuf")


def stimulus(name, state, top_cell):
    """Sources and net names of one copy of the top level in one load state."""
    setting = STATES[state]
    lines = [f"vvref_{name} vref_src_{name} 0 {{vref}}", f"rvref_{name} vref_src_{name} vref_{name} 10k",
             f"vvin_{name} vin_src_{name} 0 {{0.5 * vref}}", f"rvin_{name} vin_src_{name} vin_{name} 5k"]
    levels = {"pd": 0, "ref_en": 1, "cmp_clk": 0, "trk": setting["trk"]}
    levels |= {f"d{bit}": setting["code"] >> bit & 1 for bit in range(10)}
    nets = []
    for port in top_cell.ports:
        if port == "vdda":
            nets.append("vdda")
        elif port == "vssa":
            nets.append("0")
        elif port == "fb":
            nets.append(f"ref_{name}")
        elif port in levels:
            # logic levels through a source resistance
            level = "{vddd}" if levels[port] else "0"
            lines.append(f"v{port}_{name} {port}_src_{name} 0 {level}")
            lines.append(f"r{port}_{name} {port}_src_{name} {port}_{name} 1k")
            nets.append(f"{port}_{name}")
        else:
            nets.append(f"{port}_{name}")
    if not setting["trk"] and {"x", "y", "vx"} <= set(top_cell.ports):
        # X and Y hold the sample's charge with every switch off, so nothing else fixes their DC level; 1 MOhm
        # to VX gives them the level that they hold after sampling mid-scale, a pole near 20 kHz. 1 GOhm let the
        # leakage at ff, 70 C move them until the operating point failed; with 10 MOhm Newton failed at ss, 0 C
        # with bcs passives and the transient fallback did not end in 25 minutes.
        lines += [f"rhold_x_{name} x_{name} vx_{name} 1Meg", f"rhold_y_{name} y_{name} vx_{name} 1Meg"]
    # held state as a conversion leaves it: Newton from zero failed at ss, 0 C with bcs passives without it
    guesses = {"ref": "{vref}", "vx": "{2 * vref / 3}", "x": "{2 * vref / 3}", "y": "{2 * vref / 3}"}
    if setting["trk"]:
        guesses["vin"] = "{0.5 * vref}"
    lines += [f".nodeset v({port}_{name})={guess}" for port, guess in guesses.items() if port in top_cell.ports]
    # The bottom plates too: on VIN while tracking, on REF or VSSA by their bit in a trial. With X, Y and REF
    # alone set, the operating point at ss, 0 C found no solution by gmin or source stepping with 1 MOhm ties,
    # and none at ss with bcs passives with 10 MOhm.
    nets_inside = {node for element in top_cell.elements for node in element.nodes}
    for bit in range(11):
        if f"b{bit}" not in nets_inside:
            continue
        if setting["trk"]:
            level = "{0.5 * vref}"
        else:
            level = "{vref}" if bit < 10 and setting["code"] >> bit & 1 else "0"
        lines.append(f".nodeset v(x{name}.b{bit})={level}")
    return lines, nets


def base_deck(title, header, netlist, includes, top_path):
    return [title, f'.include "{header}"', f'.include "{netlist}"', f'.include "{top_path}"',
            *(f'.include "{path}"' for path in includes), "vdda vdda 0 {vdd}"]


def device_path(name, buffer, element):
    return f"@n.x{name}.{buffer.name}.{element.name}.n{element.model}"


def outer_net(name, net, top_cell, nets):
    """A net of the top level, as a node name of the deck."""
    if net in top_cell.ports:
        return nets[top_cell.ports.index(net)]
    return f"x{name}.{net}"


def internal_nodes(cell):
    return sorted({node for element in cell.elements for node in element.nodes} - set(cell.ports) - {"0"})


def op_deck(lines, top_cell, buffer, cell, devices, states=tuple(STATES)):
    control = [".control", "op"]
    for state in states:
        source, nets = stimulus(state, state, top_cell)
        lines += source + [f"x{state} {' '.join(nets)} {top_cell.name}"]
        for group in ("m1", "m4", "m5", "m6"):
            for element in getattr(devices, group):
                control += [f"print {device_path(state, buffer, element)}[{quantity}]" for quantity in ("gm", "gds")]
        control += [f"print v(x{state}.{buffer.name}.{node})" for node in internal_nodes(cell)]
        outer = dict.fromkeys(outer_net(state, net, top_cell, nets) for net in buffer.nodes)
        control += [f"print v({net})" for net in outer if net not in ("0", "vdda")]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def replica(element, nodes, tag):
    """A copy of an element line with its nodes renamed."""
    words = element.line.split()
    return " ".join([f"{words[0]}_{tag}", *nodes, *words[1 + len(element.nodes):]])


def held(node, voltages, prefix, lines):
    """A net held at its operating-point voltage, for the copies below."""
    if node in ("0", "vssa"):
        return "0"
    if node == "vdda":
        return "vdda"
    net = f"{prefix}_{node}"
    if not any(line.startswith(f"v{net} ") for line in lines):
        lines.append(f"v{net} {net} 0 {voltages[node]:.6g}")
    return net


def ac_deck(lines, top_cell, buffer, cell, devices, voltages, states=tuple(STATES)):
    """Capacitances at the operating point: CL on ref, C1 on M5's gate, and Cc alone."""
    skipped = {element.name for element in devices.cc}
    control = [".control", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
    for state in states:
        volts = voltages[state]

        # CL is measured, not summed from the netlist: the top level again, its buffer
        # reduced to the devices on ref and fb with their other nets held, driven at ref
        dummy, body = f"refbuf_load_{state}", []
        for element in cell.elements:
            if {"ref", "fb"} & set(element.nodes) and element.name not in skipped:
                wires = ["ref" if node in ("ref", "fb") else node if node in cell.ports else held(node, volts, f"h{state}", body)
                         for node in element.nodes]
                body.append(replica(element, wires, "load"))
        lines += [f".subckt {dummy} {' '.join(cell.ports)}", *body, f".ends {dummy}"]
        lines.append(swapped_top(top_cell, buffer, dummy, f"{top_cell.name}_{state}"))
        source, nets = stimulus(f"{state}_load", state, top_cell)
        lines += source + [f"x{state}_load {' '.join(nets)} {top_cell.name}_{state}",
                           f"vcl_{state} ref_{state}_load 0 dc {volts['ref']:.6g} ac 1"]

        # C1: everything on M5's gate but Cc, the other nets held
        for element in cell.elements:
            if devices.first_out in element.nodes and element.name not in skipped:
                wires = [f"c1_{state}" if node == devices.first_out else held(node, volts, f"k{state}", lines) for node in element.nodes]
                lines.append(replica(element, wires, f"c1{state}"))
        lines.append(f"vc1_{state} c1_{state} 0 dc {volts[devices.first_out]:.6g} ac 1")

        # Cc: the netlist's capacitors between M5's gate and ref, valued at this corner
        for element in devices.cc:
            wires = [f"cc_{state}" if node == devices.first_out else "0" if node == "ref" else held(node, volts, f"k{state}", lines)
                     for node in element.nodes]
            lines.append(replica(element, wires, f"cc{state}"))
        lines.append(f"vcc_{state} cc_{state} 0 dc 0 ac 1")
        for quantity in ("cl", "c1", "cc"):
            control.append(f"let {quantity}_{state} = -imag(i(v{quantity}_{state}))/(2*pi*{PROBE_HZ:g})")
            control.append(f"print {quantity}_{state}")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def swapped_top(top_cell, buffer, dummy, name):
    """The top level again under another name, with the buffer swapped for its load-only stand-in."""
    out = [f".subckt {name} {' '.join(top_cell.ports)}"]
    for element in top_cell.elements:
        words = element.line.split()
        if element is buffer:
            words[max(index for index, word in enumerate(words) if word.lower() == "refbuf")] = dummy
        out.append(" ".join(words))
    out.append(f".ends {name}")
    return "\n".join(out)


# running

def run_ngspice(deck_text, path):
    path.write_text(deck_text)
    log = path.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CcError(f"ngspice did not run: {error}")
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or NGSPICE_ERROR.search(text):
        found = NGSPICE_ERROR.search(text)
        raise CcError(f"ngspice failed on {path.name}" + (f": {found[0].strip()}" if found else f" (exit {done.returncode})") + f"; see {log}")
    return text


def printed(text):
    values = {}
    for name, value in re.findall(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            continue
    return values


def value(values, key):
    if key.lower() not in values:
        raise CcError(f"ngspice printed no {key}")
    return values[key.lower()]


def measure(folder, header, netlist, top_path, search):
    netlist_text = Path(netlist).read_text()
    cells = read_subckts(netlist_text)
    if "refbuf" not in cells:
        raise CcError("the netlist has no subckt refbuf")
    cell = cells["refbuf"]
    devices = find_devices(cell)
    top_text = Path(top_path).read_text()
    top_cell, buffer = buffer_instance(top_text)
    includes = resolve(top_text, netlist_text, search)

    # One deck a load state: at ss, 0 C the two copies of the top level in one matrix found no operating point,
    # although each solved alone.
    values = {}
    for state in STATES:
        lines = base_deck(f"cc operating point, {state}", header, netlist, includes, top_path)
        deck = op_deck(lines, top_cell, buffer, cell, devices, [state])
        values |= printed(run_ngspice(deck, folder / f"cc_op_{state}.sp"))
    sums, voltages = {}, {}
    for state in STATES:
        nets = stimulus(state, state, top_cell)[1]
        sums[state] = {f"{quantity}_{group}": sum(value(values, f"{device_path(state, buffer, element)}[{quantity}]")
                                                  for element in getattr(devices, group))
                       for group in ("m1", "m4", "m5", "m6") for quantity in ("gm", "gds")}
        voltages[state] = {node: value(values, f"v(x{state}.{buffer.name}.{node})") for node in internal_nodes(cell)}
        for port, net in zip(cell.ports, buffer.nodes):
            if (outer := outer_net(state, net, top_cell, nets)) not in ("0", "vdda"):
                voltages[state][port] = value(values, f"v({outer})")

    caps = {}
    for state in STATES:
        lines = base_deck(f"cc capacitances, {state}", header, netlist, includes, top_path)
        deck = ac_deck(lines, top_cell, buffer, cell, devices, voltages, [state])
        caps |= printed(run_ngspice(deck, folder / f"cc_ac_{state}.sp"))
    results = {}
    for state in STATES:
        found = sums[state]
        cl, c1, cc = (value(caps, f"{quantity}_{state}") for quantity in ("cl", "c1", "cc"))
        goo = found["gds_m5"] + found["gds_m6"]
        god = found["gds_m1"] + found["gds_m4"]
        q = pole_q(found["gm_m5"], found["gm_m1"], cl, cc, goo, god)
        damping = c1_damping(c1, cc, cl)
        results[state] = {
            "q": q,
            "q_c1": q * math.sqrt(damping),
            "gm_net_c1_ms": (found["gm_m5"] - found["gm_m1"]) / damping * 1e3,
            "decay_per_us": (found["gm_m5"] - found["gm_m1"]) / (2 * cl * damping) * 1e-6,
            "cc_pf": cc_for_q(TARGET_Q, found["gm_m5"], found["gm_m1"], cl, goo, god) * 1e12,
            "gm1_ms": found["gm_m1"] * 1e3, "gm5_ms": found["gm_m5"] * 1e3,
            "go1_us": god * 1e6, "go5_us": goo * 1e6,
            "cl_pf": cl * 1e12, "c1_pf": c1 * 1e12, "cc_now_pf": cc * 1e12,
        }
    return results


def report(results):
    lines = []
    for state, figures in results.items():
        lines += [f"{name}_{state} = {number:.5g}" for name, number in figures.items()]
    judged = worse([figures["q"] for figures in results.values()])
    state = next(name for name, figures in results.items() if figures["q"] == judged)
    lines += [f"q = {judged:.5g}", f"q_c1 = {results[state]['q_c1']:.5g}",
              f"cc_pf = {max(figures['cc_pf'] for figures in results.values()):.5g}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--top", default=str(ROOT / "circuits/sar_analog.spice"))
    parser.add_argument("--lib", action="append", default=[], help="folder searched for block netlists before circuits/")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        if not (header and netlist and folder):
            raise CcError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
        search = [Path(folder).resolve() for folder in args.lib] + [ROOT / "circuits"]
        results = measure(Path(folder), header, netlist, Path(args.top).resolve(), search)
        print("\n".join(report(results)))
    except (CcError, OSError) as error:
        print(f"cc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
