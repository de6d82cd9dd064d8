#!/usr/bin/env python3
"""adc bench: wake-up, then eight back-to-back conversions of DC levels on transistors, with the controller's RTL
in Icarus. Prints error_lsb, offset_lsb, gain_error_pct, resettle_mv and the codes."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import endpoint, waves  # noqa: E402

PERIOD = 250e-9
PD_FALL = 499e-9  # 1 ns before the edge at 500 ns
FIRST_START = 2.5e-6  # edge 9 after pd falls: ready rises at edge 8, start is seen at the next
CONVERSION = 16 * PERIOD
SAVED = ["ref", "cmp_clk", "done", *(f"code{i}" for i in range(10))]


def deck(levels, vref_volts, vdd, vddd):
    volts = endpoint.level_volts(levels, vref_volts)
    points = [f"0 {volts[0]:.6f}"]
    for index, level in enumerate(volts[1:], 1):
        change = FIRST_START + index * CONVERSION + 2e-9  # just after trk rises
        points += [f"{change:.4e} {volts[index - 1]:.6f}", f"{change + 5e-9:.4e} {level:.6f}"]
    stop = FIRST_START + len(levels) * CONVERSION
    lines = [
        "* adc bench",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/circuits/sar_analog.spice",
        ".include ctrl_rtl.spice",
        "",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vvref vref_source 0 {vref}",
        "rvref vref_source vref 10k",
        f"vvin vin_source 0 pwl({' '.join(points)})",
        "rvin vin_source vin 5k",
        "vclk clk_source 0 pulse(0 {vddd} 0 0.5n 0.5n 124.5n 250n)",
        "rclk clk_source clk 100",
        f"vpd pd_source 0 pwl(0 {{vddd}} {PD_FALL:.4e} {{vddd}} {PD_FALL + 0.5e-9:.4e} 0)",
        "rpd pd_source pd_pin 100",
        "vstart start_source 0 {vddd}",
        "rstart start_source start 100",
        "",
        "xctrl vddd 0 clk pd_pin start dec trk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 cmp_clk ref_en",
        "+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done ready ctrl_rtl",
        "xadc vdda 0 vin vref ref ref vx x y pd_pin ref_en trk cmp_clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dec sar_analog",
        "",
        "* The operating point is solved before the controller's first evaluation, when its outputs read 0: trk low",
        "* leaves X and Y held only by off switches. They start at their power-down rest value, REF, instead.",
        ".ic v(x)={vref} v(y)={vref}",
        "",
        ".control",
        "* ngspice cuts trtol to 1 for any circuit with XSPICE devices. 3 gave the same codes at every corner, and",
        "* X - Y within 9 uV at every strobe, in a fifth less time; 7 misjudged decisions at ff.",
        "set xtrtol=3",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(f'v({name})' for name in SAVED)}",
        f"tran 2n {stop:.4e}",
        f"wrdata adc_waves.txt {' '.join(f'v({name})' for name in SAVED)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def convert(folder, levels):
    """Wake-up and one conversion a level on transistors in folder; returns the saved waveforms and the codes."""
    vref_volts, vddd = float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_VDDD"])

    # ngspice lowers the case of sim_args paths, so the compiled controller is linked here
    link = folder / "sar_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "rtl" / "sar_ctrl.vvp")
    boundary = (ROOT / "benches" / "lib" / "ctrl_rtl.spice").read_text()
    (folder / "ctrl_rtl.spice").write_text(boundary.replace("$ROOT/build/rtl/sar_ctrl.vvp", "./sar_ctrl.vvp"))
    (folder / "adc.sp").write_text(deck(levels, vref_volts, float(os.environ["SIGNOFF_VDD"]), vddd))

    run = subprocess.run(["ngspice", "-b", "adc.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "adc.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (folder / "adc_waves.txt").exists():
        raise RuntimeError(f"ngspice failed with exit code {run.returncode}; see adc.log")

    record = waves.read_wrdata(folder / "adc_waves.txt", SAVED)
    codes, _ = endpoint.sampled_codes(record, vddd / 2, PERIOD / 2)
    print("codes: " + " ".join(map(str, codes)), file=sys.stderr)
    if codes.size != len(levels):
        raise RuntimeError(f"{codes.size} conversions finished, expected {len(levels)}")
    return record, codes


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vref_volts, vddd = float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_VDDD"])
    levels = endpoint.level_codes()
    try:
        record, codes = convert(folder, levels)
    except RuntimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    volts = endpoint.level_volts(levels, vref_volts)
    errors, offset = endpoint.endpoint_fit(volts, codes, vref_volts)
    gain_error = endpoint.gain_error_pct(volts, codes, vref_volts)
    settle_times = FIRST_START + (np.arange(levels.size) + 1) * CONVERSION - 0.1 * PERIOD
    resettle = endpoint.reference_error(record, vddd / 2, settle_times)

    for level, code in zip(levels, codes):
        print(f"code_at_{level} = {code}")
    print(f"error_lsb = {np.max(np.abs(errors)):.4f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"gain_error_pct = {gain_error:.4f}")
    print(f"resettle_mv = {resettle * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
