# shared helpers of the Python cross-checks
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)")


def parse_figures(text):
    """name = value lines as floats; an unparsed value is an error"""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ValueError(f"unparsed line: {line}")
            figures[match.group(1)] = value
    return figures


def equation(**values):
    """Figures of bin/apasizer equation, with values such as c1="4.7p" or r1=4300.0"""
    command = ["tclsh", str(ROOT / "bin" / "apasizer"), "equation"]
    for name, value in values.items():
        command += [f"--{name}", str(value)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"apasizer equation failed ({result.returncode}): {result.stderr.strip()}")
    return parse_figures(result.stdout)


def ngspice(name, deck):
    """Run a deck in build/runs/NAME with one thread and return its name = value figures"""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder = ROOT / "build" / "runs" / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder,
                            env=environment, capture_output=True, text=True, timeout=600,
                            stdin=subprocess.DEVNULL)
    log = (folder / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^(Error|ERROR)\b", log, re.MULTILINE):
        raise RuntimeError(f"ngspice run {name} failed, see {folder}/run.log")
    return parse_figures(log)
