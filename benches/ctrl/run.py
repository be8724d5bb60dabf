"""The logic bench of jolmix_ctrl: compiles the bench with the RTL (or a routed netlist with the
kit's cell models) under Icarus, runs it and prints its figures as `name = number`."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = ["benches/ctrl/jolmix_ctrl_mixer.sv", "benches/ctrl/jolmix_ctrl_tb.sv"]
RTL = ["rtl/jolmix_ctrl_synchroniser.sv", "rtl/jolmix_ctrl_serial.sv", "rtl/jolmix_ctrl_decode.sv",
       "rtl/jolmix_ctrl_hop.sv", "rtl/jolmix_ctrl_search.sv", "rtl/jolmix_ctrl.sv"]
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
FIGURE = re.compile(r"^([a-z_0-9]+) = (-?[0-9.]+)$")

# the default search at the dac's nominal lsb, then its lsb spread and fewer samples
RUNS = {
    "main": ["+mode=all"],
    "lsb020": ["+mode=search", "+lsb=0.2"],
    "lsb035": ["+mode=search", "+lsb=0.35"],
    "n63": ["+mode=search", "+samples=5"],
    "n127": ["+mode=search", "+samples=6"],
}
EXPECTED = ["cases", "residual_misses", "residual_pass_pct", "search_clocks", "x_outputs"]
EXPECTED_ALL = ["register_failures", "hop_failures", "reset_failures"]


def compile_bench(netlist, target):
    sources = [os.path.join(ROOT, path) for path in BENCH]
    if netlist:
        sources = [os.path.join(KIT, "primitives.v"), os.path.join(KIT, "sky130_fd_sc_hd.v"), netlist] + sources
        flags = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    else:
        sources = [os.path.join(ROOT, path) for path in RTL] + sources
        flags = []
    missing = [path for path in sources if not os.path.isfile(path)]
    if missing:
        sys.exit(f"ctrl bench: missing {', '.join(missing)}")
    result = subprocess.run(["iverilog", "-g2012", *flags, "-o", target, *sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        sys.exit(f"ctrl bench: iverilog failed\n{result.stdout}{result.stderr}")


def figures_of(text, name, arguments):
    """The figures a run printed; a run that printed no figure it owes fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    expected = EXPECTED + (EXPECTED_ALL if "+mode=all" in arguments else [])
    absent = [key for key in expected if key not in figures]
    if absent:
        sys.exit(f"ctrl bench: run {name} printed no {', '.join(absent)}")
    return figures


def run(image, name, arguments, cases):
    result = subprocess.run(["vvp", "-n", image, f"+cases={cases}", *arguments],
                            capture_output=True, text=True)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        sys.exit(f"ctrl bench: run {name} did not finish\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return name, figures_of(result.stdout, name, arguments), result.stdout.splitlines()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="a gate-level netlist in place of the RTL (one run of every test)")
    parser.add_argument("--prefix", default="", help="before every figure's name")
    parser.add_argument("--cases", type=int, default=1000)
    options = parser.parse_args()

    build = os.path.join(ROOT, "build", "ctrl")
    os.makedirs(build, exist_ok=True)
    image = os.path.join(build, "netlist.vvp" if options.netlist else "rtl.vvp")
    compile_bench(options.netlist and os.path.abspath(options.netlist), image)
    runs = {"main": RUNS["main"]} if options.netlist else RUNS

    with ThreadPoolExecutor(max_workers=2) as pool:
        done = list(pool.map(lambda item: run(image, item[0], item[1], options.cases), runs.items()))

    results = {name: figures for name, figures, _ in done}
    for name, _, lines in done:
        with open(os.path.join(build, f"{options.prefix}{name}.log"), "w") as log:
            log.write("\n".join(lines) + "\n")
    # every miss and every failed check, named by its run
    for name, _, lines in done:
        for line in lines:
            if not FIGURE.match(line.strip()) and "$finish" not in line:
                print(f"{name}: {line}")

    main_run, prefix = results["main"], options.prefix
    for key in ["cases", "residual_pass_pct", "residual_misses", "register_failures", "hop_failures",
                "reset_failures", "search_clocks"]:
        value = main_run[key]
        print(f"{prefix}{key} = {value:.2f}" if key == "residual_pass_pct" else f"{prefix}{key} = {value:.0f}")
    for name in runs:
        if name != "main":
            print(f"{prefix}residual_pass_pct_{name} = {results[name]['residual_pass_pct']:.2f}")
    print(f"{prefix}x_outputs = {sum(figures['x_outputs'] for figures in results.values()):.0f}")


if __name__ == "__main__":
    main()
