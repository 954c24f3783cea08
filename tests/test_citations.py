"""Reference documents are cited by title and section ("LNA Design, section IV step 2"),
never by file name or number: every tracked text file is scanned for either. This file
holds the patterns, so it is left out of the scan."""
import re
import subprocess
from pathlib import Path

from conftest import ROOT

SELF = Path(__file__).resolve().relative_to(ROOT).as_posix()
# the documents' index beside the repo (in CI too); optional: the fixed patterns below stand alone
INDEX = ROOT.parent / "shared" / "seeds" / "INDEX.md"
FIXED = (r"[0-9]{3}_[0-9a-f]{16}",       # numbered copy of a document
         r"seeds/",                        # a path into the documents' folder
         r"(?<![-\w])seeds? (steps?|0[0-9]{2}\b)",   # a document number or step after "seed"; not "--seed 7001"
         r"\bpaper step\b")
DOC_FILES = ("ee513-lecture19-tuned-lna-design-notes.txt", "lna-design-2g45-ism-paper.txt")


def index_files(index: Path = INDEX) -> list[str]:
    """The `file` column of the index's table, if the index is there."""
    if not index.is_file():
        return []
    rows = [ln.strip().strip("|").split("|") for ln in index.read_text().splitlines() if ln.startswith("|")]
    return [r[1].strip() for r in rows if len(r) > 1 and re.fullmatch(r"[\w.-]+\.\w+", r[1].strip())]


def pattern() -> re.Pattern:
    names = sorted(set(DOC_FILES) | set(index_files()))
    return re.compile("|".join(FIXED + tuple(map(re.escape, names))), re.I)


def scan_text(name: str, text: str, pat: re.Pattern) -> list[str]:
    return [f"{name}:{i}: {m.group(0)!r} in {ln.strip()[:100]}"
            for i, ln in enumerate(text.splitlines(), 1) for m in [pat.search(ln)] if m]


def scan_file(path: Path, name: str, pat: re.Pattern) -> list[str]:
    """Hits in one file; binary files (a NUL byte, or not UTF-8) are skipped."""
    data = path.read_bytes()
    try:
        text = data.decode()
    except UnicodeDecodeError:
        return []
    return [] if "\0" in text else scan_text(name, text, pat)


def tracked() -> list[str]:
    """Tracked files present in the work tree; a git failure raises and fails the test."""
    out = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    return [f for f in out.decode().split("\0") if f and f != SELF and (ROOT / f).is_file()]


def test_no_tracked_file_cites_a_document_by_file_name():
    files = tracked()
    assert files, "git ls-files listed nothing"
    pat = pattern()
    hits = [h for f in files for h in scan_file(ROOT / f, f, pat)]
    assert not hits, "cite documents by title and section, not by file:\n" + "\n".join(hits)


def test_planted_file_name_is_caught(tmp_path):
    src = (ROOT / "olta" / "sizing.py").read_text().splitlines()
    planted = src[:5] + ["# see lna-design-2g45-ism-paper.txt, section IV"] + src[5:]
    copy = tmp_path / "sizing.py"
    copy.write_text("\n".join(planted) + "\n")
    hits = scan_file(copy, "copy", pattern())
    assert len(hits) == 1 and hits[0].startswith("copy:6: "), hits


def test_seed_number_is_caught():
    number = "0" * 3         # a document's number, built here so no tracked line holds one
    assert scan_text("t", f"as in seed {number} steps 1-7", pattern())
    assert scan_text("t", "(seed step 4)", pattern())
    assert not scan_text("t", "olta mc --seed 7001, MC seeds 7001-7200", pattern())
    assert not scan_text("t", "as in LNA Design, section IV steps 1-7", pattern())
