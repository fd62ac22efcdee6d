import pytest

from benches import closed_loop

SOLVED = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xdut.phase_p                             0.43
xdut.xcore.xbias.coren                   0.31

"""
NO_POINT = "Warning: source stepping failed\nError: Transient op failed, timestep too small\n"


class Runner:
    """Stands in for ngspice: each call takes the next outcome and leaves its log as run.log."""

    def __init__(self, folder, outcomes):
        self.folder, self.outcomes, self.calls = folder, list(outcomes), []

    def __call__(self, deck, folder, environment):
        log, passes = self.outcomes.pop(0)
        self.calls.append(((folder / "start.spice").read_text(), (folder / "params.spice").read_text()))
        (folder / "run.log").write_text(log)
        if not passes:
            raise SystemExit(f"ngspice failed on {deck}:\n{log}")
        return log


def bench(tmp_path):
    made = object.__new__(closed_loop.Bench)
    made.folder, made.environment, made.held = tmp_path, {}, {"vctrl", "xdut.phase_p"}
    return made


def test_next_shunt_after_a_lost_seed(tmp_path, monkeypatch):
    runner = Runner(tmp_path, [(NO_POINT, False), (SOLVED, True), (SOLVED + "done\n", True)])
    monkeypatch.setattr(closed_loop.spice, "run", runner)
    bench(tmp_path).run_seeded(tmp_path / "fit.sp", {"fit_stop": 7e-9, "fit_step": 2e-12}, "fit_stop", "fit_step")
    assert "rshunt=1e+09" in runner.calls[0][0]
    assert "rshunt=1e+08" in runner.calls[1][0]
    # the run proper starts from the seed's point, held nodes left out, at the full stop
    assert runner.calls[2][0] == ".nodeset v(vdd)=0.7\n.nodeset v(xdut.xcore.xbias.coren)=0.31\n"
    assert "fit_stop=7e-09" in runner.calls[2][1] and "fit_stop=2e-12" in runner.calls[0][1]


def test_finer_step_after_a_transient_that_stops(tmp_path, monkeypatch):
    stopped = SOLVED + "doAnalyses: TRAN:  Timestep too small; time = 2.6e-10\n"
    runner = Runner(tmp_path, [(SOLVED, True), (stopped, False), (SOLVED + "done\n", True)])
    monkeypatch.setattr(closed_loop.spice, "run", runner)
    bench(tmp_path).run_seeded(tmp_path / "loop.sp", {"stop": 70e-9, "tmax": 2e-12}, "stop", "tmax")
    assert "tmax=2e-12" in runner.calls[1][1]
    assert "tmax=1e-12" in runner.calls[2][1]
    assert runner.calls[2][0] == runner.calls[1][0]


def test_a_run_that_stops_again_fails(tmp_path, monkeypatch):
    stopped = SOLVED + "doAnalyses: TRAN:  Timestep too small\n"
    runner = Runner(tmp_path, [(SOLVED, True), (stopped, False), (stopped, False)])
    monkeypatch.setattr(closed_loop.spice, "run", runner)
    with pytest.raises(SystemExit):
        bench(tmp_path).run_seeded(tmp_path / "loop.sp", {"stop": 70e-9, "tmax": 2e-12}, "stop", "tmax")
    # without a step parameter the first stop is final
    runner = Runner(tmp_path, [(SOLVED, True), (stopped, False)])
    monkeypatch.setattr(closed_loop.spice, "run", runner)
    with pytest.raises(SystemExit):
        bench(tmp_path).run_seeded(tmp_path / "fit.sp", {"fit_stop": 7e-9}, "fit_stop")


def test_every_shunt_lost_fails(tmp_path, monkeypatch):
    runner = Runner(tmp_path, [(NO_POINT, False)] * len(closed_loop.SEED_SHUNTS))
    monkeypatch.setattr(closed_loop.spice, "run", runner)
    with pytest.raises(SystemExit):
        bench(tmp_path).run_seeded(tmp_path / "fit.sp", {"fit_stop": 7e-9}, "fit_stop")
    assert len(runner.calls) == len(closed_loop.SEED_SHUNTS)
