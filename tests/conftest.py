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


def _extract_all() -> dict:
    """Every block's layout drawn now and the planted PEX_FAULTS layouts, extracted and reduced
    side by side (olta.flow.extract_all; cached by layout digest in build/pex): {block or
    (block, fault): reduced netlist path}."""
    import tempfile
    from olta import flow
    from olta.layout.blocks import build
    from olta.netlist import BLOCK_NAMES as blocks
    from olta.verify import pex
    import planted
    pex.setup()
    tmp = Path(tempfile.mkdtemp(prefix="olta_pex_faults_"))
    faulty = [(b, planted.draw(b, f, tmp / f"pex_{b}_{f}")) for b, f in PEX_FAULTS]
    nets = flow.extract_all([(b, build(b)) for b in blocks] + faulty, JOBS)
    return dict(zip((*blocks, *PEX_FAULTS), nets))


_BACKGROUND: dict = {}      # the session's extractions in a thread: thread, and result or error


def _start_extractions() -> None:
    """Start _extract_all in a thread of its own: the extractions (kpex keeps one core busy per
    run, the tank banks about 10 min each on 2 cores) run beside the tests that need none, which
    run first (pytest_collection_modifyitems), so no core waits while a serial test runs."""
    import threading

    def run():
        try:
            _BACKGROUND["result"] = _extract_all()
        except BaseException as e:          # handed to the fixture, which raises it in the test
            _BACKGROUND["error"] = e
    _BACKGROUND["thread"] = threading.Thread(target=run, name="extractions", daemon=True)
    _BACKGROUND["thread"].start()


@pytest.fixture(scope="session")
def extractions():
    """The session's extractions (_extract_all), shared by every module that needs one: waits for
    the thread started after collection, or extracts here when none was started."""
    if "thread" not in _BACKGROUND:
        _start_extractions()
    _BACKGROUND["thread"].join()
    if "error" in _BACKGROUND:
        raise _BACKGROUND["error"]
    return _BACKGROUND["result"]


# the budget gate reads the whole session's cost log: it runs after every other test
COST_GATE = "test_cost.py::test_session_within_budget"


def pytest_collection_modifyitems(session, config, items):
    """The modules that need the session's extractions run after every other module (in their
    own order: a module's fixtures are set up once), while the extractions run in the
    background (pytest_collection_finish); the cost gate runs last."""
    gate = [it for it in items if it.nodeid.endswith(COST_GATE)]
    rest = [it for it in items if it not in gate]
    module = lambda it: it.nodeid.split("::")[0]
    late = {module(it) for it in rest if "extractions" in getattr(it, "fixturenames", ())}
    items[:] = [it for it in rest if module(it) not in late] + [it for it in rest if module(it) in late] + gate


def pytest_collection_finish(session):
    """The extractions start once the tests to run are known (after -k and the like), if any
    of them needs them."""
    if not session.config.option.collectonly and \
            any("extractions" in getattr(it, "fixturenames", ()) for it in session.items):
        _start_extractions()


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
