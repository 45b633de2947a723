# ---------------------------------------------------------------------------
# test_simulation.py : tests of the ngspice job runner and its cache
# ---------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from ersa.data import ErsaError
from ersa.simulation import DeckError, Job, cache_key, parse_measures, run_decks, run_one


# Resistor divider whose bottom resistor is set in an included file
DIVIDER = """* ERSA test deck: resistor divider
.include "{values}"
v1 in 0 1.8
r1 in mid 1k
r2 mid 0 {{rbottom}}
.tran 1n 10n
.measure tran vmid find v(mid) at=5n
{extra}
.end
"""


def divider_job(tmp_path: Path, extra: str = "", measures=("vmid",), name: str = "divider",
                values: Path | None = None) -> Job:
    values = values or tmp_path / "values.inc"
    return Job(name=name, deck=DIVIDER.format(values=values, extra=extra), measures=list(measures))


def write_values(tmp_path: Path, bottom: str) -> Path:
    path = tmp_path / "values.inc"
    path.write_text(f".param rbottom={bottom}\n")
    return path


def cache_entries(build: Path) -> list[Path]:
    return sorted((build / "cache").rglob("*.json"))


# ---------------------------------------------------------------------------
# Runs and cache
# ---------------------------------------------------------------------------

def test_run_then_cache_hit(tmp_path):
    write_values(tmp_path, "1k")
    build = tmp_path / "build"
    job = divider_job(tmp_path)

    first = run_one(job, str(build))
    assert first["cached"] is False
    assert first["values"] == {"vmid": pytest.approx(0.9, rel=1e-6)}
    assert len(cache_entries(build)) == 1

    second = run_one(job, str(build))
    assert second["cached"] is True
    assert second["values"] == first["values"]
    assert second["cpu"] == 0.0


def test_edited_include_misses_cache(tmp_path):
    write_values(tmp_path, "1k")
    build = tmp_path / "build"
    job = divider_job(tmp_path)
    before = cache_key(job)
    first = run_one(job, str(build))

    # same size, other contents
    write_values(tmp_path, "3k")
    assert cache_key(job) != before
    second = run_one(job, str(build))
    assert second["cached"] is False
    assert second["values"]["vmid"] == pytest.approx(1.35, rel=1e-6)
    assert first["values"]["vmid"] == pytest.approx(0.9, rel=1e-6)
    assert len(cache_entries(build)) == 2


def test_nested_include_is_keyed(tmp_path):
    inner = tmp_path / "inner.inc"
    inner.write_text(".param rbottom=1k\n")
    outer = tmp_path / "outer.inc"
    outer.write_text(f'.include "{inner}"\n')
    job = divider_job(tmp_path, values=outer)
    before = cache_key(job)
    inner.write_text(".param rbottom=2k\n")
    assert cache_key(job) != before


def test_missing_measurement_fails_without_cache_entry(tmp_path):
    write_values(tmp_path, "1k")
    build = tmp_path / "build"
    job = divider_job(tmp_path, extra=".measure tran vlate find v(mid) at=50n",
                      measures=("vmid", "vlate"))
    with pytest.raises(DeckError, match=r"divider: 1 measurement\(s\) missing \(vlate\)"):
        run_one(job, str(build))
    assert cache_entries(build) == []

    # the failed run's folder of this process is kept, with its one-thread .spiceinit
    folder = build / "runs" / f"{cache_key(job)[:16]}-{os.getpid()}"
    assert (folder / ".spiceinit").read_text() == "set num_threads=1\n"
    assert (folder / "deck.sp").read_text() == job.deck
    assert "vlate" in (folder / "deck.log").read_text()


def test_missing_include_fails(tmp_path):
    job = divider_job(tmp_path, values=tmp_path / "absent.inc")
    with pytest.raises(ErsaError, match="included file not found: .*absent.inc"):
        run_one(job, str(tmp_path / "build"))
    assert not (tmp_path / "build").exists()


def test_ngspice_error_fails(tmp_path):
    write_values(tmp_path, "1k")
    job = divider_job(tmp_path, extra="xbad mid 0 nokit_subcircuit")
    with pytest.raises(DeckError, match="divider"):
        run_one(job, str(tmp_path / "build"))
    assert cache_entries(tmp_path / "build") == []


def test_pool_returns_results_in_job_order(tmp_path):
    write_values(tmp_path, "1k")
    other = tmp_path / "other.inc"
    other.write_text(".param rbottom=3k\n")
    jobs = [divider_job(tmp_path, name="one"), divider_job(tmp_path, name="three", values=other)]
    results = run_decks(jobs, build=str(tmp_path / "build"), workers=2)
    assert results == [{"vmid": pytest.approx(0.9, rel=1e-6)}, {"vmid": pytest.approx(1.35, rel=1e-6)}]


def test_cache_key_follows_a_lib_line(pdk_root):
    library = pdk_root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    job = Job("lib", f'* lib line\n.lib "{library}" tt\n.end\n', [])
    assert len(cache_key(job)) == 64


def test_relative_include_is_refused(tmp_path):
    write_values(tmp_path, "1k")
    job = Job("relative", DIVIDER.format(values="values.inc", extra=""), ["vmid"])
    with pytest.raises(ErsaError, match="relative path"):
        run_one(job, str(tmp_path / "build"))


# ---------------------------------------------------------------------------
# Log parsing
# ---------------------------------------------------------------------------

def test_parse_measures_value_and_failed_lines():
    log = "\n".join([
        "  Measurements for Transient Analysis",
        "",
        "vmid                =  9.000000e-01",
        "d1_0                =  -1.022642e-11 targ=  2.210226e-10 trig=  2.107962e-10",
        "vlate               =  failed",
        "Total analysis time (seconds) = 0.000532789",
    ])
    values, failed = parse_measures(log)
    assert values == {"vmid": 0.9, "d1_0": -1.022642e-11}
    assert failed == {"vlate"}


def test_parse_measures_ngspice45_failed_line():
    log = "\n".join([
        "Error: measure  vlate  find(AT) : out of interval",
        " .measure tran vlate find v(mid) at=50n failed!",
        "vmid                =  9.000000e-01",
    ])
    values, failed = parse_measures(log)
    assert values == {"vmid": 0.9}
    assert failed == {"vlate"}


# ---------------------------------------------------------------------------
# Cache key by content
# ---------------------------------------------------------------------------

def test_same_deck_in_another_folder_hits_the_cache(tmp_path):
    build = tmp_path / "build"
    here, there = tmp_path / "here", tmp_path / "there"
    for folder in (here, there):
        folder.mkdir()
        write_values(folder, "1k")
    first = run_one(divider_job(here, values=here / "values.inc"), str(build))
    second = run_one(divider_job(there, values=there / "values.inc"), str(build))
    assert not first["cached"] and second["cached"]
    assert second["values"] == first["values"]


def test_include_loop_fails(tmp_path):
    first, second = tmp_path / "first.inc", tmp_path / "second.inc"
    first.write_text(f'.include "{second}"\n')
    second.write_text(f'.include "{first}"\n')
    with pytest.raises(ErsaError, match="include loop"):
        cache_key(divider_job(tmp_path, values=first))


# ---------------------------------------------------------------------------
# Order of the pool
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("works, order", [
    ([1.0, 5.0, 3.0], [1, 2, 0]),
    ([5.0, 1.0, 3.0], [0, 2, 1]),
    ([2.0, 2.0, 9.0], [2, 0, 1]),      # equal work keeps the given order
])
def test_pool_hands_out_the_largest_deck_first(monkeypatch, tmp_path, works, order):
    import ersa.simulation as simulation
    started = []

    def run_indexed(index, job, build, keep_going, bound):
        started.append(index)
        return index, {"values": {"name": job.name}, "cached": True, "seconds": 0.0, "cpu": 0.0, "retried": []}

    monkeypatch.setattr(simulation, "run_indexed", run_indexed)
    jobs = [Job(f"deck{index}", "* deck\n.end\n", [], {"work": work}) for index, work in enumerate(works)]
    results = run_decks(jobs, build=str(tmp_path), workers=1)
    assert started == order
    assert results == [{"name": f"deck{index}"} for index in range(len(works))]


# ---------------------------------------------------------------------------
# Messages of a failed deck
# ---------------------------------------------------------------------------

MODEL_BIN_LOG = """Note: No compatibility mode selected!
Circuit: * ersa table deck
Error on line 31 or its substitute:
  m.x0.xn.msky130_fd_pr__special_nfet_01v8 out0 in0 0 0 x0.xn:sky130_fd_pr__special_nfet_01v8__model l= 0.15 w= 1.0
could not find a valid modelname
    Simulation interrupted due to error!
Error: incomplete or empty netlist
"""


def test_failed_deck_names_ngspice_first_complaint(tmp_path):
    from ersa.simulation import checked
    job = Job("wide/A-Y/all/settle1-0", "* deck\n.end\n", ["d1_0"])
    with pytest.raises(DeckError, match=r"ngspice exited 1: could not find a valid modelname; see "):
        checked(job, 1, MODEL_BIN_LOG, tmp_path, [])
    with pytest.raises(DeckError, match=r"ngspice reported an error: Error: unknown subckt: x1 a b foo; see "):
        checked(job, 0, "Error: unknown subckt: x1 a b foo\n", tmp_path, [])


def test_failed_deck_without_a_complaint_keeps_the_short_message(tmp_path):
    from ersa.simulation import checked
    job = Job("quiet", "* deck\n.end\n", ["d1_0"])
    with pytest.raises(DeckError, match=r"^quiet: ngspice exited 3; see "):
        checked(job, 3, "Note: nothing to say\n", tmp_path, [])
