"""Probes of the converter's X node on the sized SKY130 slice, against the delay model.

Run from the project root: .venv/bin/python tests/cases/probes/converter_node.py capacitance|step [corner].

capacitance: X is forced down a ramp from VDDH to INV1's trip in 1 ns and in 2 ns with the stack gates
held on and held off. The longer ramp carries twice the DC charge, so 2 Q(1 ns) - Q(2 ns) is the
capacitive charge alone.
step: both stack gates get ideal 10 ps steps, the replica sets VBIAS, and the word line carries one row16
schematic and the extracted wiring. The time from the gates' half swing to X at the trip point is the
converter stage without its input slope.
"""

import sys

from orishift.delaymodel import WORD_LINE_WIRE_FF, Case, Model, flat_size, read_fits
from orishift.kits import get_kit
from orishift.netlist import render
from orishift.sizing import load
from orishift.spice import Run, run_all

probe = sys.argv[1] if len(sys.argv) > 1 else "capacitance"
corner = sys.argv[2] if len(sys.argv) > 2 else "ss_cold"
kit = get_kit("sky130")
fits = read_fits("fits/sky130.json", "sky130")
sizing = load("sizing/sky130.json", "sky130")
entry = fits["corners"][corner]
case = Case(corner, entry["process"], entry["temp"], entry["vddh"], entry["vddl"], 0.0)
model = Model("sky130", fits, fits["capacitance"], cases=[case])
size = flat_size(sizing)
result = model.evaluate(size)
vbias, trip = float(result["vbias"][0]), float(result["trip"][0])
vddh, vddl = entry["vddh"], entry["vddl"]
preamble = ["* converter node probe", *kit.model_lines(entry["process"]), f".temp {entry['temp']}"]


def capacitance():
    # The slice with X brought out as a pin
    slice_text = render(kit, sizing, "lcdrv").replace("+ PA PB VBIAS WL VDDH VSS \n", "+ PA PB VBIAS WL VDDH VSS X\n", 1)
    for gates, gate in (("on", vddl), ("off", 0.0)):
        runs = []
        for ramp_ns in (1, 2):
            lines = [*preamble, slice_text, f"vh vddh 0 {vddh}", f"vp pa 0 {gate}", f"vq pb 0 {gate}",
                     f"vb vbias 0 {vbias}", f"vx x 0 pwl(0 {vddh} 0.2n {vddh} {0.2 + ramp_ns}n {trip} 10n {trip})",
                     "xs pa pb vbias wl vddh 0 x lcdrv", "cw wl 0 45f",
                     ".control", "set num_threads=1", f"tran 1p {0.2 + ramp_ns}n",
                     f"meas tran q integ i(vx) from=0.2n to={0.2 + ramp_ns}n", 'echo "q = $&q"', "quit", ".endc", ".end"]
            runs.append(Run(f"x_capacitance_{corner}_{ramp_ns}ns_{gates}", "\n".join(lines), init=kit.spice_init()))
        short, long = (run.value("q") for run in run_all(runs, "probe_converter_node", 2))
        effective = abs(2 * short - long) / (vddh - trip)
        print(f"X at {corner}, stack gates {gates}: {effective * 1e15:.2f} fF in ngspice,"
              f" {float(model.loads(size)['converter'][0]) * 1e15:.2f} fF in the delay model")


def step():
    cells = "\n".join(render(kit, sizing, cell) for cell in ("lcdrv", "replica", "row16"))
    load_pins = " ".join(["vddh"] * 32)
    deck = "\n".join([
        *preamble, cells, f"vh vddh 0 {vddh}", f"vl vddl 0 {vddl}",
        f"vp pa 0 pulse(0 {vddl} 1n 10p 10p 5n 20n)", f"vq pb 0 pulse(0 {vddl} 1n 10p 10p 5n 20n)",
        "xrep vbias vddl vddh 0 replica", "xs pa pb vbias wl vddh 0 lcdrv",
        f"xrow wl {load_pins} vddh 0 row16", f"cw wl 0 {WORD_LINE_WIRE_FF['sky130']}f",
        ".options klu", ".control", "set num_threads=1", "tran 2p 10n",
        f"meas tran t_gate when v(pa)={vddl / 2} rise=1", f"meas tran t_x when v(xs.x)={trip} fall=1",
        "let converter_ns = (t_x - t_gate) * 1e9", 'echo "converter_ns = $&converter_ns"', "quit", ".endc", ".end"])
    measured = run_all([Run(f"converter_step_{corner}", deck, init=kit.spice_init())], "probe_converter_node", 1)[0]
    print(f"converter at {corner} under 10 ps gate steps: {measured.value('converter_ns'):.3f} ns in ngspice,"
          f" {float(result['stages']['rise']['converter'][0]) * 1e9:.3f} ns in the model with its own input slope")


{"capacitance": capacitance, "step": step}[probe]()
