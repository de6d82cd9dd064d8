#!/usr/bin/env python3
"""pd bench: power-down with the synthesised controller, entered once with every inner analog node started near VSSA
and once near VDDA. Prints the supply currents of both runs, the nodes whose final voltages differ, and the largest
leakers. CLK is held low, so the logic supply's current is its leakage."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import floating, netlist  # noqa: E402

STOP = 20e-6
TOLERANCE = 0.05
ANALOG_PORTS = ["vdda", "0", "vin", "vref", "ref", "ref", "vx", "x", "y", "pd", "ref_en", "trk", "cmp_clk",
                *(f"d{i}" for i in range(10)), "dec"]
# ports of sar_analog that are inner analog nodes, not driven by the bench or the controller
INNER_PORTS = ["ref", "vx", "x", "y", "dec"]


def deck(start_volts, nets, devices, boundary):
    stdcell = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    initial = [f".ic v({net})={start_volts}" for net in nets]
    finals = [f".meas tran final{index} find v({net}) at={STOP * 0.999:.6e}" for index, net in enumerate(nets)]
    ids = [f"@n.{path}.n{model}[ids]" for path, model in devices]
    return "\n".join([
        "* pd bench",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {stdcell}",
        f".include {ROOT}/circuits/sar_analog.spice",
        f".include {ROOT}/build/rtl/sar_ctrl_gates.spice",
        ".include ctrl_gates.spice",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vvref vref_source 0 {vref}",
        "rvref vref_source vref 10k",
        "vvin vin_source 0 {0.5 * vref}",
        "rvin vin_source vin 5k",
        "vclk clk_source 0 0",
        "rclk clk_source clk 100",
        "vpd pd_source 0 {vddd}",
        "rpd pd_source pd 100",
        "vstart start_source 0 {vddd}",
        "rstart start_source start 100",
        "xctrl vddd 0 clk pd start dec trk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 cmp_clk ref_en",
        "+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done ready ctrl_gates",
        "xadc vdda 0 vin vref ref ref vx x y pd ref_en trk cmp_clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dec sar_analog",
        *initial,
        "* a 1 ps first step: with every inner node released at once, a longer one fails to converge",
        f".tran 1p {STOP:.4e} 0 20n",
        f".meas tran analog_a avg i(vdda) from={STOP * 0.9:.4e} to={STOP:.4e}",
        f".meas tran logic_a avg i(vddd) from={STOP * 0.9:.4e} to={STOP:.4e}",
        *finals,
        ".control",
        f"save all {' '.join(ids)}",
        "run",
        *(f"print {vector}[length({vector}) - 1]" for vector in ids),
        ".endc",
        ".end",
    ]) + "\n"


def measures(text, prefix):
    found = {}
    for name, value in re.findall(rf"(?m)^{prefix}(\w*)\s*=\s*(\S+)", text):
        found[name] = float(value)
    return found


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|failed", done.stdout):
        raise RuntimeError(f"ngspice failed in {name}; see {name}.log")
    return done.stdout


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    boundary = (ROOT / "benches" / "lib" / "ctrl_gates.spice").read_text()
    (folder / "ctrl_gates.spice").write_text("\n".join(line for line in boundary.split("\n") if not line.startswith(".include")))

    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + (ROOT / "circuits" / "sar_analog.spice").read_text()
    parts = netlist.parse(cells)
    nets = INNER_PORTS + netlist.inner_nets(parts, "sar_analog", "xadc", ANALOG_PORTS)
    devices = netlist.mos_devices(parts, "sar_analog", "xadc", ANALOG_PORTS)

    results = {}
    for label, volts in (("low", 0.0), ("high", vdd)):
        text = run(folder, f"pd_{label}", deck(volts, nets, devices, boundary))
        finals = measures(text, "final")
        if len(finals) != len(nets):
            raise RuntimeError(f"{label} start: {len(finals)} of {len(nets)} final voltages were measured")
        currents = {path: float(value) for path, value in zip(
            (path for path, _ in devices),
            re.findall(r"(?m)^@n\.\S+\[ids\]\[length\(.*\)\s*-\s*1\]\s*=\s*(\S+)", text))}
        results[label] = ({nets[int(index)]: value for index, value in finals.items()}, measures(text, "analog_a")[""],
                          measures(text, "logic_a")[""], currents)
        print(f"analog_na = {-results[label][1] * 1e9:.4f}")
        print(f"logic_na = {-results[label][2] * 1e9:.4f}")

    different = floating.differing(results["low"][0], results["high"][0], TOLERANCE)
    print(f"floating_nodes = {len(different)}")
    for net in different:
        print(f"differs: {net} {results['low'][0][net]:.4f} V from low, {results['high'][0][net]:.4f} V from high")
    for path, current in floating.largest(results["high"][3]):
        print(f"leaker: {path} {current * 1e9:.3f} nA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
