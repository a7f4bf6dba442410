#!/usr/bin/env python3
# Icarus testbench runner
import argparse
import os
import re
import subprocess
import sys

KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SHOWN = 20


class RunError(Exception):
    pass


def read_figure(log, figure):
    """The count that a bench printed as 'figure = N' once, before $finish."""
    values = []
    finished = False
    for line in log.splitlines():
        text = line.strip()
        if re.search(r"\$finish called", text):
            finished = True
            continue
        if text.startswith(figure) and text[len(figure):].lstrip().startswith("="):
            if finished:
                raise RunError(f"{figure} printed after $finish")
            value = text[len(figure):].lstrip()[1:].strip()
            if not re.fullmatch(r"\d+", value):
                raise RunError(f"{figure} is not a count: {value!r}")
            values.append(int(value))
    if not values:
        raise RunError(f"the bench printed no {figure}: it ended early or never ran")
    if len(values) > 1:
        raise RunError(f"the bench printed {figure} {len(values)} times")
    if not finished:
        raise RunError("the bench never reached $finish")
    return values[0]


def run(netlist, sources, top, figure, folder, name):
    """Compile and simulate the bench on one netlist; return its figure."""
    command = ["iverilog", "-g2012", "-s", top, "-o", os.path.join(folder, f"{name}.vvp")]
    if netlist == "gates":
        kit = os.path.join(os.environ.get("PDK_ROOT", ""), KIT_VERILOG)
        command += ["-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                    os.path.join(kit, "primitives.v"), os.path.join(kit, "sky130_fd_sc_hd.v")]
    command += sources
    for path in sources:
        if not os.path.isfile(path):
            raise RunError(f"missing source {path}")

    print(f"{name}: compiling", flush=True)
    compiled = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.compile.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RunError(f"iverilog failed:\n{compiled.stderr.strip()}")

    print(f"{name}: simulating", flush=True)
    simulated = subprocess.run(["vvp", "-n", os.path.abspath(os.path.join(folder, f"{name}.vvp"))],
                               capture_output=True, text=True, cwd=folder)
    log = simulated.stdout + simulated.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    failed = [line for line in log.splitlines() if line.startswith("FAIL")]
    for line in failed[:SHOWN]:
        print(f"{name}: {line}")
    if len(failed) > SHOWN:
        print(f"{name}: {len(failed) - SHOWN} more failed checks in {name}.log")
    if simulated.returncode != 0:
        raise RunError(f"vvp exited with {simulated.returncode}: {log.strip().splitlines()[-1] if log.strip() else 'no output'}")
    return read_figure(log, figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run an Icarus testbench on the RTL and on the gate netlist")
    parser.add_argument("bench", help="the testbench's top module, also the name of its runs")
    parser.add_argument("--figure", required=True, help="the count that the bench prints as 'NAME = N'")
    parser.add_argument("--rtl", nargs="+", default=[], help="RTL sources")
    parser.add_argument("--gates", nargs="+", default=[], help="gate netlist on sky130_fd_sc_hd")
    parser.add_argument("--bench-files", nargs="+", required=True)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    if not args.rtl and not args.gates:
        parser.error("give --rtl, --gates or both")
    os.makedirs(args.out, exist_ok=True)

    status = 0
    for netlist, design in (("rtl", args.rtl), ("gates", args.gates)):
        if not design:
            continue
        name = f"{args.bench}_{netlist}"
        try:
            value = run(netlist, design + args.bench_files, args.bench, args.figure, args.out, name)
        except RunError as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name}: {args.figure} on the {netlist}")
        print(f"{args.figure} = {value}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
