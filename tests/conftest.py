# ==============================================================================
# conftest.py  shared test fixtures
# ==============================================================================

import pytest

from vernal_tick import devices


@pytest.fixture
def ngspice_stand_in(tmp_path, monkeypatch):
    """Put a shell script in the place of ngspice."""
    def install(script):
        executable = tmp_path / "ngspice_stand_in"
        executable.write_text(f"#!/bin/sh\n{script}\n")
        executable.chmod(0o755)
        monkeypatch.setattr(devices, "NGSPICE", str(executable))
    return install
