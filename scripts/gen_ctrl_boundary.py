#!/usr/bin/env python3
"""Type out the controller's boundary to the analog blocks: kit buffers on the logic supply around either the RTL
(d_cosim with Icarus and its bridges) or the synthesised netlist. Writes benches/lib/ctrl_rtl.spice and ctrl_gates.spice."""

from pathlib import Path

BITS = range(10)
INPUTS = ["clk", "pd", "start", "dec"]
OUTPUTS = ["trk", *(f"d{i}" for i in BITS), "cmp_clk", "ref_en", *(f"code{i}" for i in BITS), "done", "ready"]
PORTS = " ".join(["vddd", "vssd", *INPUTS, *OUTPUTS])
# d_cosim's vectors go first element first, the order of sar_ctrl_cosim's concatenation
COSIM_OUTPUTS = ["trk", *(f"d{i}" for i in reversed(BITS)), "cmp_clk", "ref_en", *(f"code{i}" for i in reversed(BITS)), "done", "ready"]


# the nets that meet the analog blocks: the comparator's decision in, the sampler's and DAC's controls out
ANALOG_INPUTS = ["dec"]
ANALOG_OUTPUTS = ["trk", *(f"d{i}" for i in BITS), "cmp_clk", "ref_en"]


def buffers(inputs, outputs):
    lines = ["* input buffers on the logic supply"]
    lines += [f"xin_{name} {name}_b {name} vddd vssd sg13g2_buf_1" for name in inputs]
    lines += ["", "* output buffers on the logic supply"]
    lines += [f"xout_{name} {name} {name}_i vddd vssd sg13g2_buf_1" for name in outputs]
    return lines


def wires(inputs, outputs):
    """Zero-volt sources in place of the buffers that the RTL boundary leaves out."""
    lines = ["* pins that meet no analog block, wired straight to the bridges"]
    lines += [f"vin_{name} {name}_b {name} 0" for name in inputs]
    lines += [f"vout_{name} {name} {name}_i 0" for name in outputs]
    return lines


def rtl():
    digital_in = " ".join(f"{name}_d" for name in INPUTS)
    digital_out = " ".join(f"{name}_d" for name in COSIM_OUTPUTS)
    volts_out = " ".join(f"{name}_i" for name in COSIM_OUTPUTS)
    return [
        f".subckt ctrl_rtl {PORTS}",
        "* Only the nets that meet the analog blocks pass through kit buffers: the transistors of the other fifteen",
        "* were about a tenth of those in the adc bench, and no bench reads the timing of CODE, DONE, READY, CLK, PD or",
        "* START to better than a clock. ctrl_gates keeps every buffer, for the logic supply's current.",
        *buffers(ANALOG_INPUTS, ANALOG_OUTPUTS),
        "",
        *wires([name for name in INPUTS if name not in ANALOG_INPUTS],
               [name for name in OUTPUTS if name not in ANALOG_OUTPUTS]),
        "",
        "* controller RTL in Icarus, between bridges with their own delays",
        "* one threshold, since a level between two would reach Icarus as x and clock the flops twice",
        f"abridge_in [{' '.join(f'{name}_b' for name in INPUTS)}] [{digital_in}] to_logic",
        ".model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p",
        f"actrl [{digital_in}] [{digital_out}] sar_ctrl_rtl",
        '.model sar_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]',
        f"abridge_out [{digital_out}] [{volts_out}] to_volts",
        ".model to_volts dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p",
        ".ends ctrl_rtl",
    ]


def gates():
    nodes = " ".join([*(f"{name}_b" for name in INPUTS), *(f"{name}_i" for name in OUTPUTS)])
    return [
        f".subckt ctrl_gates {PORTS}",
        *buffers(INPUTS, OUTPUTS),
        "",
        "* synthesised controller on the kit's cells",
        f"xctrl {nodes} vddd vssd sar_ctrl",
        ".ends ctrl_gates",
    ]


def main():
    folder = Path(__file__).resolve().parent.parent / "benches" / "lib"
    note = "* typed out by scripts/gen_ctrl_boundary.py; edit the script, not this file"
    (folder / "ctrl_rtl.spice").write_text("\n".join([note, *rtl()]) + "\n")
    (folder / "ctrl_gates.spice").write_text("\n".join([note, ".include $ROOT/build/rtl/sar_ctrl_gates.spice", *gates()]) + "\n")


if __name__ == "__main__":
    main()
