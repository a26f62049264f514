"""Datasheet document"""

import collections
import math
import re
from pathlib import Path

from datasheet_figures import COMMAND
from datasheet_results import CONFIGS, ROOT, DatasheetError, load_rows, shown, stamp
from datasheet_runs import rate_stimuli
from nahrix.config import load_corners

DOCUMENT = Path("doc/datasheet.md")
LAYOUT_PLOT = Path("doc/rx_core_layout.png")
TOP = Path("ip/rx_top.sp")
LOGIC = Path("rtl/cal_sar.sv")
RATES = (("receiver", "noise"), ("receiver_1g25", "noise_875m"), ("receiver_2g5", "noise_1g75"))


def check_portable(text):
    """Refuse a page that names a folder of the machine that wrote it."""
    for folder in {str(ROOT), str(Path.home())}:
        if folder in text:
            raise DatasheetError(f"the page would name the folder {folder} of this machine")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines


def top_ports():
    text = (ROOT / TOP).read_text()
    match = re.search(r"^\.subckt\s+rx_top\s+(.+)$", text, re.M | re.I)
    if not match:
        raise DatasheetError(f"{TOP}: no .subckt rx_top")
    return match.group(1).split()


def logic_ports():
    text = (ROOT / LOGIC).read_text()
    ports = re.findall(r"^\s*(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", text, re.M)
    if not ports:
        raise DatasheetError(f"{LOGIC}: no ports found")
    return [(name + (width or ""), direction) for direction, width, name in ports]


TOP_PINS = {
    "rx_in": ("input", "photodiode anode (the photocurrent flows in, and the DAC sinks from it)"),
    "tia_out": ("output", "TIA output, for monitoring only"),
    "rx_out": ("output", "limited data for your sampler, high for an optical one"),
    "clk": ("input", "20 MHz calibration clock, to the comparator through the clock buffer"),
    "cmp": ("output", "comparator decision, to cal_sar"),
    "b5..b0": ("input", "DAC code from cal_sar, b5 the most significant bit"),
    "done": ("input", "switches on the DAC's half-step sink, driven by cal_sar's done"),
    "vdd": ("supply", "1.62 to 1.98 V"),
    "vss": ("supply", "ground"),
}

LOGIC_PINS = {
    "clk": "calibration clock, the same 20 MHz as rx_top's clk",
    "rst_n": "asynchronous reset, active low, whose release starts the search",
    "cmp": "comparator decision from rx_top's cmp, sampled on the falling clock edge",
    "code[5:0]": "DAC code to rx_top's b5..b0, 32 (100000) in reset",
    "done": "asserted when the search ends, and held until the next reset; drives rx_top's done",
}


def pin_tables():
    ports = top_ports()
    grouped = []
    for port in ports:
        if re.fullmatch(r"b\d", port):
            if "b5..b0" not in grouped:
                grouped.append("b5..b0")
        else:
            grouped.append(port)
    unknown = [port for port in grouped if port not in TOP_PINS]
    if unknown or set(grouped) != set(TOP_PINS):
        raise DatasheetError(f"{TOP}: rx_top ports {' '.join(ports)} differ from the pin table")
    logic = logic_ports()
    if {name for name, _ in logic} != set(LOGIC_PINS):
        raise DatasheetError(f"{LOGIC}: cal_sar ports {' '.join(name for name, _ in logic)} differ from the pin table")
    top = table(["pin", "direction", "function"], [[f"`{port}`", *TOP_PINS[port]] for port in grouped])
    sar = table(["pin", "direction", "function"], [[f"`{name}`", direction, LOGIC_PINS[name]]
                                                   for name, direction in logic])
    return top, sar


def read_rates(folder):
    """Return (data rate, UI, bench, noise row) of each receiver bench, from the stimulus that its runs printed."""
    rates = []
    for bench, noise in RATES:
        ui = rate_stimuli(folder, bench).ui
        bit_rate = 1 / ui
        rate = f"{bit_rate / 1e9:.4g} Gb/s" if bit_rate >= 1e9 else f"{bit_rate / 1e6:.5g} Mb/s"
        rates.append((rate, f"{ui * 1e9:.5g} ns", bench, noise))
    return rates


def rate_table(rows, rates):
    """Return the receiver's data rates with the rows that hold each one."""
    lines = []
    for rate, ui, bench, noise in rates:
        names = [name for name, row in rows.items() if row["figure"].split(".")[0] == bench]
        if not names or noise not in rows:
            raise DatasheetError(f"no rows for bench {bench} or no row {noise} in {CONFIGS['nahrix']}")
        lines.append([rate, ui, bench, ", ".join(names), noise])
    return table(["data rate", "UI", "bench", "rows", "noise row"], lines)


def error_rate(figures, part):
    """An error rate as a power of ten where the summary gives its logarithm, since most underflow."""
    logarithm = figures.get(f"log10_{part}")
    if isinstance(logarithm, (int, float)) and math.isfinite(logarithm):
        return f"1e{logarithm:.0f}"
    return f"{figures[part]:.3g}"


def model_section(summary, path, tree):
    data = summary
    rows = []
    for corner, figures in data["corners"].items():
        rows.append([corner, f"{figures['threshold_yield']:.4g}", f"{figures['residual_sigma_ua']:.3g}",
                     f"{figures['residual_worst_ua']:.3g}",
                     error_rate(figures['ber_20u'], 'median'), error_rate(figures['ber_20u'], 'worst'),
                     error_rate(figures['ber_10u'], 'median'), error_rate(figures['ber_10u'], 'worst')])
    lines = [
        "## Model",
        "",
        "Every figure in this section comes from the Python model of the calibration, not from a transistor run. "
        f"The model ran {data['n']} mismatch draws with seed {data['seed']} (`{data['command']}`), and its summary "
        f"names its source as {data['source']}. The summary was read from {shown(path)}, written {stamp(path)}, "
        f"on {tree}.",
        "",
        "The share within 1.5 uA is the fraction of draws whose threshold error after calibration lies within "
        "1.5 uA of the mean photocurrent. The residual is that error in uA. The bit-error rates are the "
        "median and the worst that the model predicts over the draws.",
        "",
    ]
    lines += table(["corner", "share within 1.5 uA", "residual sigma (uA)", "worst residual (uA)",
                    "BER at 20 uA pp, median", "worst", "BER at 10 uA pp, median", "worst"], rows)
    return lines


def rates_text(rates, with_ui=False):
    texts = [f"{rate} (UI {ui})" if with_ui else rate for rate, ui, _, _ in rates]
    return ", ".join(texts[:-1]) + " or " + texts[-1]


def write_document(records, results, summary, summary_path, figures, tree, rates):
    top, sar = pin_tables()
    lines = [
        f"<!-- Written by {COMMAND}; edit the script, not this file. -->",
        "",
        "# Nahrix receiver front end",
        "",
        f"Nahrix is the receive front end of a short-reach fiber link at {rates_text(rates)}, in SKY130. You connect a "
        "photodiode's anode to `rx_in` and its cathode to a quiet bias at the supply voltage, not to the "
        "receiver's vdd (see Operating conditions). The receiver gives you data at logic swing on `rx_out` for "
        "your own sampler. A resistive-feedback inverter TIA turns the photocurrent into a voltage, and a limiting "
        "amplifier of three inverter stages (plain, resistive feedback, plain) brings it to logic swing. An "
        "optical one drives `rx_out` high. The receiver fingers are nfet_01v8_lvt and pfet_01v8_lvt devices, "
        "and the calibration blocks use nfet_01v8 and pfet_01v8.",
        "",
        "The decision threshold is the crossover voltage `vref` of a replica inverter. A 6-bit current DAC at "
        "the TIA input sinks part of the photocurrent, and its code is set once after reset by a "
        "successive-approximation search in the calibration logic cal_sar. Because that search runs with the "
        "light at its mean, it cancels the mean photocurrent and the front end's own offset together.",
        "",
        "## Calibration",
        "",
        "Hold `rst_n` low while the supply and the clock come up and the self-biased nodes settle (the startup "
        "row gives that time). The laser must be on and unmodulated at its mean power from reset release until "
        "`done` is asserted. In reset the code is 32. "
        "After release, cal_sar tries one bit a time from the most significant, four clock cycles each. It "
        "keeps a trial bit while the filtered `rx_out` stays above the filtered `vref`, because more code lowers "
        "`rx_out`. A plain search stops one step short of balance, so `done` also switches on a half-step sink "
        "that centres the remaining error. The code then holds until the next reset, and you can start sending "
        "data. The time from reset release to `done` is the cal_time row in the results.",
        "",
        "## Pins",
        "",
        "rx_top holds the whole analog receiver.",
        "",
        *top,
        "",
        "cal_sar is the calibration logic, in SystemVerilog.",
        "",
        *sar,
        "",
        "## Operating conditions",
        "",
        *table(["condition", "value"], [
            ["supply (vdd)", "1.62 to 1.98 V"],
            ["temperature", "0 to 85 C"],
            ["data rate", rates_text(rates, with_ui=True)],
            ["calibration clock", "20 MHz"],
            ["photodiode capacitance", "200 fF"],
            ["mean photocurrent", "15 uA"],
            ["data swing", "20 uA pp (10 uA pp as a stretch goal)"],
        ]),
        "",
        "Every figure is taken with vdd and vss held by ideal sources at rx_top's pins and the photodiode's "
        "cathode on its own source at the supply voltage. rx_top holds no decoupling. Connect the photodiode's "
        "cathode to a quiet bias, not to the receiver's vdd. With the cathode on vdd and the supply through "
        "bond-wire inductance, vdd rings at each clock edge, the photodiode's capacitance carries that ringing "
        "into `rx_in`, and data is lost.",
        "",
        "Each data rate has its own receiver bench, with its own PRBS7 stimulus, and its own rows. The noise "
        "row of each rate is the rms noise of `rx_out` integrated to 0.7 times the rate and referred to the "
        "photocurrent by the 1 MHz transimpedance.",
        "",
        *rate_table(load_rows(CONFIGS["nahrix"]), rates),
        "",
        "A row is judged at these corners of process, supply, temperature and passives, or at the corners "
        "that it names. Whether it holds there is the sign-off run's verdict in the results.",
        "",
        *table(["corner", "process", "supply (V)", "temperature (C)", "resistors and capacitors"], [
            [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
             corner.get("res", "typical")] for corner in load_corners(ROOT, CONFIGS["nahrix"])]),
        "",
        "## Results",
        "",
        "The figures below are read from the last sign-off runs, listed here. A run's inputs are compared "
        "with the files now in the tree. A built GDS carries the time of its build, so a rebuild differs from "
        "the run's copy even where its script is unchanged.",
        "",
    ]
    lines += run_table(records)
    lines += [
        "",
        f"The tree was at {tree} when this page was written. The worst figure is the one nearest to its limit, "
        "and the column \"from\" gives the netlists that the run simulated, with the cells that its report "
        "names as extracted. The status is the sign-off report's "
        "verdict on the row. A row that lacks a value at one of its corners or samples is listed as incomplete, "
        "and a row that the runs hold no figure for as not run, with the reason from the pending list.",
        "",
    ]
    result_table = []
    for name, lines_of_run in results.items():
        result_table += [[*line[:2], " ".join(part for part in line[2:4] if part), *line[4:6], line[6], name]
                         for line in lines_of_run]
    lines += table(["row", "limit", "worst", "where", "from", "status", "run"], result_table)
    lines += ["", status_summary([line[5] for line in result_table]), ""]
    lines += model_section(summary, summary_path, tree)
    lines += ["", "## Plots", "",
              "Each plot comes from its own `signoff sim` run, made by the command that wrote this page. "
              "These are separate runs from the sign-off runs in the results.", ""]
    for path, text, _ in figures:
        lines += [f"![{path.stem}](datasheet/{path.name})", "", text, ""]
    lines += ["## Layout", "",
              "rx_core (the TIA, the limiting amplifier and the replica) is drawn by a script in two rows. The "
              "plot is written by `make layout`.", "",
              f"![rx_core layout]({LAYOUT_PLOT.name})", ""]
    text = "\n".join(lines)
    check_portable(text)
    (ROOT / DOCUMENT).write_text(text)


def run_table(records):
    """Return the table of sign-off runs, with their folders as the page may print them."""
    lines = []
    for name, record in records.items():
        changed = record["changed"]
        if changed is None:
            inputs = "not recorded"
        elif changed:
            inputs = f"{len(changed)} changed since ({', '.join(changed[:4])}{', ...' if len(changed) > 4 else ''})"
        else:
            inputs = "unchanged"
        lines.append([name, f"`{shown(record['folder'])}`", record["time"], record["verdict"], inputs])
    return table(["run", "folder", "finished", "verdict", "inputs"], lines)


def status_summary(statuses):
    """Return one sentence that counts the rows by their status."""
    counts = collections.Counter(
        "met" if status.startswith("met") else
        "not met" if status.startswith("not met") else
        "incomplete" if status.startswith("incomplete") else
        "reported" if status.startswith("reported") else "without a verdict" for status in statuses)
    parts = [f"{counts[key]} {key}" for key in ("met", "not met", "incomplete", "without a verdict", "reported")
             if counts[key]]
    return f"Of the {len(statuses)} rows, {', '.join(parts)}."

