#!/usr/bin/env python3
"""model bench: the model's parameters from block simulations at this corner, then the model on a coherent
-1 dBFS sine, on a ramp for its DNL and INL, and on the records of the sine bench. Writes sine_codes.txt and
linearity.txt for the datasheet's plots."""

import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
import sine as sine_bench  # noqa: E402
from analysis import endpoint, model_inputs, waves  # noqa: E402
from analysis.model_inputs import PERIOD, TRIALS  # noqa: E402

SAMPLE_TIME = 3 * PERIOD
EDGE = 50e-12
SAMPLES = 4096
CYCLES = 1999
SEED = 1
RAMP_DENSITY = 64
RAMP_REACH = 16  # LSB beyond each end, past the offset at ff
STEP_CODE = 437
STEP_SAVED = ["ref", "x", "y", "vin", "vin_source", "cmp_clk", "trk"]
SAMPLING_CODES = endpoint.level_codes()
SAMPLING_RATE = 2e5  # V/s, both signs at every level
SAMPLING_LEAD = 400e-9  # tracking before the sampling edge
SAMPLING_HOLD = 100e-9  # from the sampling edge to the read
STROBE_DIFFERENCES = (-0.45, -0.3, -0.15, -0.05, 0.05, 0.15, 0.3, 0.45)  # X - Y at the strobe, V
# The operating point of tracking starts from these guesses, and every sampling event and threshold state from that
# operating point's node voltages. With these four guesses alone, two sampling events and one threshold state at ss
# found no operating point in any of ngspice's methods (failure note on the sampling events' operating point). The
# threshold deck takes the guesses of the DAC's nodes only: with every node guessed, its transient stopped with
# "Timestep too small" where it resumed after the first pause, at every corner.
TRACKING_NODESET = [
    "* tracking state",
    ".nodeset v(ref)={vref} v(vx)={2 * vref / 3} v(x)={2 * vref / 3} v(y)={2 * vref / 3}",
]
# nodes that each event sets itself: the input, the plates that track it, the drivers' inputs and outputs, the sources
EVENT_NODES = re.compile(r"vin|vdda|vddd|xadc\.b\d+|d\d|xbuf_d\d\..*|.*_source")
EVERY_NODE = re.compile(r".*")
DAC_NODES = re.compile(r"ref|vx|x|y|xadc\.xdac\..*")
# no plate on REF, the MSB alone, three quarters, seven eighths, every bit. The rise is not linear in the share, and
# with the four states of 0, 512, 511 and 1023 the model read the 48-conversion sine at ff 1.33 dB above the
# transistors (failure note on SNDR with the threshold's rise). A quarter (256) and every bit but the MSB (511), once
# measured too, left the model's codes of that sine unchanged at tt and ff.
THRESHOLD_CODES = (0, 512, 768, 896, 1023)
THRESHOLD_STEPS = (0.4e-3, 0.2e-3, 0.1e-3, 0.05e-3, 0.025e-3)  # moves of X between strobes, V
THRESHOLD_FIRST_STEP = 0.8e-3  # the first state starts with no estimate
THRESHOLD_LEAD = 20e-9  # from the tracking operating point to the sampling edge
# trk falls this long after the clock edge in the sine bench (the controller's co-simulation, its bridges and output
# buffer, 1.45 ns at ff) and about 0.05 ns after its source in the sampling deck
TRK_DELAY = 1.4e-9


def pwl(points):
    return "pwl(" + " ".join(f"{time:.5e} {value}" for time, value in points) + ")"


def pulse_points(start, stop, level):
    return [(0, 0), (start, 0), (start + EDGE, level), (stop, level), (stop + EDGE, 0)]


def step_deck(vin, code):
    """The analog top level converting vin: tracking from 0 V, sampling at 750 ns, then the ten trials of a
    conversion that ends in code, with the comparator strobed at every falling clock edge."""
    stop = SAMPLE_TIME + (TRIALS + 0.2) * PERIOD
    trial_lines = []
    for bit in range(10):
        rise = SAMPLE_TIME + (9 - bit) * PERIOD
        points = pulse_points(rise, stop + PERIOD if (code >> bit) & 1 else rise + PERIOD, "{vddd}")
        trial_lines += [f"vd{bit} d{bit}_source 0 {pwl(points)}", f"xbuf_d{bit} d{bit} d{bit}_source vddd 0 sg13g2_buf_1"]
    strobes = []
    for trial in range(TRIALS):
        strobes += pulse_points(SAMPLE_TIME + (trial + 0.5) * PERIOD, SAMPLE_TIME + (trial + 1) * PERIOD, "{vddd}")[1:]
    lines = [
        "* model bench: reference steps of the analog top level",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/circuits/sar_analog.spice",
        "",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vvref vref_source 0 {vref}",
        "rvref vref_source vref 10k",
        f"vvin vin_source 0 {pwl([(0, 0), (1e-9, 0), (2e-9, vin)])}",
        "rvin vin_source vin 5k",
        "vpd pd_source 0 0",
        "rpd pd_source pd 100",
        "vref_en ref_en_source 0 {vddd}",
        "xbuf_ref_en ref_en ref_en_source vddd 0 sg13g2_buf_1",
        f"vtrk trk_source 0 {pwl([(0, '{vddd}'), (SAMPLE_TIME, '{vddd}'), (SAMPLE_TIME + EDGE, 0)])}",
        "xbuf_trk trk trk_source vddd 0 sg13g2_buf_1",
        f"vcmp_clk cmp_clk_source 0 {pwl([(0, 0)] + strobes)}",
        "xbuf_cmp_clk cmp_clk cmp_clk_source vddd 0 sg13g2_buf_1",
        *trial_lines,
        "xadc vdda 0 vin vref ref ref vx x y pd ref_en trk cmp_clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dec sar_analog",
        "",
        "* tracking state at 0 V, as the track bench starts it",
        ".nodeset v(ref)={vref} v(vx)={2 * vref / 3} v(x)={2 * vref / 3} v(y)={2 * vref / 3} v(vin)=0",
        ".nodeset v(xadc.b0)=0 v(xadc.b1)=0 v(xadc.b2)=0 v(xadc.b3)=0 v(xadc.b4)=0 v(xadc.b5)=0",
        "+ v(xadc.b6)=0 v(xadc.b7)=0 v(xadc.b8)=0 v(xadc.b9)=0 v(xadc.b10)=0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(f'v({name})' for name in STEP_SAVED)}",
        f"tran 0.1n {stop:.5e} 0 1n",
        f"wrdata model_step.txt {' '.join(f'v({name})' for name in STEP_SAVED)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tracking_guesses(folder, name, deck, guessed=EVERY_NODE):
    """.nodeset lines from the operating point of the deck's circuit with its sources at their values in the netlist,
    for the nodes that match guessed, but those that an event sets itself."""
    netlist = deck[:deck.index("\n.control\n")]
    voltages = model_inputs.operating_point(
        simulate(folder, name, f"{netlist}\n.control\nop\nset width=400\nprint all\n.endc\n.end\n"))
    kept = [f"v({node})={value:.6g}" for node, value in voltages.items()
            if guessed.fullmatch(node) and not EVENT_NODES.fullmatch(node)]
    if not kept:
        raise ValueError(f"the operating point of {name} holds no node to guess")
    return ["* the tracking state's operating point, see tracking_guesses"] + [
        ("+ " if index else ".nodeset ") + " ".join(kept[index:index + 6]) for index in range(0, len(kept), 6)]


def sampling_deck(volts, codes, rate, vddd, guesses=TRACKING_NODESET):
    """The analog top level tracking an input that passes through each level as trk falls, rising at rate in one
    event and falling at rate in the next, with the DAC waiting at the level's code so that X returns to within a few
    LSB of VX once the drivers connect. X - Y and REF are read SAMPLING_HOLD after the sampling edge. Each event
    starts from the operating point of tracking at the ramp's first value."""
    stop = SAMPLING_LEAD + SAMPLING_HOLD
    events = []
    for index, (level, code, slope) in enumerate((level, code, sign * rate) for level, code in zip(volts, codes)
                                                 for sign in (1, -1)):
        events += [
            f"alter @vvin[pwl] = [ 0 {level - slope * SAMPLING_LEAD:.7f} {stop:.5e} {level + slope * SAMPLING_HOLD:.7f} ]",
            *(f"alter vd{bit} dc = {vddd * ((int(code) >> bit) & 1):.4f}" for bit in range(10)),
            f"tran 1n {stop:.5e} 0 5n",
            "let last = length(time) - 1",
            "let difference = v(x)[last] - v(y)[last]",
            "let settled = v(ref)[last]",
            f'echo "sampled {index} $&difference $&settled"',
        ]
    drivers = []
    for bit in range(10):
        drivers += [f"vd{bit} d{bit}_source 0 0", f"xbuf_d{bit} d{bit} d{bit}_source vddd 0 sg13g2_buf_1"]
    lines = [
        "* model bench: sampling events of the analog top level",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/circuits/sar_analog.spice",
        "",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vvref vref_source 0 {vref}",
        "rvref vref_source vref 10k",
        f"vvin vin_source 0 pwl(0 0 {stop:.5e} 0)",
        "rvin vin_source vin 5k",
        "vpd pd_source 0 0",
        "rpd pd_source pd 100",
        "vref_en ref_en_source 0 {vddd}",
        "xbuf_ref_en ref_en ref_en_source vddd 0 sg13g2_buf_1",
        f"vtrk trk_source 0 {pwl([(0, '{vddd}'), (SAMPLING_LEAD, '{vddd}'), (SAMPLING_LEAD + EDGE, 0)])}",
        "xbuf_trk trk trk_source vddd 0 sg13g2_buf_1",
        "vcmp_clk cmp_clk_source 0 0",
        "xbuf_cmp_clk cmp_clk cmp_clk_source vddd 0 sg13g2_buf_1",
        *drivers,
        "xadc vdda 0 vin vref ref ref vx x y pd ref_en trk cmp_clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dec sar_analog",
        "",
        *guesses,
        "",
        ".control",
        "* the sources are altered in place: alterparam would need a reset, which parses the circuit again each time",
        "save x y ref",
        *events,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def strobe_deck(differences, vx, x_capacitance, y_capacitance):
    """The comparator alone, once for each value of X - Y, its inputs floating on the capacitances of X and Y and
    its clock from a kit buffer, strobed once for half a bit period as in a conversion. X - Y is read before the
    strobe and after the comparator has reset."""
    stop = 1.5 * PERIOD
    instances, readings = [], []
    for index, difference in enumerate(differences):
        instances += [
            f"vx{index} x{index}_source 0 {vx + difference:.6f}",
            f"rx{index} x{index}_source x{index} 10G",
            f"cx{index} x{index} 0 {x_capacitance:.5e}",
            f"ry{index} y_source y{index} 10G",
            f"cy{index} y{index} 0 {y_capacitance:.5e}",
            f"xcmp{index} vdda 0 low clk x{index} y{index} dec{index} comparator",
        ]
        readings += [
            f"let difference{index} = v(x{index}) - v(y{index})",
            f"meas tran before{index} find difference{index} at={PERIOD / 2 - 5e-9:.4e}",
            f"meas tran after{index} find difference{index} at={stop - 5e-9:.4e}",
            f"let change{index} = after{index} - before{index}",
            f'echo "measured change{index} $&change{index}"',
        ]
    conditions = " ".join(f"v(x{index})={vx + difference:.6f} v(y{index})={vx:.6f}"
                          for index, difference in enumerate(differences))
    lines = [
        "* model bench: the comparator's draw on X and Y in one strobe",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vlow low 0 0",
        f"vclk clk_source 0 pulse(0 {{vddd}} {PERIOD / 2:.4e} {EDGE:.1e} {EDGE:.1e} {PERIOD / 2:.4e} {PERIOD:.4e})",
        "xbuf_clk clk clk_source vddd 0 sg13g2_buf_1",
        f"vy y_source 0 {vx:.6f}",
        *instances,
        f".ic {conditions}",
        "",
        ".control",
        f"tran 0.1n {stop:.4e} 0 2n",
        *readings,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def threshold_levels(codes, plates, reference, sampled):
    """Inputs that leave X at Y once the DAC goes to each code after sampling: the sampled input, with its error,
    equals REF times the share of the array on REF."""
    shares = ((np.asarray(codes, int)[:, None] >> np.arange(10)) & 1) @ plates[:10] / plates.sum()
    volts = reference * shares
    for _ in range(5):
        volts = reference * shares - sampled.at(volts)
    return volts


def threshold_strobes(states=len(THRESHOLD_CODES)):
    """Strobes of each state of the threshold deck."""
    return [len(THRESHOLD_STEPS) + 2] + [len(THRESHOLD_STEPS) + 1] * (states - 1)


def threshold_deck(codes, volts, x_capacitance, unit, vddd, guesses=TRACKING_NODESET):
    """The analog top level sampling each level with the DAC waiting at its code, then strobed through cmp_clk at
    the bit period. Between strobes a source moves X through one unit capacitor towards the threshold, up after a
    kept bit (dec low) and down after a dropped one, by steps that halve. The first state starts at X = Y, and
    each later state at the threshold that the earlier ones point to. X - Y before each strobe and dec at its end
    are echoed."""
    scale = (x_capacitance + unit) / unit
    rises = [THRESHOLD_LEAD + PERIOD / 2 + index * PERIOD for index in range(len(THRESHOLD_STEPS) + 2)]
    clock = [(0, 0)]
    for rise in rises:
        clock += [(rise, 0), (rise + EDGE, "{vddd}"), (rise + PERIOD / 2, "{vddd}"), (rise + PERIOD / 2 + EDGE, 0)]

    control = []
    for state, (code, level) in enumerate(zip(codes, volts)):
        steps = (THRESHOLD_FIRST_STEP, *THRESHOLD_STEPS) if state == 0 else THRESHOLD_STEPS
        if state == 0:
            start = "0"
        elif state == 1:
            start = "$first"
        else:
            # straight on from the first state through the last one, by code
            ratio = (code - codes[0]) / (codes[state - 1] - codes[0])
            start = f"$first + ($previous - $first) * {ratio:.6f}"
        times = rises[: len(steps) + 1]
        control += [
            f"alter vvin dc = {level:.7f}",
            *(f"alter vd{bit} dc = {vddd * ((code >> bit) & 1):.4f}" for bit in range(10)),
            "alter vnudge dc = 0",
            "delete all",
            f"stop when time = {THRESHOLD_LEAD + PERIOD / 4:.5e}",
            *(f"stop when time = {rise + PERIOD / 2 + 5e-9:.5e}" for rise in times[:-1]),
            f"tran 1n {times[-1] + PERIOD / 2 + 10e-9:.5e} 0 2n",
            f"let shift = {start}",
            "alter vnudge dc = $&shift",
            "resume",
        ]
        for step in steps:
            control += [
                "let last = length(time) - 1",
                f"if v(dec)[last] > {vddd / 2:.4f}",
                f"  let shift = shift - {step * scale:.6f}",
                "else",
                f"  let shift = shift + {step * scale:.6f}",
                "end",
                "alter vnudge dc = $&shift",
                "resume",
            ]
        control += ['set previous = "$&shift"', *(['set first = "$&shift"'] if state == 0 else []),
                    "let difference = v(x) - v(y)"]
        for index, rise in enumerate(times):
            control += [
                f"meas tran before_{state}_{index} find difference at={rise - 2e-9:.5e}",
                f"meas tran dec_{state}_{index} find v(dec) at={rise + PERIOD / 2 - 1e-9:.5e}",
                f'echo "strobe {state} {index} $&before_{state}_{index} $&dec_{state}_{index}"',
            ]
    drivers = []
    for bit in range(10):
        drivers += [f"vd{bit} d{bit}_source 0 0", f"xbuf_d{bit} d{bit} d{bit}_source vddd 0 sg13g2_buf_1"]
    lines = [
        "* model bench: the comparator's threshold on the analog top level",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/circuits/sar_analog.spice",
        "",
        "* At trtol 3 and above a strobe near the threshold at ff stayed balanced for its whole evaluation, because",
        "* the steps grew faster than the latch's regeneration; see the failure note on the balanced comparator.",
        ".options trtol=1",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vvref vref_source 0 {vref}",
        "rvref vref_source vref 10k",
        "vvin vin_source 0 0",
        "rvin vin_source vin 5k",
        "vpd pd_source 0 0",
        "rpd pd_source pd 100",
        "vref_en ref_en_source 0 {vddd}",
        "xbuf_ref_en ref_en ref_en_source vddd 0 sg13g2_buf_1",
        f"vtrk trk_source 0 {pwl([(0, '{vddd}'), (THRESHOLD_LEAD, '{vddd}'), (THRESHOLD_LEAD + EDGE, 0)])}",
        "xbuf_trk trk trk_source vddd 0 sg13g2_buf_1",
        f"vcmp_clk cmp_clk_source 0 {pwl(clock)}",
        "xbuf_cmp_clk cmp_clk cmp_clk_source vddd 0 sg13g2_buf_1",
        *drivers,
        "xadc vdda 0 vin vref ref ref vx x y pd ref_en trk cmp_clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dec sar_analog",
        "",
        "* one unit on a source moves X without holding it",
        "vnudge nudge 0 0",
        "xnudge x nudge cap_cmim w=2.23u l=2.23u",
        "",
        *guesses,
        "",
        ".control",
        "save x y dec",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def held_comparator():
    """The comparator at the start of evaluation, its outputs held at vdda, the branch currents read through the
    holds."""
    return [
        "* comparator at the start of evaluation, outputs held at vdda, the branch currents read through the holds",
        "vcmp_inp cmp_inp 0 dc {2 * vref / 3} ac 1",
        "vcmp_inn cmp_inn 0 {2 * vref / 3}",
        "xcmp cmp_vdda 0 low high cmp_inp cmp_inn cmp_dec comparator",
        "vcmp_supply cmp_vdda 0 {vdd}",
        "vhold_p xcmp.out_p 0 {vdd}",
        "vhold_n xcmp.out_n 0 {vdd}",
        "hsense_p sense_p 0 vhold_p 100k",
        "hsense_n sense_n 0 vhold_n 100k",
    ]


def offset_deck(vref):
    """The comparator's static offset, the input difference at which its two branch currents are equal, from a DC
    sweep of the held comparator alone. In the blocks deck the sweep's first point had to find the operating point
    of every copy again, and with the planted DAC fault at ss it found none."""
    return "\n".join([
        "* model bench: the comparator's static offset",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
        "vlow low 0 0",
        "vhigh high 0 {vddd}",
        *held_comparator(),
        "",
        ".control",
        f"dc vcmp_inp {2 * vref / 3 - 5e-3:.6f} {2 * vref / 3 + 5e-3:.6f} 0.25e-3",
        "let split = i(vhold_p) - i(vhold_n)",
        "let difference = v(cmp_inp) - v(cmp_inn)",
        "meas dc offset find difference when split=0",
        'echo "measured offset $&offset"',
        ".endc",
        ".end",
    ]) + "\n"


def blocks_deck(vref):
    """The noise on REF from the analog top level, the comparator's offset and noise, and the plates' and the held
    node's capacitance, each from a copy of its block. ngspice's devices are silent in transient, so both noise
    figures are estimates from .noise at a fixed operating point, as in the noise bench."""
    plates = " ".join(f"plate{bit}" for bit in range(11))
    sources = [f"vplate{bit} plate{bit} 0 {{vref / 2}}" for bit in range(11)]
    holds = [f"rhold_s{bit} s{bit} vinc 10Meg" for bit in range(11)]
    lines = [
        "* model bench: buffer, comparator, array and held node",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/circuits/sar_analog.spice",
        "",
        ".options sparse",
        "vdda vdda 0 {vdd}",
        "vlow low 0 0",
        "vhigh high 0 {vddd}",
        "",
        "* analog top level in the MSB trial, behind the reference source's 10 kOhm, for the noise on REF",
        "vvref vref_source 0 dc {vref} ac 1",
        "rvref vref_source vref 10k",
        "vvin vin_source 0 {0.5 * vref}",
        "rvin vin_source vin 5k",
        "xadc vdda 0 vin vref ref ref vx x y low high low low low low low low low low low low low high dec sar_analog",
        "* X and Y hold charge with every switch open: 10 MOhm to VX fixes their level, as in the noise bench",
        "rhold_x x vx 10Meg",
        "rhold_y y vx 10Meg",
        ".nodeset v(ref)={vref} v(xadc.b9)={vref} v(vx)={2 * vref / 3} v(x)={2 * vref / 3} v(y)={2 * vref / 3}",
        "",
        "* array: x driven, every plate held by its own source, the drivers off while trk is high",
        "vxa xa 0 dc {2 * vref / 3} ac 1",
        *sources,
        f"xdac vdda 0 high vref_dc xa low low low low low low low low low low {plates} dac",
        "vvref_dc vref_dc 0 {vref}",
        "",
        "* held node: the sampler with its reset switches open, and the comparator's input",
        "vcy yc 0 dc {2 * vref / 3} ac 1",
        "vinc vinc 0 {vref / 2}",
        "xsamplerc vdda 0 low low high vinc vref_dc vxc xsc yc s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 sampler",
        "xcompc vdda 0 low low xsc yc decc comparator",
        "rhold_xsc xsc vxc 10Meg",
        *holds,
        "",
        *held_comparator(),
        "",
        "* integration time from one evaluation at 1 mV",
        "vclk_step clk_step 0 pulse(0 {vdd} 5n 0.2n 0.2n 100n 200n)",
        "vinp_step inp_step 0 {2 * vref / 3 + 0.5m}",
        "vinn_step inn_step 0 {2 * vref / 3 - 0.5m}",
        "xcmp_time cmp_vdda 0 low clk_step inp_step inn_step dec_step comparator",
        "",
        "btemperature kelvin 0 v = temper + 273.15",
        "",
        ".control",
        "op",
        "let kelvin = v(kelvin)",
        'echo "measured kelvin $&kelvin"',
        "let branch = -i(vhold_p)",
        'echo "measured branch $&branch"',
        "",
        "tran 0.01n 40n",
        "let half = v(cmp_vdda)[0] / 2",
        "let knee = 0.75 * v(cmp_vdda)[0]",
        "let common = (v(xcmp_time.out_p) + v(xcmp_time.out_n)) / 2",
        "meas tran clk_edge when v(clk_step)=half rise=1",
        "meas tran latch_start when common=knee fall=1",
        "let tint = latch_start - clk_edge",
        "set tint_value = \"$&tint\"",
        'echo "measured tint $&tint"',
        "",
        "ac lin 1 1meg 1meg",
        *(f'let plate = abs(imag(i(vplate{bit}))) / (2 * pi * 1meg)\necho "measured plate{bit} $&plate"'
          for bit in range(11)),
        "let held = abs(imag(i(vcy))) / (2 * pi * 1meg)",
        'echo "measured held $&held"',
        "",
        "noise v(ref) vvref dec 20 10 10g",
        "let reference_rms = onoise_total",
        'echo "measured reference_noise $&reference_rms"',
        "",
        "* comparator noise, referred to the input by the gain at 1 MHz and weighted by the integrator's sinc^2",
        "noise v(sense_p, sense_n) vcmp_inp dec 20 100 10g",
        "setplot previous",
        "let x = pi * frequency * $tint_value",
        "let weight = (sin(x) / x)^2",
        "let gain = onoise_spectrum / inoise_spectrum",
        "let power = integ((onoise_spectrum / gain[80])^2 * weight)",
        "let noise_rms = sqrt(power[length(power) - 1])",
        'echo "measured noise $&noise_rms"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}.sp with exit code {run.returncode}; see {name}.log")
    return log


def short_record(parameters, vref, count, cycles):
    """The model's codes of the transistor sine of the sine bench, sampled where trk falls in each conversion. The
    transistors there have no mismatch and make no noise in a transient, so the model runs without either."""
    middle, amplitude, frequency = sine_bench.tone(vref, count, cycles)
    instants = sine_bench.adc.FIRST_START + np.arange(count) * sine_bench.adc.CONVERSION + 3 * PERIOD + TRK_DELAY
    phase = 2 * np.pi * frequency * instants
    return model.convert(middle + amplitude * np.sin(phase), parameters, noise=False,
                         slopes=amplitude * 2 * np.pi * frequency * np.cos(phase))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vref, vddd = float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_VDDD"])
    try:
        blocks = model_inputs.measured(simulate(folder, "model_blocks", blocks_deck(vref))
                                       + simulate(folder, "model_offset", offset_deck(vref)),
                          ["kelvin", "branch", "offset", "tint", "held", "noise", "reference_noise",
                           *(f"plate{bit}" for bit in range(11))])
        if not blocks["branch"] > 1e-7:
            raise ValueError(f"the comparator's pair carries {blocks['branch']:.3g} A in evaluation")
        plates = np.array([blocks[f"plate{bit}"] for bit in range(11)])
        simulate(folder, "model_step", step_deck((STEP_CODE + 0.5) * vref / 1024, STEP_CODE))
        record = waves.read_wrdata(folder / "model_step.txt", STEP_SAVED)
        step = model_inputs.step_parameters(record, plates, STEP_CODE, vddd)
        levels = endpoint.level_volts(SAMPLING_CODES, vref)
        deck = sampling_deck(levels, SAMPLING_CODES, SAMPLING_RATE, vddd)
        guesses = tracking_guesses(folder, "model_sampling_op", deck)
        log = simulate(folder, "model_sampling", sampling_deck(levels, SAMPLING_CODES, SAMPLING_RATE, vddd, guesses))
        sampled = model_inputs.sampled_error(log, levels, SAMPLING_CODES, SAMPLING_RATE, plates, step["total"])
        log = simulate(folder, "model_strobe", strobe_deck(STROBE_DIFFERENCES, 2 * step["fit"]["final"] / 3,
                                                           step["total"], blocks["held"]))
        changes = model_inputs.measured(log, [f"change{index}" for index in range(len(STROBE_DIFFERENCES))])
        strobe_loss = model.StrobeLoss(np.array(STROBE_DIFFERENCES), np.array(list(changes.values())))
        volts = threshold_levels(THRESHOLD_CODES, plates, step["fit"]["final"], sampled)
        deck = threshold_deck(THRESHOLD_CODES, volts, step["total"], plates[0], vddd)
        guesses = tracking_guesses(folder, "model_threshold_op", deck, DAC_NODES)
        log = simulate(folder, "model_threshold", threshold_deck(THRESHOLD_CODES, volts, step["total"], plates[0], vddd,
                                                                 guesses))
        thresholds, brackets = model_inputs.strobed_threshold(log, threshold_strobes(), vddd, THRESHOLD_STEPS[-1])
        offset, rise = model_inputs.threshold_rise(THRESHOLD_CODES, thresholds, plates)
    except (RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    fit = step["fit"]
    parameters = model.Parameters(
        plate_capacitance=model_inputs.mismatch(plates, SEED),
        parasitic_capacitance=step["total"] - plates.sum(),
        held_capacitance=blocks["held"],
        reference=fit["final"],
        comparator_offset=offset,
        threshold_rise=rise,
        comparator_noise=blocks["noise"],
        reference_noise=blocks["reference_noise"],
        sampled_error=sampled,
        leakage=step["leakage"],
        strobe_loss=strobe_loss,
        temperature=blocks["kelvin"],
        buffer_q=fit["q"],
        buffer_w0=fit["w0"],
        load_capacitance=step["load"],
        decision_delay=step["decision_delay"],
        memory=step["memory"],
        bit_period=PERIOD,
    )
    amplitude = vref / 2 * 10 ** (-1 / 20)
    sine = model.coherent_sine(SAMPLES, CYCLES, amplitude, vref / 2)
    slopes = model.coherent_slope(SAMPLES, CYCLES, amplitude, 1 / sine_bench.adc.CONVERSION)
    codes = model.convert(sine, parameters, seed=SEED, slopes=slopes)
    figures = model.spectral_figures(codes, CYCLES)
    (folder / "sine_codes.txt").write_text(f"cycles = {CYCLES}\n" + "\n".join(map(str, codes)) + "\n")

    # static linearity of the same draw, from a ramp of RAMP_DENSITY samples a code without noise
    ramp = (np.arange(-RAMP_REACH * RAMP_DENSITY, (1024 + RAMP_REACH) * RAMP_DENSITY) + 0.5) / RAMP_DENSITY * vref / 1024
    dnl = model.dnl(model.convert(ramp, parameters, seed=SEED, noise=False))
    inl = model.inl(dnl)
    rows = [f"{code} {dnl[code]:.4f} {inl[code]:.4f}" for code in range(1024)]
    (folder / "linearity.txt").write_text("# code, DNL and INL in LSB, model with its mismatch draw\n" + "\n".join(rows) + "\n")

    print(f"buffer_q = {fit['q']:.4f}")
    print(f"buffer_w0 = {fit['w0']:.5g}")
    print(f"buffer_fit_residual_pct = {100 * fit['residual'] / abs(fit['amplitude']):.2f}")
    print(f"buffer_load_pf = {step['load'] * 1e12:.3f}")
    print(f"reference_error_mv = {(fit['final'] - vref) * 1e3:.4f}")
    print(f"comparator_offset_mv = {blocks['offset'] * 1e3:.4f}")
    for code, threshold in zip(THRESHOLD_CODES, thresholds):
        print(f"comparator_threshold_{code}_mv = {threshold * 1e3:.4f}")
    print(f"comparator_threshold_bracket_uv = {np.max(np.abs(brackets)) * 1e6:.1f}")
    print(f"comparator_noise_uv = {blocks['noise'] * 1e6:.2f}")
    print(f"reference_noise_uv = {blocks['reference_noise'] * 1e6:.2f}")
    print(f"array_pf = {plates.sum() * 1e12:.4f}")
    print(f"x_total_pf = {step['total'] * 1e12:.4f}")
    print(f"y_held_pf = {blocks['held'] * 1e12:.4f}")
    print(f"sampling_noise_uv = {parameters.sampling_noise * 1e6:.2f}")
    print(f"sampling_offset_mv = {step['sampling_offset'] * 1e3:.4f}")
    lsb = vref / 1024
    bow, _ = endpoint.endpoint_fit(levels, sampled.error / lsb, vref)
    print(f"sampled_error_lsb = {np.mean(sampled.error) / lsb:.4f}")
    print(f"sampled_bow_lsb = {np.ptp(bow):.4f}")
    print(f"sampled_lag_ns = {np.mean(sampled.lag) * 1e9:.3f}")
    print(f"sampled_lag_spread_ns = {np.ptp(sampled.lag) * 1e9:.4f}")
    print(f"drift_v_per_s = {step['leakage']:.3f}")
    print(f"strobe_loss_high_uv = {strobe_loss.at(STROBE_DIFFERENCES[-1]) * 1e6:.2f}")
    print(f"strobe_loss_low_uv = {strobe_loss.at(STROBE_DIFFERENCES[0]) * 1e6:.2f}")
    print(f"tracking_tau_ns = {step['tau'] * 1e9:.3f}")
    print(f"tracking_memory = {step['memory']:.3e}")
    print(f"decision_delay_ns = {step['decision_delay'] * 1e9:.2f}")
    for name in ("sndr_db", "enob", "sfdr_db", "thd_db"):
        print(f"{name} = {figures[name]:.3f}")
    nominal = replace(parameters, plate_capacitance=plates)
    for count, cycles in ((sine_bench.COUNT, sine_bench.CYCLES), (48, 11)):
        print(f"sine{count}_sndr_db = {sine_bench.figures(short_record(nominal, vref, count, cycles), cycles)['sndr_db']:.3f}")
    print(f"dnl_max_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"inl_max_lsb = {np.max(np.abs(inl)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
