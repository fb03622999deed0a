from pathlib import Path

import pytest

from bench.profile import ProfileError, profile, read_run, read_runs

DECK = """{title}
.lib "models.lib" tt
{includes}
{instances}
c0l n0_z 0 1e-15

.control
set num_threads=1
{control}
quit
.endc
.end
"""

TRANSIENTS = """tran 1e-12 2e-09 0 1e-12
write deck.raw v(n0_z)
tran 1e-12 4e-09 0 2e-12
set appendwrite
write deck.raw v(n0_z)"""

LOG = """Circuit: * mebus grid.0 transients
No. of Data Rows : 1147
binary raw file "deck.raw"
No. of Data Rows : 853
binary raw file "deck.raw"
ngspice-45 done
"""

RUSAGE = """Netlist loading time = 0.25
Netlist parsing time = 0.5
Transient timepoints = 900
Transient analysis time = 1.5
Netlist loading time = 0.75
Netlist parsing time = 0.5
Transient timepoints = 2000
Transient analysis time = 3.25
"""

TITLE = "* mebus grid.0 transients: sky130A tt (1.80 V, 25 C)"
CHAR_NETLIST = "../../netlists/sky130A/cell.spice"


def run_folder(root: Path, key: str = "a1", title: str = TITLE, log: str = LOG, times: str | None = "1.50 0.25 1.90\n",
               includes: tuple = (CHAR_NETLIST,), instances: int = 3, control: str = TRANSIENTS) -> Path:
    folder = root / "build" / "runs" / key
    folder.mkdir(parents=True)
    cells = "\n".join(f"x{index} n{index}_a n{index}_te_b n{index}_vdd 0 n{index}_vdd 0 n{index}_z cell\n"
                      f"v{index}vdd n{index}_vdd 0 1.8" for index in range(instances))
    include_lines = "\n".join(f'.include "{path}"' for path in includes)
    (folder / "deck.sp").write_text(DECK.format(title=title, includes=include_lines, instances=cells,
                                                control=control))
    if log is not None:
        (folder / "deck.log").write_text(log)
    if times is not None:
        (folder / "ngspice.time").write_text(times)
    return folder


def test_numbers_of_a_run_folder(tmp_path):
    run = read_run(run_folder(tmp_path), tmp_path)
    assert (run.phase, run.stage, run.transients, run.instances, run.time_points) == \
        ("grid", "characterisation", 2, 3, 2000)
    assert run.cpu_s == pytest.approx(1.75)
    assert run.wall_s == pytest.approx(1.9)
    assert run.load_s is None and run.analysis_s is None


def test_rusage_takes_the_last_report(tmp_path):
    run = read_run(run_folder(tmp_path, log=LOG + RUSAGE), tmp_path)
    assert run.load_s == pytest.approx(1.25)
    assert run.analysis_s == pytest.approx(3.25)
    assert run.transient_timepoints == 2000


def test_load_time_alone_from_an_operating_point(tmp_path):
    title = "* mebus leakage operating point: sky130A tt (1.80 V, 25 C), cell !A&!TE_B"
    log = "No. of Data Rows : 1\nNetlist loading time= 2.5\nNetlist parsing time= 0.25\nngspice-45 done\n"
    run = read_run(run_folder(tmp_path, title=title, log=log, instances=1, control="op\nwrite deck.raw all"), tmp_path)
    assert (run.phase, run.transients, run.time_points) == ("leakage", 0, 1)
    assert run.load_s == pytest.approx(2.75)
    assert run.analysis_s is None


def test_partial_rusage_fails(tmp_path):
    for index, line in enumerate(["Netlist loading time= 0.25", "Netlist parsing time= 0.25"]):
        folder = run_folder(tmp_path, key=f"r{index}", log=LOG + line + "\n")
        with pytest.raises(ProfileError, match="rusage"):
            read_run(folder, tmp_path)


def test_rerun_and_deck_number_are_stripped(tmp_path):
    title = "* mebus refine2-rerun1.13 transients: sky130A tt (1.80 V, 25 C)"
    assert read_run(run_folder(tmp_path, title=title), tmp_path).phase == "refine2"


@pytest.mark.parametrize("label, phase, stage", [("state-refine2.3", "state", "characterisation"),
                                                  ("state-grid.0", "state", "characterisation"),
                                                  ("check-state.4", "check-state", "check"),
                                                  ("history-early.1", "history-early", "check"),
                                                  ("history.0", "history", "check")])
def test_history_state_and_early_release_decks_have_their_phase(tmp_path, label, phase, stage):
    title = f"* mebus {label} transients: sky130A sleep (1.20 V, -40 C)"
    run = read_run(run_folder(tmp_path, title=title), tmp_path)
    assert (run.phase, run.stage) == (phase, stage)


def test_every_phase_has_a_place_in_the_run_order():
    from bench.profile import phase_order
    phases = ["dc", "leakage", "state", "grid", "refine1", "fill1", "disable1", "check-state", "heldout",
              "history", "history-early", "cpin_ac"]
    assert sorted(phases, key=phase_order) == phases


def test_an_unknown_state_label_fails(tmp_path):
    title = "* mebus state-middle.1 transients: sky130A sleep (1.20 V, -40 C)"
    with pytest.raises(ProfileError, match="unknown deck title"):
        read_run(run_folder(tmp_path, title=title), tmp_path)


def test_check_dc_is_told_by_its_netlist(tmp_path):
    title = "* mebus dc operating points: sky130A tt (1.80 V, 25 C)"
    log = "No. of Data Rows : 1\nngspice-45 done\n"
    control = "op\nwrite deck.raw all"
    char = read_run(run_folder(tmp_path, "a1", title, log, control=control), tmp_path)
    fresh = "../../check/netlists/sky130A/tt/cell.spice"
    check = read_run(run_folder(tmp_path, "a2", title, log, includes=(fresh,), control=control), tmp_path)
    assert (char.phase, char.stage, char.transients) == ("dc", "characterisation", 0)
    assert (check.phase, check.stage) == ("dc", "check")

    # a model section copied into the run folder is included beside the netlist
    both = read_run(run_folder(tmp_path, "a3", title, log, includes=("models.spice", fresh), control=control),
                    tmp_path)
    assert both.stage == "check"


def test_missing_log_fails(tmp_path):
    folder = run_folder(tmp_path, log=None)
    with pytest.raises(ProfileError, match=str(folder)):
        read_run(folder, tmp_path)


def test_missing_time_fails(tmp_path):
    folder = run_folder(tmp_path, times=None)
    with pytest.raises(ProfileError, match="ngspice.time"):
        read_run(folder, tmp_path)


def test_garbled_time_fails(tmp_path):
    for index, text in enumerate(["1.50 0.25\n", "1.50 x 1.90\n", "Command terminated by signal 9\n1.50 0.25 1.90\n",
                                  ""]):
        folder = run_folder(tmp_path, key=f"t{index}", times=text)
        with pytest.raises(ProfileError, match=str(folder)):
            read_run(folder, tmp_path)


def test_one_data_rows_line_for_two_transients_fails(tmp_path):
    log = "No. of Data Rows : 1147\nngspice-45 done\n"
    with pytest.raises(ProfileError, match="1 'No. of Data Rows' lines for 2 transients"):
        read_run(run_folder(tmp_path, log=log), tmp_path)


def test_log_without_done_line_fails(tmp_path):
    with pytest.raises(ProfileError, match="done"):
        read_run(run_folder(tmp_path, log=LOG.replace("ngspice-45 done", "")), tmp_path)


def test_unknown_title_fails(tmp_path):
    for index, title in enumerate(["* mebus probe2.7e-09 transients: sky130A tt", "* some other deck"]):
        with pytest.raises(ProfileError, match="unknown deck title"):
            read_run(run_folder(tmp_path, key=f"u{index}", title=title), tmp_path)


def test_maximum_instances_in_both_orders(tmp_path):
    for order in ((1, 3), (3, 1)):
        root = tmp_path / "".join(map(str, order))
        for key, count in zip(("a", "b"), order):
            run_folder(root, key=key, instances=count)
        result = profile(read_runs(root), make_cpu=7.0, make_wall=2.0)
        grid = result["phases"][0]
        assert (grid["instances_max"], grid["instances_mean"], grid["transients"]) == (3, 2.0, 4)
        assert result["outside_ngspice_cpu_s"] == pytest.approx(3.5)
