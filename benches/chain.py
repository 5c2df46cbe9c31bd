"""Chain bench: the whole chain on transistors at one corner and speed, and the model against that run.

It runs benches/chain.sp through the corner's header and netlist, prints the figures that
benches/chain_figures.py reads from its waveforms, and prints the model's density over the same window
and its agreement with the transistors', the model's block benches (benches/model.py) run at the same
corner beside the chain's transient. Each chain point is simulated once. It exits non-zero on a failed
simulation, an unreadable waveform or a restart inside the run.

ngspice runs interactively (no -b), which prints its progress as 'Reference value' lines; the bench
turns that into a line of progress about every 5 % of the simulated time.
"""

import concurrent.futures
import os
import re
import subprocess
import sys
import time

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import chain_figures  # noqa: E402
import model  # noqa: E402

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                         "sky130_fd_sc_hd.spice")
PARENTS = ("sensor_loop", "sensor", "preamp", "modulator", "sonde")
PROGRESS_STEP = 0.05


def kit_cells(netlist):
    """The kit's standard cells that the parents use and the leaves' netlist does not define."""
    with open(netlist) as handle:
        defined = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE))
    used = set()
    for cell in PARENTS:
        with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
            used.update(re.findall(r"\bsky130_fd_sc_hd__\w+", handle.read()))
    wanted = used - defined
    with open(KIT_CELLS) as handle:
        library = handle.read()
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", library, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        if match.group(1) in wanted:
            found[match.group(1)] = match.group(0)
    missing = wanted - set(found)
    if missing:
        sys.exit(f"chain: no kit cell {sorted(missing)}")
    return "\n".join(found[name] for name in sorted(found)) + "\n"


def chain_deck(folder, header, netlist):
    """benches/chain.sp with the corner's header, the netlist and the kit cells that the parents use."""
    with open(os.path.join(ROOT, "benches", "chain.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    kit = os.path.join(folder, "kit_cells.spice")
    with open(kit, "w") as handle:
        handle.write(kit_cells(netlist))
    return f"{title}\n.include {header}\n.include {netlist}\n.include {kit}\n{body.replace('$ROOT', ROOT)}"


def start_up_file(folder):
    """signoff's ngspice start-up file, less its norefvalue, which silences the progress lines that
    simulate() reads; every other setting, the solver's among them, is kept."""
    source = os.path.join(os.environ["SPICE_USERINIT_DIR"], ".spiceinit")
    with open(source) as handle:
        lines = handle.read().splitlines()
    kept = [line for line in lines if line.split() != ["set", "norefvalue"]]
    if len(kept) != len(lines) - 1:
        sys.exit(f"chain: {source} has no single 'set norefvalue' line")
    own = os.path.join(folder, "spice")
    os.makedirs(own, exist_ok=True)
    with open(os.path.join(own, ".spiceinit"), "w") as handle:
        handle.write("\n".join(kept) + "\n")
    return own


def run_length(speed):
    """Simulated time of the deck, as chain.sp sets it: the reset at 40 us, then 300 periods."""
    period = 1e-6 if speed == 1 else 4e-6
    return 40e-6 + 300 * period


def simulate(folder, deck_text, stop):
    """Run the deck in folder, print its progress, keep its log; fail on any error."""
    deck = os.path.join(folder, "chain.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    began = time.monotonic()
    # ngspice writes its progress to its output stream unbuffered only while its error stream is elsewhere
    with open(os.path.join(folder, "chain.err"), "w") as errors:
        environment = dict(os.environ, SPICE_USERINIT_DIR=start_up_file(folder))
        process = subprocess.Popen(["ngspice", deck], cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=errors, env=environment)
        kept, reported, pending = [], 0.0, ""
        while True:
            chunk = os.read(process.stdout.fileno(), 65536)
            if not chunk:
                break
            pieces = re.split(r"[\r\n]", pending + chunk.decode(errors="replace"))
            pending = pieces.pop()
            for piece in pieces:
                found = re.match(r"\s*Reference value\s*:\s*(\S+)\s*$", piece)
                if not found:
                    kept.append(piece)
                    continue
                share = float(found.group(1)) / stop
                if share >= reported + PROGRESS_STEP:
                    reported = share
                    minutes = (time.monotonic() - began) / 60
                    print(f"chain: {100 * share:.0f} % of {1e6 * stop:.0f} us simulated, {minutes:.1f} min", flush=True)
        process.wait()
    with open(os.path.join(folder, "chain.err")) as handle:
        text = "\n".join(kept + [pending]) + "\n" + handle.read()
    with open(os.path.join(folder, "chain.log"), "w") as handle:
        handle.write(text)
    if process.returncode != 0 or re.search(r"^Error", text, re.MULTILINE):
        sys.exit(f"chain: ngspice failed ({process.returncode}); see chain.log")
    return text


def printed(text, name):
    """A figure that the deck printed itself as 'name = number', exactly once."""
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"chain: {len(found)} lines of {name} in chain.log, expected one")
    return float(found[0])


def chain_results(folder, text, vdd, speed):
    """The chain's figures from its waveforms and log."""
    try:
        wave = chain_figures.load(os.path.join(folder, "chain.dat"))
        integrators = chain_figures.load(os.path.join(folder, "chain_integrators.dat"), chain_figures.INTEGRATOR_COLUMNS)
        figures = chain_figures.figures(wave, integrators, vdd, speed)
        figures["tran_cpu_s"] = chain_figures.transient_cpu_s(os.path.join(folder, "chain.log"))
    except ValueError as error:
        sys.exit(f"chain: {error}")
    figures["timepoints_per_period"] = printed(text, "timepoints_per_period")
    return figures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    speed = int(round(float(os.environ["SIGNOFF_SPEED"])))
    print(f"chain: {corner}, {temp_c} C, speed {speed}", flush=True)

    # The model's block runs at the same corner and speed (about a minute of CPU) go beside the chain's
    # transient, so that they add nothing to its time; a failure of theirs stops the bench all the same.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        blocks = pool.submit(model.block_parameters, folder, header, netlist, temp_c, vdd, speed)
        text = simulate(folder, chain_deck(folder, header, netlist), run_length(speed))
        figures = chain_results(folder, text, vdd, speed)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}", flush=True)
        parameters, _ = blocks.result()

    # the model over the same window of its own restart, against this run's density
    modelled, agreement = model.agreement(parameters, figures["density"])
    print(f"model_density = {modelled:.6g}")
    print(f"model_density_ideal = {8 * parameters.dvbe / parameters.vref:.6g}")
    print(f"agreement_pct = {agreement:.6g}", flush=True)


if __name__ == "__main__":
    main()
