import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
os.environ.setdefault("OLTA_RESULTS", str(ROOT / "build" / "test-results"))
# the session's cost log (olta.cost): build/ci-cost.jsonl, emptied at the start, unless the
# variable is set (a child pytest the tests start inherits it and must not empty it); the
# `python -m olta.cli` children inherit it and write to it too
if "OLTA_COST_LOG" not in os.environ:
    from olta import cost
    cost.CI_LOG.parent.mkdir(parents=True, exist_ok=True)
    cost.CI_LOG.write_text("")
    os.environ["OLTA_COST_LOG"] = str(cost.CI_LOG)
JOBS = len(os.sched_getaffinity(0)) or 2


def olta(*args, env=None):
    """Run the olta command line; returns (rc, stdout, stderr)."""
    e = dict(os.environ, **(env or {}))
    p = subprocess.run([sys.executable, "-m", "olta.cli", *args], capture_output=True, text=True,
                       cwd=ROOT, env=e)
    return p.returncode, p.stdout, p.stderr


@pytest.fixture(scope="session")
def ci_results():
    """The CI set: every block at tt and the two extreme corners (short benches), plus the
    short fixed-seed mismatch MC (20 runs). Run once per session, results under build/."""
    from olta import flow
    from olta.netlist import BLOCK_NAMES
    from olta.pdk import CI_CORNERS
    import shutil
    shutil.rmtree(flow.RAW, ignore_errors=True)
    flow.run_corners(BLOCK_NAMES, list(CI_CORNERS), JOBS)
    mc = flow.run_mc(BLOCK_NAMES, 20, JOBS, seed0=1)
    return {b: flow.load_all(b) for b in BLOCK_NAMES} | {"mc": mc}


# the planted layout faults extracted in CI: the open cascode gate on both LNAs (tests/faults/)
PEX_FAULTS = (("cs_ld", "lna_open_cascode_gate"), ("cr_lm", "lna_open_cascode_gate"))


@pytest.fixture(scope="session")
def extractions(tmp_path_factory):
    """Every block's layout drawn now and the planted PEX_FAULTS layouts, extracted and reduced
    side by side once per session (olta.flow.extract_all; cached by layout digest in build/pex,
    so the modules that need an extraction share these): {block or (block, fault): reduced
    netlist path}."""
    from olta import flow
    from olta.layout.blocks import build
    from olta.netlist import BLOCK_NAMES as blocks
    from olta.verify import pex
    import planted
    pex.setup()
    faulty = [(b, planted.draw(b, f, tmp_path_factory.mktemp(f"pex_{b}_{f}"))) for b, f in PEX_FAULTS]
    nets = flow.extract_all([(b, build(b)) for b in blocks] + faulty, JOBS)
    return dict(zip((*blocks, *PEX_FAULTS), nets))


# the budget gate reads the whole session's cost log: it runs after every other test
COST_GATE = "test_cost.py::test_session_within_budget"


def pytest_collection_modifyitems(session, config, items):
    gate = [it for it in items if it.nodeid.endswith(COST_GATE)]
    items[:] = [it for it in items if it not in gate] + gate


# --- CI stage wall times: per test module (setup + call + teardown, session fixtures
# counted in the module that first needs them), printed at the end of the session.
_MODULE_S: dict[str, float] = {}


def pytest_runtest_logreport(report):
    mod = report.nodeid.split("::")[0]
    _MODULE_S[mod] = _MODULE_S.get(mod, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    if not _MODULE_S:
        return
    tr = terminalreporter
    tr.section("CI stage wall time per test module")
    for mod, s in sorted(_MODULE_S.items(), key=lambda kv: -kv[1]):
        tr.write_line(f"{s:8.1f} s  {mod}")
    tr.write_line(f"{sum(_MODULE_S.values()):8.1f} s  total in tests ({len(os.sched_getaffinity(0))} cores)")
