# =============================================================================
# test_restart.py  Restarted macro run against an unbroken one
# =============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO    = Path(__file__).resolve().parent.parent
BENCHES = ("mod_restart", "mod_restart_run")

# A restart writes every circuit node voltage at the start of a period as
# .ic of a fresh run, as the rescue of a stopped whole-macro run does.


@pytest.fixture(scope="module")
def restart_figures(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    runs = {}
    for bench in BENCHES:
        out = tmp_path_factory.mktemp(bench)
        command = ["signoff", "sim", "benches/restart.toml", bench, "--corner", "tt",
                   "--out", str(out)]
        runs[bench] = (out, subprocess.Popen(command, cwd=REPO, stdout=subprocess.PIPE,
                                             stderr=subprocess.STDOUT, text=True))
    # signoff sim also exits 1 when a figure misses its row, so the
    # command's own log decides whether the run itself went through
    figures = {}
    for bench, (out, process) in runs.items():
        output, _ = process.communicate(timeout=5400)
        logs = list(out.glob(f"spec/{bench}/**/command.log"))
        found = re.findall(r"^(\w+) = (\S+)$", logs[0].read_text(), re.MULTILINE) if logs else []
        values = {name: float(value) for name, value in found}
        if len(logs) != 1 or not {"restart_error_mv", "restart_decision_errors"} <= set(values):
            pytest.fail(f"signoff sim {bench} failed ({process.returncode}):\n{output}")
        figures[bench] = values
    return figures


def test_restart_follows_the_unbroken_run(restart_figures):
    values = restart_figures["mod_restart"]
    assert values["restart_periods"] == 8
    assert values["restart_error_mv"] < 0.1
    assert values["restart_decision_errors"] == 0


# Listed miss: with trtol 20 two runs that take different steps differ by
# 0.1 to 0.3 mV on x1 to x4, the integration error of that tolerance, and a
# flash decision that falls within it of its threshold sends stage 2 on
# another path (design notes section 2.37). A rescued run is therefore
# judged on its whole-run figures against a denser reference.
@pytest.mark.xfail(reason="trtol 20 integration error exceeds 0.1 mV", strict=False)
def test_restart_at_run_settings_follows_the_unbroken_run(restart_figures):
    values = restart_figures["mod_restart_run"]
    assert values["restart_periods"] == 8
    assert values["restart_error_mv"] < 0.1
    assert values["restart_decision_errors"] == 0
