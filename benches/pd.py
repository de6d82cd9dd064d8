#!/usr/bin/env python3
"""pd bench: power-down with the synthesised controller. The floating check enters power-down at mid-scale input
once with every inner analog node started near VSSA and once near VDDA, and compares the final voltages. The supply
currents come from three more runs that start at the operating point, with the input at 0 V, mid-scale and 0.9 V,
because the gate tunnelling of the sampler depends on the channel voltage; the worst is the figure. CLK is held
low, so the logic supply's current is its leakage."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import floating, netlist  # noqa: E402

TOLERANCE = 0.05
SETTLED = 0.01
SETTLED_FLOOR = 0.1e-9
ANALOG_PORTS = ["vdda", "0", "vin", "vref", "ref", "ref", "vx", "x", "y", "pd", "ref_en", "trk", "cmp_clk",
                *(f"d{i}" for i in range(10)), "dec"]
# ports of sar_analog that are inner analog nodes, not driven by the bench or the controller
INNER_PORTS = ["ref", "vx", "x", "y", "dec"]

# REF, and VX, X and Y with it, settle through the hold of REF with a time constant of about 3.5 us at ff
# and 6 us at ss, so the runs started on the rails need 30 us to bring them within the tolerance. The currents
# come from runs that start at the operating point instead.
FLOATING_STOP = 30e-6
CURRENT_RUNS = [("zero", 0.0), ("mid", 0.5), ("full", 1.0)]
CURRENT_STOP = 2e-6


def deck(name, start_volts, vin_share, stop, nets, devices):
    """Every inner net starts at start_volts, or at the operating point where it is None."""
    stdcell = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    # the operating point of power-down at ss, 0 C failed from zero, and with a nodeset; REF, VX, X and Y rest on
    # vref there, so they start at it and are released at the first step
    held = [".ic v(ref)={vref} v(vx)={vref} v(x)={vref} v(y)={vref}"]
    initial = held if start_volts is None else [f".ic v({net})={start_volts}" for net in nets]
    finals = [f".meas tran final{index} find v({net}) at={stop * 0.999:.6e}" for index, net in enumerate(nets)]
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
        f"vvin vin_source 0 {{{vin_share} * vref}}",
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
        f".meas tran early_a avg i(vdda) from={stop * 0.5:.4e} to={stop * 0.75:.4e}",
        f".meas tran analog_a avg i(vdda) from={stop * 0.75:.4e} to={stop:.4e}",
        f".meas tran logic_a avg i(vddd) from={stop * 0.75:.4e} to={stop:.4e}",
        f".meas tran pin_v find v(vref) at={stop * 0.999:.6e}",
        *finals,
        ".control",
        f"save all {' '.join(ids)}",
        "* a 1 ps first step: with every inner node released at once, a longer one fails to converge",
        f"tran 1p {stop:.4e} 0 20n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata pd_{name}_supply.txt i(vdda) v(vref)",
        *(f"print {vector}[length({vector}) - 1]" for vector in ids),
        ".endc",
        ".end",
    ]) + "\n"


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

    # floating check
    finals = {}
    for name, volts in (("low", 0.0), ("high", vdd)):
        text = run(folder, f"pd_{name}", deck(name, volts, 0.5, FLOATING_STOP, nets, devices))
        finals[name] = floating.finals(text, nets)

    # supply currents at three inputs
    analog, logic, leakers = {}, {}, {}
    for name, share in CURRENT_RUNS:
        text = run(folder, f"pd_{name}", deck(name, None, share, CURRENT_STOP, nets, devices))
        analog[name] = floating.measured(text, "analog_a")
        floating.settled(floating.measured(text, "early_a"), analog[name], SETTLED, SETTLED_FLOOR)
        logic[name] = floating.measured(text, "logic_a")
        leakers[name] = floating.device_currents(text, [path for path, _ in devices])
        print(f"run {name}: vin {share:.2f} vref, analog {-analog[name] * 1e9:.3f} nA, "
              f"logic {-logic[name] * 1e9:.3f} nA, vref pin {floating.measured(text, 'pin_v'):.5f} V")

    worst, analog_a = floating.worst(analog)
    print(f"analog_na = {-analog_a * 1e9:.4f}")
    print(f"logic_na = {-max(logic.values(), key=abs) * 1e9:.4f}")

    different = floating.differing(finals["low"], finals["high"], TOLERANCE)
    print(f"floating_nodes = {len(different)}")
    for net in different:
        print(f"differs: {net} {finals['low'][net]:.4f} V from low, {finals['high'][net]:.4f} V from high")
    for path, current in floating.largest(leakers[worst], 8):
        print(f"leaker in run {worst}: {path} {current * 1e9:.3f} nA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
