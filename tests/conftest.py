import os
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases" / "measure"


@pytest.fixture
def simulated(tmp_path):
    """Runs an example deck in tmp_path the way a bench run writes run.log, and gives the folder."""
    def simulate(case):
        # a run that cannot start must fail, because a skip would read as a pass
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            pytest.fail(f"ngspice is not on PATH, so the {case} deck cannot run")

        shutil.copy(CASES / case / "deck.sp", tmp_path)
        environment = {**os.environ, "OMP_NUM_THREADS": "1"}
        with open(tmp_path / "run.log", "w") as log:
            result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=120)
        if result.returncode != 0:
            tail = "\n".join((tmp_path / "run.log").read_text().splitlines()[-20:])
            pytest.fail(f"ngspice -b deck.sp for {case} exited with {result.returncode}:\n{tail}")
        return tmp_path
    return simulate
