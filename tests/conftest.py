import ctypes
import shutil

import pytest

from ifaged.spice.ngspice import SpiceError, library_path

pytest_plugins = ["pytester"]


def require(tool):
    # a test whose tool is missing fails, so it can never pass unrun
    if tool == "libngspice":
        try:
            ctypes.CDLL(library_path())
        except (SpiceError, OSError) as error:
            pytest.fail(f"libngspice cannot be loaded ({error})", pytrace=False)
    elif shutil.which(tool) is None:
        pytest.fail(f"{tool} not found on PATH", pytrace=False)


def extracted_netlist(cell):
    """the cell's Magic extraction from signoff, made when the build does not hold it"""
    import subprocess
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    path = root / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        require("signoff")
        subprocess.run(["signoff", "extract", "signoff/ifaged.toml", cell], cwd=root, check=True,
                       capture_output=True)
    return path


def write_case_table(netlist_path, out, first_mv=40.0, step_mv=5.0):
    """a device table with a distinct shift on every pmos, of the size a calibrated prefactor
    gives, so that a swapped or mis-signed shift moves a device by more than 2 mV"""
    import csv
    from pathlib import Path
    from ifaged import netlist as netlists
    from ifaged.nbti import shift
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(shift.DEVICE_COLUMNS)
        for number, device in enumerate(netlists.read(netlist_path).pmos()):
            writer.writerow([device.instance, device.gate, "0.5", "fast_0.5", "fast", "1e11",
                             f"{first_mv + step_mv * number:g}"])
    return out


def faulty_package(tmp_path, fault):
    """a copy of the package with the planted fault tests/faults/FAULT.patch applied, and the
    data files it reads beside it"""
    import subprocess
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    copy = tmp_path / "faulty"
    shutil.copytree(root / "ifaged", copy / "ifaged",
                    ignore=shutil.ignore_patterns("__pycache__"))
    patch = root / "tests" / "faults" / f"{fault}.patch"
    applied = subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    for name in ("corners.toml", "cells", "profiles", "coefficients"):
        source = root / name
        if source.is_dir():
            shutil.copytree(source, copy / name)
        else:
            shutil.copyfile(source, copy / name)
    return copy
