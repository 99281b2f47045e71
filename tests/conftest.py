import pathlib
import shutil
import subprocess

import pytest

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def rc_raw_files(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_lowpass.spice", folder)
    result = subprocess.run(["ngspice", "-b", "rc_lowpass.spice"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder
