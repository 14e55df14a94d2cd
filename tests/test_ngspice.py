import os

import pytest

from vetsar import ngspice


@pytest.mark.parametrize("asked, cores, expected", [("4", {0, 1}, 2), ("1", {0, 1, 2}, 1), ("3", set(range(8)), 3)])
def test_workers_follow_the_affinity(monkeypatch, asked, cores, expected):
    monkeypatch.setenv("VETSAR_JOBS", asked)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: cores)
    assert ngspice.workers() == expected


def test_workers_default_is_capped_too(monkeypatch):
    monkeypatch.delenv("VETSAR_JOBS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {5})
    assert ngspice.workers() == 1
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    assert ngspice.workers() == 4


@pytest.mark.parametrize("asked", ["two", "0", "-1", "2.5"])
def test_workers_refuse_a_garbled_count(monkeypatch, asked):
    monkeypatch.setenv("VETSAR_JOBS", asked)
    with pytest.raises(ngspice.SimulationError):
        ngspice.workers()


def test_transient_cost_reads_both_counts():
    log = "Initial Transient Solution\n\nTransient iterations = 9120\nTransient timepoints = 2204\n"
    assert ngspice.transient_cost(log) == (2204, 9120)


@pytest.mark.parametrize("log", ["Transient iterations = 9120\n", "Transient timepoints = x\nTransient iterations = 3\n",
                                 "Transient timepoints = 1\nTransient timepoints = 2\nTransient iterations = 3\n", ""])
def test_transient_cost_missing_or_garbled_fails(log):
    with pytest.raises(ngspice.SimulationError):
        ngspice.transient_cost(log)
