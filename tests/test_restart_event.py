"""The restart bench's event time (benches/restart.sp): its own .param/.csparam lines for
t_event, run by ngspice with each row's parameters; known answers for every case."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

DECK = ROOT / "benches" / "restart.sp"
DEFAULTS = ".param vdd=1.8\n"


def event_lines():
    """The deck's parameter lines (defaults and the event arithmetic), nothing else."""
    keep = []
    for line in DECK.read_text().splitlines():
        if re.match(r"\.(cs)?param ", line):
            keep.append(line)
    assert any(ln.startswith(".csparam t_event") for ln in keep), "no t_event in restart.sp"
    return keep


def t_event(work, **params):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not installed"
    over = "".join(f".param {k}={v}\n" for k, v in params.items())
    lines = event_lines()
    # the row's values replace the deck's defaults, as signoff's --at does
    body = []
    for ln in lines:
        for k in params:
            ln = re.sub(rf"(\s){k}=\S+", r"\1", ln) if ln.startswith(".param ") else ln
        body.append(ln)
    deck = ("* event\n" + DEFAULTS + over + "\n".join(body)
            + "\nv1 1 0 1\nr1 1 0 1k\n.control\nop\necho \"$&t_event\" > event.txt\n.endc\n.end\n")
    Path(work, "d.cir").write_text(deck)
    Path(work, ".spiceinit").write_text("set num_threads=1\n")
    p = subprocess.run([exe, "-b", "d.cir"], cwd=work, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stdout + p.stderr
    return float(Path(work, "event.txt").read_text().strip())


def test_en_start_default(work):
    # en low from 2 us, back high at 42 us
    assert t_event(work) == pytest.approx(42e-6, rel=1e-9)


def test_dip(work):
    # rail down from 10 us (1 us edge), held 20 us, back up over 1 us: back at 32 us
    assert t_event(work, dip_t="10u", dip_v=0, dip_w="20u", en_t=1, en_t2=2) == \
        pytest.approx(32e-6, rel=1e-9)


def test_short_dip(work):
    assert t_event(work, dip_t="10u", dip_v=0.6, dip_w="2u", en_t=1, en_t2=2) == \
        pytest.approx(14e-6, rel=1e-9)


def test_dip_after_en_rises(work):
    # en low in the operating point, high at 5 us; the dip's end (32 us) is the later event
    assert t_event(work, en0=0, en_t="5u", en_t2=2, dip_t="10u", dip_v=1.2, dip_w="20u") == \
        pytest.approx(32e-6, rel=1e-9)


def test_en_rises_after_dip(work):
    # both orders: en rising at 50 us comes after the dip's end at 32 us
    assert t_event(work, en0=0, en_t="50u", en_t2=2, dip_t="10u", dip_w="20u") == \
        pytest.approx(50e-6, rel=1e-9)


def test_ramp(work):
    assert t_event(work, ramp_v0=0, sup_tr="1m", en_t=1, en_t2=2) == pytest.approx(1e-3, rel=1e-9)


def test_no_event_is_zero(work):
    # nothing happens: t_event 0, which the post refuses (tests/test_post_startup.py)
    assert t_event(work, en_t=1, en_t2=2) == 0
