import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import logic_report  # noqa: E402

RTL = ["rtl/sar_ctrl.sv"]
TESTBENCHES = {
    "logic": "benches/logic/sar_ctrl_tb.sv",
    "reset": "benches/logic/sar_ctrl_reset_tb.sv",
}
TIMEOUT = 600


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        sys.exit(f"logic: {' '.join(command)} did not finish in {TIMEOUT} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        sys.exit(f"logic: {' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(name, out):
    image = out / f"{name}.vvp"
    # the testbench goes first, so that the controller inherits its timescale
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), TESTBENCHES[name], *RTL],
        out / f"{name}_compile.log")
    return run(["vvp", "-n", str(image)], out / f"{name}.log")


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    out.mkdir(parents=True, exist_ok=True)

    text = simulate("logic", out)
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    logic = logic_report.logic_figures(text)
    reset = logic_report.reset_figures(simulate("reset", out))

    print(f"conversions = {logic['conversions']}")
    print(f"checks = {logic['checks']}")
    print(f"failures = {logic['failures']}")
    print(f"reset_samples = {reset['samples']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"logic: {error}")
