"""Datasheet figures"""

from pathlib import Path

from datasheet_results import CONFIGS, RECEIVER, ROOT, DatasheetError, library_cells, netlist_cells, stamp
from datasheet_runs import SIMULATIONS, Simulation, data_folder, read_calibration, read_eye, read_record, \
    simulation_record
import plots
from nahrix import model
from nahrix.config import load_corners

FIGURES = Path("doc/datasheet")
COMMAND = "make datasheet (python3 tools/datasheet.py)"
CORNERS = ("tt", "ss_cold", "ss_cold_low_r", "ss_hot", "ff_cold")
PLOT_RUNS = ([Simulation("receiver", "ss_cold", "20u"), Simulation("receiver", "tt", "20u"),
              Simulation("receiver", "ss_cold", "10u"), Simulation("dac", "tt"), Simulation("startup", "tt")]
             + [Simulation("ac", corner) for corner in CORNERS])


def corner_vdd(name):
    for corner in load_corners(ROOT, CONFIGS["nahrix"]):
        if corner["name"] == name:
            return float(corner["vdd"])
    raise DatasheetError(f"no corner {name} in {CONFIGS['nahrix']}")


def caption(text, simulations, tree):
    names = list(dict.fromkeys(simulation.name for simulation in simulations))
    where = f"{SIMULATIONS}/{names[0]}" if len(names) == 1 else f"{SIMULATIONS} ({', '.join(names)})"
    times = sorted(stamp(data_folder(simulation) / "run.log") for simulation in simulations)
    _, netlist = netlist_cells(simulations[0].out, simulations[0].bench, library_cells(CONFIGS["nahrix"]))
    drawn = f", {', '.join(sorted(netlist))} extracted and the other blocks from schematics" if netlist else ""
    return f"{text} Run: `signoff sim` in {where}, {times[-1]}, {tree}{drawn}."


def figure_response(tree):
    runs = [Simulation("ac", corner) for corner in CORNERS]
    curves = {}
    for simulation in runs:
        record, _ = simulation_record(simulation, "ac.dat", ["zr"])
        curves[simulation.corner] = (record["time"], record["zr"])
    text = caption("Response from the photocurrent to rx_out at the five corners, with the trimmed code "
                   "and the 200 fF photodiode.", runs, tree)
    path = ROOT / FIGURES / "response.png"
    return path, text, plots.plot_response(curves, path, COMMAND, text)


def figure_eye(tree):
    runs = [Simulation("receiver", "ss_cold", "20u"), Simulation("receiver", "ss_cold", "10u")]
    eyes, openings, errors = [], [], []
    for simulation, label in zip(runs, ("20 uA pp", "10 uA pp")):
        eye = read_eye(data_folder(simulation), simulation.name)
        eyes.append((f"ss_cold, {label}", eye.traces, eye.threshold))
        openings.append(f"{eye.opening * 1e3:.0f} mV at {label}")
        errors.append(str(eye.errors))
    text = caption(f"Eye of rx_out at ss_cold over the {RECEIVER.SCORED} scored PRBS7 bits of the noiseless "
                   f"transient, with the mean vref dashed. The opening at mid-eye is {' and '.join(openings)}, with "
                   f"{' and '.join(errors)} of the bits wrong.", runs, tree)
    path = ROOT / FIGURES / "eye_ss_cold.png"
    return path, text, plots.plot_eyes(eyes, path, COMMAND, text)


def figure_calibration(tree):
    simulation = Simulation("receiver", "tt", "20u")
    calibration = read_calibration(data_folder(simulation) / "rx.dat", corner_vdd(simulation.corner),
                                   simulation.name)
    text = caption(f"Calibration at tt with the light at its mean. The search ends on code {calibration.final} "
                   f"when done rises at {calibration.done_at * 1e9:.1f} ns, and done switches on the half step.",
                   [simulation], tree)
    path = ROOT / FIGURES / "calibration_tt.png"
    size = plots.plot_calibration(calibration.time, calibration.rx_out, calibration.vref, calibration.code,
                                  calibration.done, path, COMMAND, text)
    return path, text, size


def figure_dac(tree):
    simulation = Simulation("dac", "tt")
    record, _ = simulation_record(simulation, "dac.dat", ["ioff", "ion"])
    if len(record["time"]) != 64:
        raise DatasheetError(f"dac.dat of {simulation.name} holds {len(record['time'])} codes, not 64")
    lsb, dnl = model.linearity(record["ioff"])
    worst_step = int(abs(dnl).argmax())
    text = caption(f"DAC sink current at tt against code, with the half step off and on, and the DNL of each "
                   f"step against the mean step of {lsb * 1e6:.3f} uA. The largest DNL is {dnl[worst_step]:+.3f} "
                   f"LSB, from code {worst_step} to {worst_step + 1}.", [simulation], tree)
    path = ROOT / FIGURES / "dac_tt.png"
    size = plots.plot_dac(record["time"], record["ioff"] * 1e6, record["ion"] * 1e6, dnl, path, COMMAND, text)
    return path, text, size


def figure_startup(tree):
    simulation = Simulation("startup", "tt")
    folder = data_folder(simulation)
    paths = sorted(folder.glob("startup_*.dat"), key=lambda path: float(path.stem.split("_", 1)[1]))
    if len(paths) != 2:
        raise DatasheetError(f"{folder}: expected startup_0.dat and one from vdd, found {len(paths)} files")
    records = []
    for path in paths:
        data = read_record(path, ["v(rx_in)", "v(xtop.xrx.xcore.xla_n2)", "v(xtop.xrx.vref)", "iref", "isink"],
                           simulation.name)
        rail = path.stem.split("_", 1)[1]
        nodes = {"rx_in": data["v(rx_in)"], "LA2 out": data["v(xtop.xrx.xcore.xla_n2)"],
                 "vref": data["v(xtop.xrx.vref)"]}
        currents = {"DAC reference": plots.settled_fraction(data["iref"]),
                    "DAC sink": plots.settled_fraction(data["isink"])}
        records.append((f"{float(rail):g} V", data["time"], nodes, currents))
    text = caption("Start-up at tt with every self-biased node released from 0 V (solid) and from vdd (dashed). "
                   "The DAC reference and sink currents are shown against their final values.",
                   [simulation], tree)
    path = ROOT / FIGURES / "startup_tt.png"
    return path, text, plots.plot_startup(records, path, COMMAND, text)


FIGURE_WRITERS = (figure_response, figure_eye, figure_calibration, figure_dac, figure_startup)
