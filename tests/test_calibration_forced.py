"""Calibration bench with the code forced to 0"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "cases" / "force_code_zero.patch"
COPY = ROOT / "build" / "tests" / "force_code_zero"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def test_forced_code_reports_a_miss():
    library = ROOT / "build" / "sar" / "nahrix_sar.so"
    assert library.is_file(), f"{library} is missing; run make sar"
    layout = ROOT / "build" / "gds" / "rx_core.gds"
    assert layout.is_file(), f"{layout} is missing; run make gds"

    # Copy the project and plant the bug in the copy
    print(f"copying the project to {COPY}")
    shutil.rmtree(COPY, ignore_errors=True)
    for folder in ("ip", "benches", "signoff"):
        shutil.copytree(ROOT / folder, COPY / folder)
    (COPY / "build" / "sar").mkdir(parents=True)
    shutil.copy2(library, COPY / "build" / "sar")
    (COPY / "build" / "gds").mkdir(parents=True)
    shutil.copy2(layout, COPY / "build" / "gds")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=COPY, check=True)

    # Run the patched bench once at typical
    print("running the patched calibration bench at tt")
    run = subprocess.run(["signoff", "sim", "signoff/nahrix.toml", "calibration", "--corner", "tt", "--samples", "0"],
                         cwd=COPY, capture_output=True, text=True)
    print(run.stdout)
    log = COPY / "build" / "signoff" / "nahrix.sim.calibration" / "spec" / "calibration" / "tt" / "run.log"
    assert log.is_file(), f"no run log at {log}:\n{run.stdout}\n{run.stderr}"
    values = figures(log)

    # A failed calibration must say so with its numbers
    for name in ("pre_err_ua", "thr_err_ua", "thr_ok", "cal_code"):
        assert name in values, f"{name} was not printed; figures: {values}"
    print(f"thr_err_ua = {values['thr_err_ua']}, thr_ok = {values['thr_ok']}")
    assert values["thr_ok"] == 0
    assert abs(values["thr_err_ua"]) > 1.5
