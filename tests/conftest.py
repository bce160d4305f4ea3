"""Shared fixtures of the tests."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest


@pytest.fixture(scope="session")
def kit_ngspice():
    """A function that runs one deck in a folder with the kit's tt models, as signoff's start-up file sets them."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, and the kit's cases need it")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

    def run(folder, deck):
        (folder / "header.spice").write_text(f'.lib "{kit}" tt\n')
        # signoff's start-up file sets the kit's compatibility mode, and so does this one
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        return subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=300)

    return run
