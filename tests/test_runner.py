import shutil

import pytest

from epsilon_sheet import raw
from epsilon_sheet import runner as runner_module
from epsilon_sheet.runner import Deck, Runner, RunError

RC = """rc divider for the runner
.include {include}
v1 in 0 pwl(0 0 10p 1)
r1 in out {{rval}}
c1 out 0 10f
.control
set appendwrite
tran 1p 100p
write out.raw v(out)
alterparam rval=2k
reset
tran 1p 100p
write out.raw v(out)
.endc
.end
"""


def deck(tmp_path, value="1k", name="rc"):
    include = tmp_path / f"{name}.inc"
    include.write_text(f".param rval={value}\n")
    return Deck(name, RC.format(include=include), [include], 2)


def test_a_deck_runs_once_and_then_comes_from_the_cache(tmp_path):
    runner = Runner(tmp_path / "build", 2)
    first = runner.run([deck(tmp_path)])[0]
    assert not first.cached and first.peak_mb > 0
    plots = raw.read(first.raw)
    assert len(plots) == 2
    assert plots[0]["v(out)"][-1] > plots[1]["v(out)"][-1]
    again = runner.run([deck(tmp_path)])[0]
    assert again.cached and again.raw == first.raw


def test_the_hash_covers_included_files(tmp_path):
    one = deck(tmp_path, "1k", "first").digest()
    other = deck(tmp_path, "3k", "second").digest()
    assert one != other


def test_a_deck_under_the_root_runs_and_digests_alike_at_another_path(tmp_path):
    digests = []
    for place in ("one", "two/deeper"):
        root = tmp_path / place
        root.mkdir(parents=True)
        runner = Runner(root / "ep", 1, root=root)
        result = runner.run([deck(root)])[0]
        assert not result.cached
        assert str(root) not in (root / "ep" / "run" / "worker0" / "deck.sp").read_text()
        assert len(raw.read(result.raw)) == 2
        digests.append(result.digest)
    assert digests[0] == digests[1]


def test_a_deck_outside_the_root_keeps_its_path(tmp_path):
    inside, outside = tmp_path / "one", tmp_path / "two"
    inside.mkdir()
    outside.mkdir()
    runner = Runner(inside / "ep", 1, root=inside)
    assert runner.digest(deck(inside)) != runner.digest(deck(outside))
    assert str(outside) in runner.portable(deck(outside)).text


def test_an_ngspice_error_names_the_deck(tmp_path):
    runner = Runner(tmp_path / "build", 1)
    broken = Deck("broken/tt_025C_1v80/rise", "broken deck\nx1 a b nosuchcell\n.end\n", [], 1)
    with pytest.raises(RunError, match="broken/tt_025C_1v80/rise") as caught:
        runner.run([broken])
    assert "ngspice exited 1 on deck broken/tt_025C_1v80/rise" in str(caught.value)
    assert not list((tmp_path / "build" / "cache").glob("*.raw"))


def test_an_error_printed_under_exit_status_zero_fails(tmp_path):
    runner = Runner(tmp_path / "build", 1)
    text = ("half expression deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = v(a) +\n"
            "write out.raw v(a)\n.endc\n.end\n")
    with pytest.raises(RunError, match="ngspice reported an error on deck half/expression") as caught:
        runner.run([Deck("half/expression", text, [], 1)])
    assert "RHS" in str(caught.value)
    assert (tmp_path / "build" / "run" / "worker0" / "out.raw").exists()
    assert not list((tmp_path / "build" / "cache").glob("*.raw"))


# one line per alternative of the runner's error pattern, each matching no other
@pytest.mark.parametrize("line", [
    "Error on line 2 or its substitute",
    "binary raw file: error: short write",
    "ngspice stopped on a fatal signal",
    "run simulation(s) aborted",
    "doAnalyses: TRAN: Timestep too small",
    "Warning: singular matrix: check node a",
    "Could not find a valid modelname",
    "unknown subckt: x1 a b nosuchcell",
    "no such vector v(nothing)",
])
def test_every_kind_of_printed_error_fails(tmp_path, line):
    runner = Runner(tmp_path / "build", 1)
    text = f"printed error deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho {line}\nwrite out.raw v(a)\n.endc\n.end\n"
    with pytest.raises(RunError, match="ngspice reported an error on deck printed") as caught:
        runner.run([Deck("printed", text, [], 1)])
    assert line in str(caught.value)
    assert not list((tmp_path / "build" / "cache").glob("*.raw"))


def test_a_deck_that_writes_no_raw_file_fails(tmp_path):
    runner = Runner(tmp_path / "build", 1)
    silent = Deck("silent", "silent deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n", [], 1)
    with pytest.raises(RunError, match="no raw file"):
        runner.run([silent])


def test_the_pool_has_one_worker_per_core_this_process_may_use(tmp_path, monkeypatch):
    monkeypatch.setattr(runner_module.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(runner_module.os, "cpu_count", lambda: 8)
    assert Runner(tmp_path / "build").workers == 2


def test_a_copy_of_the_build_hits_the_cache_of_its_decks(tmp_path):
    def built_deck(build):
        include = build / "models" / "rc.inc"
        include.parent.mkdir(parents=True, exist_ok=True)
        include.write_text(".param rval=1k\n")
        return Deck("rc", RC.format(include=include.resolve()), [include], 2)

    first = Runner(tmp_path / "build", 1).run([built_deck(tmp_path / "build")])[0]
    assert not first.cached
    shutil.copytree(tmp_path / "build", tmp_path / "copy")
    again = Runner(tmp_path / "copy", 1).run([built_deck(tmp_path / "copy")])[0]
    assert again.cached and again.digest == first.digest
    other = Runner(tmp_path / "other", 1).run([built_deck(tmp_path / "copy")])[0]
    assert not other.cached and other.digest != first.digest
