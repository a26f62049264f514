#!/usr/bin/env python3
"""Datasheet generator"""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from datasheet_document import DOCUMENT, LAYOUT_PLOT, read_rates, write_document  # noqa: E402
from datasheet_figures import FIGURE_WRITERS, FIGURES, PLOT_RUNS  # noqa: E402
from datasheet_results import CONFIGS, DatasheetError, read_pending, read_summary, report, result_rows, \
    run_record, shown  # noqa: E402
from datasheet_runs import run_all  # noqa: E402
from nahrix.revision import revision  # noqa: E402

RUNS = Path("build/signoff")
SUMMARY = Path("build/yield/summary.json")
MAX_JOBS = 2


def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots.")
    parser.add_argument("--runs", default=str(RUNS), help="folder holding the nahrix and rx_core sign-off runs")
    parser.add_argument("--summary", default=str(SUMMARY), help="summary.json written by make yield")
    parser.add_argument("--reuse", action="store_true", help="keep the plot runs already in build/datasheet")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"simulations at once (at most {MAX_JOBS})")
    arguments = parser.parse_args()
    jobs = max(1, min(arguments.jobs, MAX_JOBS))
    started = time.monotonic()

    try:
        # Read the sign-off results, the data rates and the model summary
        tree = revision(ROOT)
        pending = read_pending()
        records, results = {}, {}
        for name in CONFIGS:
            records[name] = run_record(Path(arguments.runs) / name)
            report(f"reading {records[name]['values']}")
            results[name] = result_rows(name, records[name], pending)
        rates = read_rates(records["nahrix"]["folder"])
        summary_path = Path(arguments.summary)
        report(f"reading {summary_path}")
        summary = read_summary(summary_path)

        # Run the plot benches, the receiver first
        run_all(PLOT_RUNS, arguments.reuse, jobs)

        # Draw the plots
        (ROOT / FIGURES).mkdir(parents=True, exist_ok=True)
        figures = []
        for draw in FIGURE_WRITERS:
            figures.append(draw(tree))
            path, _, size = figures[-1]
            report(f"{shown(path)} written, {size / 1024:.0f} kB")
        if not (ROOT / LAYOUT_PLOT).is_file():
            raise DatasheetError(f"{LAYOUT_PLOT} is missing; run `make layout` first")

        write_document(records, results, summary, summary_path, figures, tree, rates)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    report(f"{DOCUMENT} written in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
