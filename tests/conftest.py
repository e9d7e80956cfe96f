"""Shared helpers for the redbiq tests. Input decks and canned files live in tests/cases/."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def run_module(module, args, cwd=None, env=None):
    """Run `python3 -m module args`; returns the CompletedProcess."""
    e = dict(os.environ)
    e["PYTHONPATH"] = str(ROOT) + os.pathsep + e.get("PYTHONPATH", "")
    e.pop("SIGNOFF_DIR", None)
    if env:
        e.update(env)
    return subprocess.run([sys.executable, "-m", module, *args], cwd=cwd or ROOT, env=e,
                          capture_output=True, text=True, timeout=600)


def figures(stdout):
    """{name: float} from `name = number` lines; any other stdout line fails the test."""
    out = {}
    for line in stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        assert m, f"unparsed output line: {line!r}"
        out[m.group(1)] = float(m.group(2))
    return out


def post(kind, folder, *args):
    return run_module("redbiq.post", [kind, "--dir", str(folder), *args])


def post_ok(kind, folder, *args):
    p = post(kind, folder, *args)
    assert p.returncode == 0, p.stderr
    return figures(p.stdout)


def post_fails(kind, folder, *args, match=None):
    p = post(kind, folder, *args)
    assert p.returncode != 0, f"expected a failure, got: {p.stdout}"
    assert p.stdout.strip() == "", f"figures printed on failure: {p.stdout}"
    assert "error" in p.stderr
    if match:
        assert re.search(match, p.stderr), p.stderr
    return p


def ngspice(deck, cwd, params=""):
    """Run a deck from tests/cases in `cwd` (with optional .param text put after its title
    line). ngspice missing or failing fails the test."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not installed"
    text = (CASES / deck).read_text()
    title, rest = text.split("\n", 1)
    Path(cwd, "deck.cir").write_text(title + "\n" + params + rest)
    Path(cwd, ".spiceinit").write_text("set num_threads=1\n")
    p = subprocess.run([exe, "-b", "deck.cir"], cwd=cwd, capture_output=True, text=True,
                       timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout + p.stderr


@pytest.fixture
def work(tmp_path):
    return tmp_path
