import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def ami_library():
    """The FFE's AMI library, built from source by make."""
    subprocess.run(["make", "-s", "ami"], cwd=ROOT, check=True)
    library = ROOT / "build" / "ami" / "tx16_ffe.so"
    assert library.is_file()
    return library
