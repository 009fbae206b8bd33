import subprocess

import pytest

from larix import ami


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    """The AMI library built from the committed source and headers into a folder of its own."""
    target = tmp_path_factory.mktemp("ami") / "larix_tx_x86_64.so"
    built = subprocess.run(["make", "-s", "-C", str(ami.ROOT), "ami", f"AMI_LIBRARY={target}"],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return target
