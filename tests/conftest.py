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
