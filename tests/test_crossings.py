"""Tests of the crossed-corner sweep's reading of a run and its verdict"""

import pathlib

import pytest

from sahel import crossings

CASES = pathlib.Path(__file__).parent / "cases"


def test_figures_read_by_name_with_the_last_value():
    figures = crossings.read_figures(CASES / "crossing_run_good.txt")
    assert figures["iup_ua"] == 27.6 and figures["idn_ua"] == 27.3
    assert figures["mismatch_max_pct"] == 0.74
    assert crossings.check_failures(figures) == []


@pytest.mark.parametrize("case", ["crossing_run_nan.txt", "crossing_run_empty.txt",
                                  "no_such_run.txt"])
def test_a_missing_empty_or_nan_run_fails(case):
    with pytest.raises(crossings.RunError):
        crossings.read_figures(CASES / case)


def test_a_zero_flag_and_a_failure_count_both_read_as_failures():
    figures = crossings.read_figures(CASES / "crossing_run_failed.txt")
    assert sorted(crossings.check_failures(figures)) == ["levels_ok = 0", "measure_failures = 2"]
    assert crossings.check_failures({"run_ok": 1, "wrong_ratios": 0, "fixed_case_misses": 1}) \
        == ["fixed_case_misses = 1"]
    assert crossings.check_failures({"fixed_case_misses": 0, "sim_complete": 0}) \
        == ["sim_complete = 0"]


def fake_result(tmp_path, bench, log, rows=(), exit_code=0):
    folder = tmp_path / bench
    run = folder / "build" / "signoff" / f"sahel.sim.{bench}" / "spec" / bench / "ss_temp_-20"
    run.mkdir(parents=True)
    (run / "run.log").write_text((CASES / log).read_text())
    return {"bench": bench, "folder": folder, "rows": list(rows), "exit": exit_code, "cpu_s": 1.0}


def test_a_missed_row_and_a_failed_check_both_stop_the_run(tmp_path):
    row = {"Row": "trip", "Worst": "12.5", "Unit": "mV", "Status": "missed"}
    result = crossings.judge(fake_result(tmp_path, "tb_vcomp", "crossing_run_good.txt", [row], 1))
    assert result["verdict"] == "row missed: trip (12.5 mV)"
    result = crossings.judge(fake_result(tmp_path, "tb_cp", "crossing_run_failed.txt"))
    assert "levels_ok = 0" in result["verdict"] and "measure_failures = 2" in result["verdict"]


def test_a_clean_run_works_and_a_bare_exit_does_not(tmp_path):
    assert crossings.judge(fake_result(tmp_path, "tb_cp", "crossing_run_good.txt"))["verdict"] \
        == "works"
    result = crossings.judge(fake_result(tmp_path, "tb_lf", "crossing_run_good.txt", exit_code=1))
    assert result["verdict"] == "signoff sim exit 1"


def test_two_run_logs_where_one_is_expected_fail(tmp_path):
    result = fake_result(tmp_path, "tb_cp", "crossing_run_good.txt")
    other = result["folder"] / "build" / "signoff" / "sahel.sim.tb_cp" / "spec" / "tb_cp" / "ff"
    other.mkdir(parents=True)
    (other / "run.log").write_text("x = 1\n")
    assert "2 run logs" in crossings.judge(result)["verdict"]


def test_every_case_moves_one_end_away_from_its_corner():
    for case, (corner, at) in crossings.CASES.items():
        own = crossings.CORNER_OWN[corner]
        changed = {key for key in own if at[key] != own[key]}
        assert (changed == set()) == (case == corner), case
    assert crossings.CASES["ff_hot"][1]["vdd"] == 0.665
    assert crossings.CASES["ss_passives_low"][1]["cap_scale"] == 0.8


def test_a_deck_that_names_its_passives_takes_them_from_signoff():
    corner, at, rerun = crossings.plan("tb_vcomp", "ss_passives_low")
    assert (corner, rerun) == ("ss", False)
    assert at == {"temp": 105, "vdd": 0.665, "res_scale": 0.8, "cap_scale": 0.8}


def test_a_deck_whose_passives_lie_in_its_cells_reruns_its_own_deck():
    corner, at, rerun = crossings.plan("tb_lf", "ff_passives_high")
    assert (corner, rerun) == ("ff", True) and at == {"temp": -20, "vdd": 0.735}
    # tb_ldo names res_scale but not cap_scale
    assert crossings.plan("tb_ldo", "ss_passives_low")[2] is True
    # the temperature cases never rerun, and the lock window keeps its code
    assert crossings.plan("tb_lf", "ss_cold")[1:] == ({"temp": -20, "vdd": 0.665}, False)
    assert crossings.plan("tb_lockwin", "ff_hot")[1]["code"] == 2


def test_params_set_anew_on_every_line_and_a_missing_one_fails():
    deck = ".title x\n.param vdd=0.665\n.param res_scale=1.2\n.param cap_scale=1.2\n" \
           ".control\n.param res_scale=1.2\n.endc\n"
    text = crossings.set_params(deck, {"res_scale": 0.8, "cap_scale": 0.8})
    assert text.count(".param res_scale=0.8") == 2 and ".param cap_scale=0.8" in text
    assert ".param vdd=0.665" in text and "1.2" not in text
    with pytest.raises(crossings.RunError, match="wire_scale"):
        crossings.set_params(deck, {"wire_scale": 2})


def test_a_rerun_of_the_own_deck_takes_the_new_passives(tmp_path):
    own_folder = tmp_path / "own"
    own_folder.mkdir()
    (own_folder / "run.sp").write_text(
        "* own deck of a corner, with its passives at +20%\n"
        ".param res_scale=1.2\n.param cap_scale=1.2\n"
        "V1 a 0 1\nR1 a 0 {1k*res_scale}\n"
        ".control\nset num_threads=1\nop\nlet i = -1e6 * v1#branch\n"
        "echo \"i_ua = $&i\"\n.endc\n.end\n")
    (own_folder / "run.log").write_text("i_ua = 833.333\n")
    # signoff's spice folder with its .spiceinit lies beside the spec folder
    spice = tmp_path / "sahel.sim.tb_lf" / "spice"
    spice.mkdir(parents=True)
    (spice / ".spiceinit").write_text("set ngbehavior=hsa\n")
    run = tmp_path / "sahel.sim.tb_lf" / "spec" / "tb_lf" / "ss"
    run.parent.mkdir(parents=True)
    own_folder.rename(run)
    own = {"bench": "tb_lf", "corner": "ss", "log": run / "run.log"}
    result = crossings.rerun_own_deck(own, "tb_lf", "ss_passives_low", tmp_path / "work")
    result = crossings.judge(result)
    # 1 V across 1 kOhm x 0.8 is 1250 uA; the own deck's 1.2 would give 833 uA
    assert result["figures"]["i_ua"] == pytest.approx(1250.0, rel=1e-6)
    assert result["verdict"] == "works" and result["corner"] == "ss"


def test_a_rerun_without_signoff_spice_folder_fails(tmp_path):
    run = tmp_path / "sahel.sim.tb_lf" / "spec" / "tb_lf" / "ss"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* deck\n.param res_scale=1.2\n.param cap_scale=1.2\n.end\n")
    (run / "run.log").write_text("x = 1\n")
    own = {"bench": "tb_lf", "corner": "ss", "log": run / "run.log"}
    with pytest.raises(crossings.RunError, match="spiceinit"):
        crossings.rerun_own_deck(own, "tb_lf", "ss_passives_low", tmp_path / "work")


def test_finished_runs_are_taken_over_from_the_printed_log(tmp_path):
    for name, log in (("tb_cp-ss", "crossing_run_good.txt"), ("tb_lf-ss_cold", "crossing_run_failed.txt")):
        bench = name.split("-")[0]
        run = tmp_path / name / "build" / "signoff" / f"sahel.sim.{bench}" / "spec" / bench / "c"
        run.mkdir(parents=True)
        (run / "run.log").write_text((CASES / log).read_text())
    log = tmp_path / "sweep.txt"
    log.write_text("crossings: 2 runs\n"
                   "  tb_cp-ss: exit 0, 0 rows, 82 CPU-s, 269 s; no rows\n"
                   "  tb_lf-ss_cold: exit 1, 0 rows, 417 CPU-s, 500 s; no rows\n"
                   "  tb_lf-ss_passives_low: own deck rerun, exit 0, 3 CPU-s\n")
    runs = crossings.finished_runs(log, tmp_path)
    assert sorted(runs) == [("tb_cp", "ss"), ("tb_lf", "ss_cold"), ("tb_lf", "ss_passives_low")]
    # the rerun's folder holds no log, so it cannot count as working
    assert runs[("tb_lf", "ss_passives_low")]["verdict"].startswith("no log")
    assert runs[("tb_cp", "ss")]["verdict"] == "works" and runs[("tb_cp", "ss")]["cpu_s"] == 82.0
    assert "levels_ok = 0" in runs[("tb_lf", "ss_cold")]["verdict"]


def test_the_own_check_holds_a_rerun_to_the_rows_of_its_bench():
    rows = [{"name": "lock_window", "figure": "tb_lockwin.window_error_pct", "max": 25},
            {"name": "lock_window_cases", "figure": "tb_lockwin.fixed_case_misses", "max": 0},
            {"name": "floor", "figure": "tb_lockwin.window_ps", "min": 70},
            {"name": "other", "figure": "tb_vcomp.threshold_error_mv", "max": 10},
            {"name": "loose", "figure": "tb_lockwin.window_error_pct", "max": 5, "stretch": True}]
    assert crossings.own_row_check("tb_lockwin", {"window_error_pct": 24.9,
                                                  "fixed_case_misses": 0, "window_ps": 80},
                                   rows) == []
    missed = crossings.own_row_check("tb_lockwin", {"window_error_pct": 25.1,
                                                    "window_ps": 60}, rows)
    assert missed == ["row missed (own check): lock_window 25.1",
                      "row missed (own check): lock_window_cases has no fixed_case_misses",
                      "row missed (own check): floor 60"]


def test_the_real_rows_of_the_lock_window_bench_are_found():
    names = [row["name"] for row in crossings.wires2x.spec_rows(
        crossings.ROOT / crossings.wires2x.CONFIG) if row["figure"].startswith("tb_lockwin.")]
    assert "lock_window" in names and "lock_window_cases" in names
