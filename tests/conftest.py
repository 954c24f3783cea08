import os
import subprocess
import sys
from pathlib import Path

import pytest

from background import JOBS, PEX_FAULTS    # the session's parallel runs, the planted layouts it extracts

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


_BACKGROUND: dict = {}      # the session's post-layout work: its process, folder and log


def _start_background() -> None:
    """Start tests/background.py in a process of its own: the extractions (kpex keeps one core
    busy per run, the tank banks about 8 min each) and then the post-layout runs, beside the
    modules that need none, which run first (pytest_collection_modifyitems), so no core waits
    while a serial test runs. Its kpex, LVS and ngspice runs go to the session's cost log under
    the name below. Its output: build/ci-background.log."""
    import tempfile
    out = Path(tempfile.mkdtemp(prefix="olta_background_"))
    log = ROOT / "build" / "ci-background.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PYTEST_CURRENT_TEST="tests/background.py::extractions_and_post_layout_runs (call)")
    fh = open(log, "w")
    _BACKGROUND.update(out=out, log=log, proc=subprocess.Popen(
        [sys.executable, str(ROOT / "tests" / "background.py"), str(out)], cwd=ROOT, env=env,
        stdout=fh, stderr=subprocess.STDOUT))


@pytest.fixture(scope="session")
def extractions():
    """The session's extractions, shared by every module that needs one: waits for the
    background process (its post-layout runs too, so no deck runs in two processes at once),
    then extracts here, taking every layout from build/pex where the background made it (a
    layout it did not extract, extracted here: its failure is this one's). {block or (block,
    fault): reduced netlist path}."""
    import background
    if "proc" not in _BACKGROUND:
        _start_background()
    rc = _BACKGROUND["proc"].wait()
    if rc:
        print(f"conftest: the background process exited {rc}; its log: {_BACKGROUND['log']}")
    drawn = rc == 0 and all(background.fault_gds(_BACKGROUND["out"], b, f).is_file() for b, f in PEX_FAULTS)
    return background.extract_all(_BACKGROUND["out"], draw=not drawn)


# the budget gate reads the whole session's cost log: it runs after every other test
COST_GATE = "test_cost.py::test_session_within_budget"


def pytest_collection_modifyitems(session, config, items):
    """The modules that need the session's extractions run after every other module (in their
    own order: a module's fixtures are set up once), while the background process runs
    (pytest_collection_finish); the cost gate runs last."""
    gate = [it for it in items if it.nodeid.endswith(COST_GATE)]
    rest = [it for it in items if it not in gate]
    module = lambda it: it.nodeid.split("::")[0]
    late = {module(it) for it in rest if "extractions" in getattr(it, "fixturenames", ())}
    items[:] = [it for it in rest if module(it) not in late] + [it for it in rest if module(it) in late] + gate


def pytest_collection_finish(session):
    """The background process starts once the tests to run are known (after -k and the like),
    if any of them needs the extractions."""
    if not session.config.option.collectonly and \
            any("extractions" in getattr(it, "fixturenames", ()) for it in session.items):
        _start_background()


def pytest_sessionfinish(session, exitstatus):
    """A background process still running when the session ends (a run cut short) is stopped."""
    proc = _BACKGROUND.get("proc")
    if proc is not None and proc.poll() is None:
        proc.terminate()
        proc.wait()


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
