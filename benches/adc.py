#!/usr/bin/env python3
"""adc bench: wake-up, then eight back-to-back conversions of DC levels on transistors, with the controller's RTL
in Icarus. Prints error_lsb, offset_lsb, gain_error_pct, resettle_mv and the codes, then the behavioural model's
codes at the same levels with parameters measured in the same run, and model_diff_lsb, the largest difference."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from analysis import agreement, endpoint, waves  # noqa: E402

PERIOD = 250e-9
PD_FALL = 499e-9  # 1 ns before the edge at 500 ns
FIRST_START = 2.5e-6  # edge 9 after pd falls: ready rises at edge 8, start is seen at the next
CONVERSION = 16 * PERIOD
SAVED = ["ref", "x", "y", "trk", "cmp_clk", "done", *(f"code{i}" for i in range(10))]
BIT_UNITS = {**{bit: 2**bit for bit in range(10)}, 10: 1}


def circuit(levels, vref_volts):
    """Instance lines of the adc deck, in its order, so that a second deck that repeats them draws the same
    mismatch."""
    volts = endpoint.level_volts(levels, vref_volts)
    points = [f"0 {volts[0]:.6f}"]
    for index, level in enumerate(volts[1:], 1):
        change = FIRST_START + index * CONVERSION + 2e-9  # just after trk rises
        points += [f"{change:.4e} {volts[index - 1]:.6f}", f"{change + 5e-9:.4e} {level:.6f}"]
    return [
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
    ]


def deck(levels, vref_volts, vdd, vddd):
    stop = FIRST_START + len(levels) * CONVERSION
    lines = [
        *circuit(levels, vref_volts),
        "",
        "* The operating point is solved before the controller's first evaluation, when its outputs read 0: trk low",
        "* leaves X and Y held only by off switches. They start at their power-down rest value, REF, instead.",
        ".ic v(x)={vref} v(y)={vref}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(f'v({name})' for name in SAVED)}",
        f"tran 2n {stop:.4e}",
        f"wrdata adc_waves.txt {' '.join(f'v({name})' for name in SAVED)}",
        *capacitance_lines(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def offset_deck(levels, vref_volts):
    """The adc deck's circuit with the comparator forced into evaluation, its outputs held at VDDA and X and Y
    driven: the input difference at which its two branch currents are equal is its static offset, in the mismatch
    draw of the adc run."""
    common = 2 * vref_volts / 3
    return "\n".join([
        *circuit(levels, vref_volts),
        "",
        "* sources that take over nodes of the circuit, after every drawn instance",
        "vforce_eval xadc.xcomparator.eval 0 {vdd}",
        "vhold_p xadc.xcomparator.out_p 0 {vdd}",
        "vhold_n xadc.xcomparator.out_n 0 {vdd}",
        f"vforce_x x 0 {common:.6f}",
        f"vforce_y y 0 {common:.6f}",
        "",
        ".control",
        f"dc vforce_x {common - 5e-3:.6f} {common + 5e-3:.6f} 0.25e-3",
        "let split = i(vhold_p) - i(vhold_n)",
        "let difference = v(x) - v(y)",
        "meas dc offset find difference when split=0",
        'echo "comparator_offset $&offset"',
        "let branch = -i(vhold_p)[0]",
        'echo "comparator_branch $&branch"',
        *capacitance_lines(),
        ".endc",
        ".end",
    ]) + "\n"


def capacitance_lines():
    """Control lines that echo each plate's capacitance, summed over its unit instances as drawn in this run."""
    lines = []
    for bit, units in BIT_UNITS.items():
        lines.append(f"let plate{bit} = 0")
        lines += [f"let plate{bit} = plate{bit} + @c.xadc.xdac.xc{bit}_{index}.c1[capacitance]" for index in range(units)]
        lines.append(f'echo "plate_capacitance {bit} $&plate{bit}"')
    lines.append("let drawn = @n.xadc.xcomparator.xm1.nsg13_lv_nmos[delvto]")
    lines.append('echo "drawn_delvto $&drawn"')
    return lines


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


def comparator_offset(folder, levels, vref_volts, drawn):
    """Static offset of the comparator from the second deck, which repeats the adc deck's instance lines so that
    the kit draws the same mismatch; its plates and one drawn threshold shift must equal the adc run's."""
    (folder / "offset.sp").write_text(offset_deck(levels, vref_volts))
    run = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "offset.log").write_text(log)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed on the offset deck with exit code {run.returncode}; see offset.log")
    repeated = agreement.plate_capacitances(log), agreement.echoed(log, "drawn_delvto")
    if not (np.array_equal(repeated[0], drawn[0]) and repeated[1] == drawn[1]):
        raise RuntimeError("the offset deck drew other mismatch than the adc run")
    if not agreement.echoed(log, "comparator_branch") > 1e-7:
        raise RuntimeError("the comparator's pair carries no current in the offset deck")
    return agreement.echoed(log, "comparator_offset")


def model_codes(folder, record, codes, levels, vref_volts, vddd):
    """The model's codes at the levels, with parameters taken from this run and sample:
    - plates: each unit instance's capacitance as drawn, printed after the transient;
    - REF: its level at the end of every conversion, from the waveform;
    - X: its total capacitance, the sampled offset of X against Y at each level and their drift, from X - Y
      before each of the 80 strobes;
    - REF's recovery: a second-order fit after the deepest droop of the run, and the load that droop implies;
    - comparator: its static offset from a second deck with the same mismatch draw.
    The transistors make no noise in transient, so the model runs without its noise draws."""
    log = (folder / "adc.log").read_text()
    plates = agreement.plate_capacitances(log)
    drawn = agreement.echoed(log, "drawn_delvto")
    volts = endpoint.level_volts(levels, vref_volts)
    sampled, strobes = agreement.strobe_times(record, vddd / 2, levels.size)
    reference = float(np.median(waves.at(*record["ref"], strobes[:, -1] + PERIOD / 2)))
    total, offsets, drift, residual = agreement.sampled_state(record, plates, codes, volts, vddd / 2)

    switches = (strobes - PERIOD / 2).ravel()
    fit, index, extreme = agreement.deepest_recovery(*record["ref"], switches, PERIOD)
    level, trial = divmod(index, 10)
    common = model.Parameters(plate_capacitance=plates, parasitic_capacitance=total - plates.sum(),
                              reference=reference, bit_period=PERIOD)
    delivered = model.delivered_charges(volts[level], codes[level], common)[trial]
    threshold = comparator_offset(folder, levels, vref_volts, (plates, drawn))

    results = []
    for vin, offset in zip(volts, offsets):
        parameters = model.Parameters(
            plate_capacitance=plates, parasitic_capacitance=total - plates.sum(), reference=reference,
            comparator_offset=threshold, sampling_offset=offset, leakage=drift, buffer_q=fit["q"],
            buffer_w0=fit["w0"], load_capacitance=delivered / fit["amplitude"],
            decision_delay=strobes.ravel()[index] - extreme, bit_period=PERIOD)
        results.append(model.convert([vin], parameters, noise=False)[0])
    figures = {
        "model_comparator_offset_mv": threshold * 1e3,
        "model_sampling_offset_mv": float(np.mean(offsets)) * 1e3,
        "model_x_total_pf": total * 1e12,
        "model_x_fit_residual_uv": residual * 1e6,
        "model_buffer_q": fit["q"],
    }
    return np.array(results), figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vref_volts, vddd = float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_VDDD"])
    levels = endpoint.level_codes()
    try:
        record, codes = convert(folder, levels)
        modelled, model_figures = model_codes(folder, record, codes, levels, vref_volts, vddd)
    except (RuntimeError, ValueError) as error:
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
    for level, code in zip(levels, modelled):
        print(f"model_code_at_{level} = {code}")
    for name, value in model_figures.items():
        print(f"{name} = {value:.4f}")
    print(f"model_diff_lsb = {np.max(np.abs(modelled - codes))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
