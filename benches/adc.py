#!/usr/bin/env python3
"""adc bench: wake-up, then eight back-to-back conversions of DC levels on transistors, with the controller's RTL
in Icarus. Prints error_lsb, offset_lsb, gain_error_pct, resettle_mv and the codes, then the behavioural model's
codes at the same levels with parameters measured in the same run, and model_diff_lsb, the largest difference.
With --level-seed N the eight levels are drawn from codes 20 to 1003 with seed N instead."""

import os
import re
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
# comparator strobes of the offset deck: steps of X - Y around the static offset, each decided for 35 ns. They
# reach 2.25 mV either side: in one of 50 mismatch samples the strobed threshold lay more than 1.05 mV, the reach of
# eight steps, from the static balance.
STROBE_STEPS = [(index - 7.5) * 0.3e-3 for index in range(16)]
STROBE_PERIOD = 45e-9
STROBE_DELAY = 9e-9
STROBE_HIGH = 35e-9
STROBE_READ = STROBE_DELAY + STROBE_HIGH - 1e-9


def stepped_source(levels, vref_volts):
    """The input source's value: each level's voltage from just after the tracking of its conversion starts."""
    volts = endpoint.level_volts(levels, vref_volts)
    points = [f"0 {volts[0]:.6f}"]
    for index, level in enumerate(volts[1:], 1):
        change = FIRST_START + index * CONVERSION + 2e-9  # just after trk rises
        points += [f"{change:.4e} {volts[index - 1]:.6f}", f"{change + 5e-9:.4e} {level:.6f}"]
    return f"pwl({' '.join(points)})"


def circuit(levels, vref_volts, source=None):
    """Instance lines of the adc deck, in its order, so that a second deck that repeats them draws the same
    mismatch. source is the input source's value, the stepped levels unless given."""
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
        f"vvin vin_source 0 {source or stepped_source(levels, vref_volts)}",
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


def deck(levels, vref_volts, vdd, vddd, source=None):
    """One conversion a level; source replaces the stepped input where given."""
    stop = FIRST_START + len(levels) * CONVERSION
    lines = [
        *circuit(levels, vref_volts, source),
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
        *capacitance_lines(),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def offset_deck(levels, vref_volts):
    """The adc deck's circuit with the comparator's clock node and X and Y driven, after every drawn instance, and
    the controller's co-simulation left out. A DC sweep with the outputs held at VDDA finds the input difference
    at which the two branch currents are equal; strobes at steps around it then find where the decision turns."""
    common = 2 * vref_volts / 3
    points = ["0 0"]
    for index, step in enumerate(STROBE_STEPS):
        begin = index * STROBE_PERIOD
        points += [f"{begin + 0.1e-9:.4e} {step:.6f}", f"{begin + STROBE_PERIOD:.4e} {step:.6f}"]
    readings = []
    for index in range(len(STROBE_STEPS)):
        at = index * STROBE_PERIOD + STROBE_READ
        readings += [
            f"meas tran plus{index} find v(xadc.xcomparator.out_p) at={at:.4e}",
            f"meas tran minus{index} find v(xadc.xcomparator.out_n) at={at:.4e}",
            f"meas tran input{index} find difference at={at:.4e}",
            f'echo "strobe {index} $&input{index} $&plus{index} $&minus{index}"',
        ]
    circuit_lines = [line.replace("ctrl_rtl.spice", "ctrl_quiet.spice") for line in circuit(levels, vref_volts)]
    return "\n".join([
        *circuit_lines,
        "",
        "* the comparator's clock node, its outputs through 1 Ohm to VDDA for the sweep, X and Y",
        f"vforce_eval xadc.xcomparator.eval 0 dc {{vdd}} pulse(0 {{vdd}} {STROBE_DELAY:.3e} 50p 50p "
        f"{STROBE_HIGH:.3e} {STROBE_PERIOD:.3e})",
        "vhold hold 0 {vdd}",
        "vsense_p hold sense_p 0",
        "rhold_p sense_p xadc.xcomparator.out_p 1",
        "vsense_n hold sense_n 0",
        "rhold_n sense_n xadc.xcomparator.out_n 1",
        f"vbase base 0 {common:.6f}",
        f"vstair x base pwl({' '.join(points)})",
        f"vforce_y y 0 {common:.6f}",
        "",
        ".control",
        f"dc vbase {common - 5e-3:.6f} {common + 5e-3:.6f} 0.25e-3",
        "let difference = v(x) - v(y)",
        "let split = i(vsense_p) - i(vsense_n)",
        "meas dc static find difference when split=0",
        'echo "comparator_static $&static"',
        "let branch = i(vsense_p)[0]",
        'echo "comparator_branch $&branch"',
        f"let centre = {common:.6f} + static",
        "alter vbase dc = centre",
        "alter rhold_p = 1e12",
        "alter rhold_n = 1e12",
        f"tran 1n {len(STROBE_STEPS) * STROBE_PERIOD:.4e}",
        "let difference = v(x) - v(y)",
        *readings,
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata offset_strobes.txt v(xadc.xcomparator.out_p) v(xadc.xcomparator.out_n)",
        *capacitance_lines(),
        ".endc",
        ".end",
    ]) + "\n"


def quiet_controller(text):
    """The controller's boundary without its XSPICE devices, the output buffers' inputs tied low. XSPICE devices
    draw no mismatch, so the kit buffers keep their draws."""
    outputs = re.search(r"^abridge_out \[.*?\] \[(.*?)\]", text, re.M)
    if not outputs:
        raise RuntimeError("the controller's boundary has no output bridge")
    lines = []
    for line in text.splitlines():
        if line.startswith(("abridge", "actrl", ".model")):
            continue
        if line.startswith(".ends"):
            lines += [f"vtie_{net} {net} 0 0" for net in outputs.group(1).split()]
        lines.append(line)
    return "\n".join(lines) + "\n"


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


def convert(folder, levels, source=None):
    """Wake-up and one conversion a level on transistors in folder, of the stepped levels or of the input source
    given; returns the saved waveforms and the codes."""
    vref_volts, vddd = float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_VDDD"])

    # ngspice lowers the case of sim_args paths, so the compiled controller is linked here
    link = folder / "sar_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "rtl" / "sar_ctrl.vvp")
    boundary = (ROOT / "benches" / "lib" / "ctrl_rtl.spice").read_text()
    (folder / "ctrl_rtl.spice").write_text(boundary.replace("$ROOT/build/rtl/sar_ctrl.vvp", "./sar_ctrl.vvp"))
    (folder / "adc.sp").write_text(deck(levels, vref_volts, float(os.environ["SIGNOFF_VDD"]), vddd, source))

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


def comparator_offset(folder, levels, vref_volts, vdd, drawn):
    """The comparator's static offset and its threshold when strobed, from the second deck, which repeats the adc
    deck's instance lines so that the kit draws the same mismatch (its plates and one drawn threshold shift must
    equal the adc run's), and the integration time of those strobes."""
    (folder / "ctrl_quiet.spice").write_text(quiet_controller((folder / "ctrl_rtl.spice").read_text()))
    (folder / "offset.sp").write_text(offset_deck(levels, vref_volts))
    run = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "offset.log").write_text(log)
    if run.returncode != 0 or not (folder / "offset_strobes.txt").exists():
        raise RuntimeError(f"ngspice failed on the offset deck with exit code {run.returncode}; see offset.log")
    repeated = agreement.plate_capacitances(log), agreement.echoed(log, "drawn_delvto")
    if not (np.array_equal(repeated[0], drawn[0]) and repeated[1] == drawn[1]):
        raise RuntimeError("the offset deck drew other mismatch than the adc run")
    if not agreement.echoed(log, "comparator_branch") > 1e-7:
        raise RuntimeError("the comparator's pair carries no current in the offset deck")
    outputs = waves.read_wrdata(folder / "offset_strobes.txt", ["xadc.xcomparator.out_p", "xadc.xcomparator.out_n"])
    outputs = {"out_p": outputs["xadc.xcomparator.out_p"], "out_n": outputs["xadc.xcomparator.out_n"]}
    starts = STROBE_DELAY + STROBE_PERIOD * np.arange(len(STROBE_STEPS))
    return (agreement.echoed(log, "comparator_static"), agreement.strobe_threshold(log, len(STROBE_STEPS), vdd),
            agreement.integration_time(outputs, starts, vdd))


def model_codes(folder, record, codes, levels, vref_volts, vddd):
    """The model's codes at the levels, with parameters taken from this run and sample:
    - plates: each unit instance's capacitance as drawn, printed after the transient;
    - REF: its level at the end of every conversion, from the waveform;
    - X: its total capacitance, the sampled offset of X against Y (one value, the mean over the levels) and its
      drift, from X - Y before each of the 80 strobes;
    - REF's recovery: a second-order fit after the deepest droop of the run, and the load that droop implies;
    - comparator: the input difference at which its decision turns, strobed with X and Y driven in a second deck
      with the same mismatch draw, less the kick that X - Y takes from its own strobes in this run by the end of
      the integration time measured in that deck.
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
    static, strobed, integration = comparator_offset(folder, levels, vref_volts, float(os.environ["SIGNOFF_VDD"]),
                                                     (plates, drawn))
    kick = agreement.kick(record, strobes, integration)
    threshold = strobed - kick

    # One sampling offset for every level: the spread between levels (the sampling bow and tracking memory) is
    # left for model_diff_lsb to show, not read back from the run.
    parameters = model.Parameters(
        plate_capacitance=plates, parasitic_capacitance=total - plates.sum(), reference=reference,
        comparator_offset=threshold, sampling_offset=float(np.mean(offsets)), leakage=drift, buffer_q=fit["q"],
        buffer_w0=fit["w0"], load_capacitance=delivered / fit["amplitude"],
        decision_delay=strobes.ravel()[index] - extreme, bit_period=PERIOD)
    results = model.convert(volts, parameters, noise=False)
    figures = {
        "model_comparator_static_mv": static * 1e3,
        "model_comparator_strobed_mv": strobed * 1e3,
        "model_comparator_kick_mv": kick * 1e3,
        "model_comparator_offset_mv": threshold * 1e3,
        "model_sampling_offset_mv": float(np.mean(offsets)) * 1e3,
        "model_sampling_spread_mv": float(np.ptp(offsets)) * 1e3,
        "model_x_total_pf": total * 1e12,
        "model_x_fit_residual_uv": residual * 1e6,
        "model_buffer_q": fit["q"],
    }
    return np.array(results), figures


def main(arguments):
    try:
        levels = endpoint.levels_from_arguments(arguments)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    vref_volts, vddd = float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_VDDD"])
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
    sys.exit(main(sys.argv[1:]))
