"""Shared set-up of the measurement tests: benches/ and model/ on the import path, and a stand-in
for the bench context (spice.Ctx) that carries only what a part reads."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
for sub in ("benches", "model"):
    p = os.path.join(ROOT, sub)
    if p not in sys.path:
        sys.path.insert(0, p)


class FakeCtx:
    """What a bench part reads of spice.Ctx, set by hand; path() as spice.Ctx.path."""

    def __init__(self, dir=None, vdd=1.8, corner="tt_025C_1v80", header=None, netlist=None,
                 root=ROOT, jobs=1):
        self.dir = str(dir) if dir is not None else None
        self.vdd = vdd
        self.corner = corner
        self.header = header or os.path.join(CASES, "spice", "header.spice")
        self.netlist = netlist or os.path.join(CASES, "spice", "cells.spice")
        self.root = root
        self.jobs = jobs
        self.temp = 25.0
        self.coil_q = 11.0
        self.process = "tt"

    def path(self, *parts):
        p = os.path.join(self.dir, *parts)
        os.makedirs(os.path.dirname(p), exist_ok=True)
        return p


@pytest.fixture
def ctx(tmp_path):
    return FakeCtx(dir=tmp_path)


def stub_runs(monkeypatch, module, answer):
    """Replace module.run_many (the deck runner, as the part imported it) by answer(jobs) -> the
    figures of each job, and record the jobs it was given."""
    seen = []

    def run_many(ctx, jobs):
        jobs = list(jobs)
        seen.append(jobs)
        return [answer(j) for j in jobs]
    monkeypatch.setattr(module, "run_many", run_many)
    return seen
