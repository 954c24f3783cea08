"""The tools no installed package brings (.ci/check-tools) and the Python 3.12 for klayout-pex
(olta.tools.find_python312): found, not assumed; each missing, garbled or wrong-version tool
fails in one line naming it."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from olta import tools
from olta.verify import pex

CHECK = ROOT / ".ci" / "check-tools"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI_DIR = Path("libs.tech/ngspice/osdi")


def _real(py: str) -> str:
    """The interpreter behind a name on PATH (a pyenv shim needs pyenv on PATH to run)."""
    return subprocess.run([py, "-c", "import sys; print(sys.executable)"], capture_output=True,
                          text=True, check=True).stdout.strip()


def check(**env) -> tuple[int, list[str]]:
    p = subprocess.run([str(CHECK)], capture_output=True, text=True, env=dict(os.environ, **env), timeout=120)
    return p.returncode, (p.stdout + p.stderr).splitlines()


def fails_naming(env: dict, *words: str) -> str:
    rc, lines = check(**env)
    assert rc == 1 and len(lines) == 1, lines
    assert lines[0].startswith("check-tools: MISSING ") and all(w in lines[0] for w in words), lines
    return lines[0]


def fake(tmp_path: Path, name: str, prints: str) -> str:
    d = tmp_path / "fake"
    d.mkdir(exist_ok=True)
    (d / name).write_text(f"#!/bin/sh\necho '{prints}'\n")
    (d / name).chmod(0o755)
    return f"{d}:{os.environ['PATH']}"


def kit_copy(tmp_path: Path) -> Path:
    """A PDK_ROOT whose ihp-sg13g2 links to the real kit but for its own OSDI folder."""
    root = tmp_path / "pdk"
    (root / "ihp-sg13g2" / OSDI_DIR).mkdir(parents=True)
    for d in ("ngspice/models", "klayout"):
        (root / "ihp-sg13g2" / "libs.tech" / d).symlink_to(KIT / "libs.tech" / d)
    for f in (KIT / OSDI_DIR).glob("*.osdi"):
        (root / "ihp-sg13g2" / OSDI_DIR / f.name).symlink_to(f)
    return root


def test_check_tools_passes_here():
    rc, lines = check()
    assert rc == 0, lines
    assert len(lines) == 5 and all(ln.startswith("check-tools: ok ") for ln in lines), lines
    for want in ("Python 3.11.", "IHP SG13G2 kit", "ngspice-45", "KLayout 0.30.", "Python 3.12."):
        assert sum(want in ln for ln in lines) == 1, (want, lines)


def test_no_kit():
    assert not Path("/tmp/nokit").exists()
    fails_naming({"PDK_ROOT": "/tmp/nokit"}, "IHP SG13G2 kit", "/tmp/nokit")


def test_osdi_object_missing(tmp_path):
    root = kit_copy(tmp_path)
    (root / "ihp-sg13g2" / OSDI_DIR / "psp103.osdi").unlink()
    fails_naming({"PDK_ROOT": str(root)}, "psp103.osdi")


def test_osdi_object_garbled(tmp_path):
    root = kit_copy(tmp_path)
    f = root / "ihp-sg13g2" / OSDI_DIR / "mosvar.osdi"
    data = f.read_bytes()[:300]
    f.unlink()
    f.write_bytes(data)
    fails_naming({"PDK_ROOT": str(root)}, "ngspice OSDI", "mosvar.osdi")


def test_drc_runner_missing(tmp_path):
    root = tmp_path / "pdk"
    tech = root / "ihp-sg13g2" / "libs.tech"
    (tech / "klayout" / "tech" / "drc").mkdir(parents=True)
    (tech / "ngspice").symlink_to(KIT / "libs.tech" / "ngspice")
    fails_naming({"PDK_ROOT": str(root)}, "klayout/tech/drc/run_drc.py")


def test_no_ngspice_on_path(tmp_path):
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    (bin_ / "python3.11").symlink_to(_real("python3.11"))
    for t in ("bash", "dirname", "mktemp", "grep", "head", "rm", "klayout"):
        (bin_ / t).symlink_to(shutil.which(t))
    fails_naming({"PATH": str(bin_)}, "ngspice 45", str(bin_))


@pytest.mark.parametrize("version", ["44", "46"])
def test_ngspice_other_version(tmp_path, version):
    """Just past on each side: the decks and OSDI objects are held for ngspice 45 only."""
    fails_naming({"PATH": fake(tmp_path, "ngspice", f"** ngspice-{version} : Circuit level simulation program")},
                 "ngspice 45", f"ngspice-{version}")


@pytest.mark.parametrize("version", ["0.29.11", "0.31.0"])
def test_klayout_other_version(tmp_path, version):
    fails_naming({"PATH": fake(tmp_path, "klayout", f"KLayout {version}")}, "KLayout 0.30", version)


def test_py_not_311():
    fails_naming({"PY": str(tools.find_python312())}, "Python 3.11", "Python 3.12")


def test_check_tools_python312_wrong():
    fails_naming({"OLTA_PY312": _real("python3.11")}, "Python 3.12 for klayout-pex", "Python 3.11")


def test_find_python312_here():
    py = tools.find_python312()
    out = subprocess.run([str(py), "--version"], capture_output=True, text=True).stdout
    assert out.startswith("Python 3.12."), out


@pytest.mark.parametrize("which", ["python3.11", "missing"])
def test_find_python312_refuses(which, monkeypatch):
    py = _real("python3.11") if which == "python3.11" else "/tmp/nokit/bin/python3.12"
    monkeypatch.setenv("OLTA_PY312", py)
    with pytest.raises(tools.Missing, match="Python 3.11" if which == "python3.11" else "does not run") as e:
        tools.find_python312()
    assert f"OLTA_PY312={py}" in str(e.value)


def test_pex_setup_uses_the_finder(tmp_path, monkeypatch):
    """pex.setup() takes its interpreter from find_python312 (no path of its own): a bad
    OLTA_PY312 stops it before any venv is made."""
    monkeypatch.setattr(pex, "kpex_exe", lambda: tmp_path / "kpex" / "bin" / "kpex")
    monkeypatch.setattr(pex, "KPEX_VENV", tmp_path / "kpex")
    monkeypatch.setenv("OLTA_PY312", "/tmp/nokit/bin/python3.12")
    with pytest.raises(tools.Missing, match="OLTA_PY312=/tmp/nokit"):
        pex.setup()
    assert not (tmp_path / "kpex").exists()
