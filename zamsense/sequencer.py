"""Wake-up sequencer bench and reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
SEQUENCER = LOGIC / "zam_wake_seq.sv"
BENCH = ROOT / "logic" / "zam_wake_seq_tb.sv"
RESET_TEST = ROOT / "logic" / "zam_wake_seq_reset_tb.sv"
MODEL = ROOT / "model" / "zam_sram16x16.sv"
PARAMS = ROOT / "model" / "zam_sram16x16_ss.params"
DEFAULT_FOLDER = ROOT / "build" / "logic" / "sequencer_bench"

# A hang guard only: the bench stops itself at its own watchdog in simulated time.
RUN_SECONDS = 600


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed (Icarus Verilog is needed)")
    return path


def existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {what} at {path}")
    return path.resolve()


def compile_sources(folder, name, sources):
    """Compile the sources into folder/name.vvp, with the compiler's messages in folder/name_compile.log."""
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-I", str(LOGIC), "-o", str(image), *map(str, sources)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_SECONDS)
    (folder / f"{name}_compile.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"{name}: compile failed (exit {result.returncode}):\n{(result.stdout + result.stderr).strip()}")
    return image


def run_image(folder, name, image, plusargs=()):
    """Run a compiled bench, echo its progress and return its output lines."""
    command = [tool("vvp"), "-n", str(image), *plusargs]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: no end after {RUN_SECONDS} s")
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + output)
    for line in output.splitlines():
        # the figures are printed once, below
        if not re.match(r"\s*\w+ = ", line):
            print(f"{name}: {line}")
    if result.returncode != 0:
        raise BenchError(f"{name}: simulation failed (exit {result.returncode})")
    if re.search(r"^FATAL\b", output, re.MULTILINE):
        raise BenchError(f"{name}: the simulation stopped on a fatal error")
    return output


def figure(output, name, where):
    values = re.findall(rf"^{name} = (\d+)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{where}: expected one line '{name} = N', found {len(values)}")
    return int(values[0])


def run(folder, params, extra_sources=(), model=MODEL, design=SEQUENCER):
    """Run the bench and the reset test in folder; return (failures, unknown_outputs)."""
    tool("iverilog")
    tool("vvp")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = existing(params, "model parameter file")
    sequencer = existing(design, "sequencer")
    extras = [existing(path, "extra source") for path in extra_sources]

    # self-checking bench around the model
    print(f"sequencer bench: model parameters from {params}")
    sources = [existing(BENCH, "bench"), existing(model, "macro model"), sequencer, *extras]
    image = compile_sources(folder, "bench", sources)
    output = run_image(folder, "bench", image, [f"+zam_params={params}"])
    failures = figure(output, "failures", "bench")

    # reset test of the sequencer alone
    image = compile_sources(folder, "reset", [existing(RESET_TEST, "reset test"), sequencer, *extras])
    output = run_image(folder, "reset", image)
    unknowns = figure(output, "unknown_outputs", "reset test")
    return failures, unknowns


def main():
    parser = argparse.ArgumentParser(description="Run the wake-up sequencer's bench and reset test in Icarus.")
    parser.add_argument("--params", type=Path, default=PARAMS, help="the model's parameter file")
    parser.add_argument("--sequencer", type=Path, default=SEQUENCER, help="the sequencer's source")
    parser.add_argument("--model", type=Path, default=MODEL, help="the macro's behavioural model")
    parser.add_argument("--source", type=Path, action="append", default=[],
                        help="a further source compiled with both benches, such as a parameter override")
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR, else build/logic/sequencer_bench)")
    options = parser.parse_args()
    folder = options.folder or Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER)
    try:
        failures, unknowns = run(folder, options.params, options.source, options.model, options.sequencer)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
