from pathlib import Path

import pytest

from citadel_flash import cost

CASES = Path(__file__).parent / "cases" / "cost"
STUDIES = Path(__file__).resolve().parents[1] / "studies"


def case(name):
    return (CASES / name).read_text()


# accounting

def test_accounting_of_a_real_run():
    figures = cost.parse_accounting(case("acct_mirror.txt"))
    assert figures["transient_iterations"] == 898
    assert figures["transient_s"] == pytest.approx(0.0322435)
    assert figures["total_iterations"] == 905
    assert figures["analysis_s"] == pytest.approx(0.033512)


def test_cost_per_iteration_by_hand():
    figures = cost.parse_accounting(case("acct_mirror.txt"))
    summary = cost.summarise(figures, "tran", rows=429)
    # 0.0322435 s over 898 iterations is 35.906 us; over 429 time points 75.16 us, 2.093 iterations each
    assert summary["iteration_ms"] == pytest.approx(0.035906, abs=1e-5)
    assert summary["point_ms"] == pytest.approx(0.07516, abs=1e-4)
    assert summary["iterations_per_point"] == pytest.approx(2.0932, abs=1e-3)
    # setup is loading and expansion, parsing being part of the latter: 8.96941 + 0.0769528
    assert summary["setup_s"] == pytest.approx(9.04636, abs=1e-5)


def test_truncated_accounting_fails():
    with pytest.raises(cost.CostError, match=r"no line for transient_s"):
        cost.parse_accounting(case("acct_truncated.txt"))


def test_garbled_number_fails():
    with pytest.raises(cost.CostError, match=r"no line for transient_iterations|not a number"):
        cost.parse_accounting(case("acct_garbled.txt"))


def test_zero_iterations_fails():
    with pytest.raises(cost.CostError, match=r"no transient iterations"):
        cost.parse_accounting(case("acct_no_iterations.txt"))


def test_two_analyses_are_refused():
    text = case("acct_mirror.txt")
    with pytest.raises(cost.CostError, match=r"one analysis expected"):
        cost.parse_accounting(text + text)


@pytest.mark.parametrize("value", ["nan", "inf", "-1"])
def test_figures_that_are_not_finite_or_below_zero_fail(value):
    text = case("acct_mirror.txt").replace("Transient analysis time = 0.0322435", f"Transient analysis time = {value}")
    with pytest.raises(cost.CostError, match=r"not a finite figure"):
        cost.parse_accounting(text)


def test_one_transient_point_passes_and_none_fails():
    text = case("acct_mirror.txt")
    assert cost.parse_accounting(text.replace("Transient timepoints = 429", "Transient timepoints = 1"))
    with pytest.raises(cost.CostError, match=r"no transient time points"):
        cost.parse_accounting(text.replace("Transient timepoints = 429", "Transient timepoints = 0"))


def test_unknown_analysis_is_refused():
    with pytest.raises(cost.CostError, match=r"analysis 'ac'"):
        cost.parse_accounting(case("acct_mirror.txt"), "ac")


def test_dc_sweep_under_hsa():
    text = case("out_array_dc.txt")
    figures = cost.parse_accounting(text, "dc")
    rows = cost.data_rows(text)
    summary = cost.summarise(figures, "dc", rows)
    assert rows == 181
    assert cost.gmin_notes(text) == 177
    # 47.4126 s over 181 points is 261.95 ms; 40128 iterations are 1.1815 ms each and 221.70 a point
    assert summary["point_ms"] == pytest.approx(261.95, abs=0.01)
    assert summary["iteration_ms"] == pytest.approx(1.1815, abs=1e-4)
    assert summary["iterations_per_point"] == pytest.approx(221.70, abs=0.01)
    # loading and expansion, 0.470368 + 0.883755
    assert summary["setup_s"] == pytest.approx(1.354123, abs=1e-6)


@pytest.mark.parametrize("name, analysis", [
    ("acct_mirror.txt", "tran"),
    ("out_comparator_01.txt", "tran"),
    ("out_array_dc.txt", "dc"),
    ("out_array_ramp.txt", "tran"),
])
def test_setup_and_analysis_make_up_the_elapsed_time(name, analysis):
    figures = cost.parse_accounting(case(name), analysis)
    summary = cost.summarise(figures, analysis, rows=1)
    # e.g. the sweep: 0.470368 + 0.883755 + 47.4126 = 48.7667 against 48.771 elapsed; with parsing
    # (0.273559) counted twice the sum would overshoot by more than the 3 ms rounding of the elapsed time
    assert summary["setup_s"] + summary["analysis_s"] == pytest.approx(figures["elapsed_s"], abs=0.01)
    assert summary["setup_s"] + figures["parsing_s"] + summary["analysis_s"] > figures["elapsed_s"] + 0.01


def test_quasi_static_ramp():
    text = case("out_array_ramp.txt")
    summary = cost.summarise(cost.parse_accounting(text), "tran", cost.data_rows(text))
    # only the operating point at vd = 0 steps gmin; 188 rows saved from 50 us on, of 210 time points
    assert cost.gmin_notes(text) == 1
    assert summary["rows"] == 188
    assert summary["points"] == 210
    # 0.740125 s over 210 points is 3.5244 ms; 628 iterations are 1.1785 ms each and 2.990 a point
    assert summary["point_ms"] == pytest.approx(3.5244, abs=1e-4)
    assert summary["iteration_ms"] == pytest.approx(1.1785, abs=1e-4)
    assert summary["iterations_per_point"] == pytest.approx(2.9905, abs=1e-4)
    # the total of 0.957286 s holds the operating point as well
    assert summary["analysis_s"] == pytest.approx(0.957286)


def test_comparator_transient_has_no_gmin_steps():
    text = case("out_comparator_01.txt")
    assert cost.gmin_notes(text) == 0
    assert cost.data_rows(text) == 249
    assert cost.parse_accounting(text)["transient_iterations"] == 806


def test_dc_output_is_not_read_as_a_transient():
    with pytest.raises(cost.CostError, match=r"no transient iterations"):
        cost.parse_accounting(case("out_array_dc.txt"))


def test_transient_output_is_not_read_as_a_dc_sweep():
    with pytest.raises(cost.CostError, match=r"transient time points in a DC deck"):
        cost.parse_accounting(case("out_array_ramp.txt"), "dc")


def test_dc_sweep_without_iterations_fails():
    text = case("out_array_dc.txt").replace("Total iterations = 40128", "Total iterations = 0")
    with pytest.raises(cost.CostError, match=r"shows no iterations"):
        cost.parse_accounting(text, "dc")


@pytest.mark.parametrize("rows, message", [
    ("0", r"'0' data rows"),
    ("18x1", r"'18x1' data rows"),
    ("-3", r"'-3' data rows"),
])
def test_unreadable_row_counts_fail(rows, message):
    text = case("out_array_dc.txt").replace("No. of Data Rows : 181", f"No. of Data Rows : {rows}")
    with pytest.raises(cost.CostError, match=message):
        cost.data_rows(text)


def test_one_row_is_a_count():
    assert cost.data_rows("No. of Data Rows : 1\n") == 1


def test_missing_or_repeated_row_lines_fail():
    text = case("out_array_dc.txt")
    with pytest.raises(cost.CostError, match=r"0 'No. of Data Rows' lines"):
        cost.data_rows(text.replace("No. of Data Rows", "No. of rows"))
    with pytest.raises(cost.CostError, match=r"2 'No. of Data Rows' lines"):
        cost.data_rows(text + text)


def test_device_count_leaves_out_parasitics():
    netlist = "X0 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5\nX1 a b c sky130_fd_pr__res_high_po_0p35 l=3\nCw0 a b 1f\n"
    assert cost.count_devices(netlist) == 2


def test_netlist_without_devices_fails():
    with pytest.raises(cost.CostError, match=r"no sky130 transistor or resistor"):
        cost.count_devices("Cw0 a b 1f\n")


# decks

VALUES = {"PDK_ROOT": "/opt/pdk", "COMPARATOR": "/netlists/comparator.spice",
          "ARRAY": "/netlists/interp_array.spice", "LADDER": "/netlists/ladder.spice"}


def test_comparator_template_expands_to_23_instances():
    deck = cost.expand((STUDIES / "cost_comparator.spice").read_text(), VALUES, 23)
    instances = [line for line in deck.splitlines() if line.startswith("XDUT")]
    assert len(instances) == 23
    assert instances[0].startswith("XDUT1 ") and instances[0].split()[8:10] == ["OUTP1", "OUTN1"]
    assert instances[-1].startswith("XDUT23 ") and instances[-1].endswith("OUTN23 VDD 0 comparator")
    assert deck.splitlines()[0].endswith("times 23, clocked at 500 MHz, accounting on")
    assert ".include /netlists/comparator.spice" in deck
    assert ".tran 20p 4n 0 20p" in deck
    assert "@" not in deck


def test_one_instance_is_the_least():
    template = (STUDIES / "cost_comparator.spice").read_text()
    deck = cost.expand(template, VALUES, 1)
    assert [line.split()[0] for line in deck.splitlines() if line.startswith("XDUT")] == ["XDUT1"]
    with pytest.raises(cost.CostError, match=r"0 instances"):
        cost.expand(template, VALUES, 0)


def test_template_without_an_instance_line_fails():
    with pytest.raises(cost.CostError, match=r"no @INDEX@ line"):
        cost.expand("* title\n.end\n", VALUES, 3)


def test_instance_line_without_a_count_fails():
    with pytest.raises(cost.CostError, match=r"no instance count"):
        cost.expand("* title\nX@INDEX@ a b cell\n.end\n", VALUES)


def test_placeholder_without_a_value_fails():
    with pytest.raises(cost.CostError, match=r"@NETLIST@ has no value"):
        cost.expand("* title\n.include @NETLIST@\n.end\n", VALUES)


@pytest.mark.parametrize("name", ["cost_array_dc.spice", "cost_array_ramp.spice"])
def test_array_decks_fill_every_placeholder(name):
    deck = cost.expand((STUDIES / name).read_text(), VALUES)
    assert ".include /netlists/interp_array.spice" in deck and ".include /netlists/ladder.spice" in deck
    assert "@" not in deck


def test_ramp_moves_5_mv_a_step():
    deck = cost.expand((STUDIES / "cost_array_ramp.spice").read_text(), VALUES)
    assert "pwl(0 0 50u -0.45 1.05m 0.45)" in deck
    tran = next(line.split() for line in deck.splitlines() if line.startswith(".tran"))
    # 0.9 V in 1 ms is 0.9 mV/us, so 5.5556 us moves the input by 5.0000 mV; saved from 50 us
    assert cost.spice_number(tran[4]) * 0.9 / 1e-3 == pytest.approx(5e-3, rel=1e-4)
    assert cost.spice_number(tran[3]) == pytest.approx(50e-6)


def test_dc_deck_sweeps_181_points():
    deck = cost.expand((STUDIES / "cost_array_dc.spice").read_text(), VALUES)
    # (0.45 - -0.45) / 0.005 + 1
    assert cost.sweep_points(deck) == 181


@pytest.mark.parametrize("text, value", [("5m", 5e-3), ("-0.45", -0.45), ("1MEG", 1e6), ("20p", 2e-11), ("1e-3", 1e-3)])
def test_spice_numbers(text, value):
    assert cost.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(cost.CostError, match=r"'5x' is not a SPICE number"):
        cost.spice_number("5x")


def test_single_point_sweep_is_the_least():
    assert cost.sweep_points(".dc vd 0 0 5m\n") == 1
    with pytest.raises(cost.CostError, match=r"does not lead"):
        cost.sweep_points(".dc vd 0 -5m 5m\n")


@pytest.mark.parametrize("deck", [
    "* no sweep\n.end\n",
    ".dc vd 0 1 0.1\n.dc vd 0 1 0.2\n",
    ".dc vd 0 1 0.1 vcm 0 1 0.5\n",
])
def test_decks_without_one_plain_sweep_fail(deck):
    with pytest.raises(cost.CostError, match=r"exactly one .dc card"):
        cost.sweep_points(deck)


def test_zero_step_fails():
    with pytest.raises(cost.CostError, match=r"does not lead"):
        cost.sweep_points(".dc vd 0 1 0\n")


# runs, with stand-ins for ngspice and taskset

@pytest.fixture
def tools(tmp_path, monkeypatch):
    """A PATH with a taskset that logs its core and an ngspice that writes COST_CASE as its output."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "taskset").write_text('#!/bin/sh\necho "$2" >> cores.txt\nshift 2\nexec "$@"\n')
    (bin_folder / "ngspice").write_text('#!/bin/sh\ncat "$COST_CASE" > cost.out\nexit "${COST_EXIT:-0}"\n')
    for tool in bin_folder.iterdir():
        tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    return tmp_path


def test_run_writes_the_signoff_spiceinit(tools, monkeypatch):
    monkeypatch.setenv("COST_CASE", str(CASES / "out_comparator_01.txt"))
    output = cost.run("* deck\n.end\n", tools / "run", 5)
    assert output == case("out_comparator_01.txt")
    assert (tools / "run" / ".spiceinit").read_text().splitlines() == [
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
    assert (tools / "run" / "deck.spice").read_text() == "* deck\n.end\n"
    assert (tools / "run" / "cores.txt").read_text() == "5\n"


def test_failed_ngspice_run_fails(tools, monkeypatch):
    monkeypatch.setenv("COST_CASE", str(CASES / "out_comparator_01.txt"))
    monkeypatch.setenv("COST_EXIT", "1")
    with pytest.raises(cost.CostError, match=r"ngspice exited with 1"):
        cost.run("* deck\n.end\n", tools / "run", 4)


def test_stale_output_is_not_read(tools, monkeypatch):
    (tools / "bin" / "ngspice").write_text("#!/bin/sh\nexit 0\n")
    (tools / "run").mkdir()
    (tools / "run" / "cost.out").write_text(case("out_comparator_01.txt"))
    with pytest.raises(cost.CostError, match=r"wrote no"):
        cost.run("* deck\n.end\n", tools / "run", 4)


def test_hung_ngspice_run_fails(tools, monkeypatch):
    (tools / "bin" / "ngspice").write_text("#!/bin/sh\nexec sleep 5\n")
    monkeypatch.setattr(cost, "NGSPICE_TIMEOUT_S", 0.2)
    with pytest.raises(cost.CostError, match=r"ran past 0.2 s"):
        cost.run("* deck\n.end\n", tools / "run", 4)


@pytest.mark.parametrize("tool", ["ngspice", "taskset"])
def test_missing_tool_fails(tools, monkeypatch, tool):
    (tools / "bin" / tool).unlink()
    monkeypatch.setenv("PATH", str(tools / "bin"))
    with pytest.raises(cost.CostError, match=rf"{tool} is not on PATH"):
        cost.run("* deck\n.end\n", tools / "run", 4)


def test_dc_sweep_cut_short_fails(tools, monkeypatch):
    monkeypatch.setenv("COST_CASE", str(CASES / "out_array_dc.txt"))
    job = {"label": "sweep", "analysis": "dc", "deck": "* deck\n.end\n", "devices": 663,
           "expected_rows": 182, "workdir": tools / "sweep"}
    with pytest.raises(cost.CostError, match=r"181 data rows, the sweep has 182 points"):
        cost.measure(job, 4)


def test_jobs_run_on_the_given_cores_in_order(tools, monkeypatch):
    monkeypatch.setenv("COST_CASE", str(CASES / "out_array_ramp.txt"))
    jobs = [{"label": f"ramp {index}", "analysis": "tran", "deck": "* deck\n.end\n", "devices": 663,
             "workdir": tools / f"ramp_{index}"} for index in range(4)]
    results = cost.run_all(jobs, [4, 5])
    assert [item["label"] for item in results] == ["ramp 0", "ramp 1", "ramp 2", "ramp 3"]
    assert all(item["gmin"] == 1 for item in results)
    cores = [(tools / f"ramp_{index}" / "cores.txt").read_text().strip() for index in range(4)]
    assert set(cores) <= {"4", "5"}


def test_a_core_never_holds_two_runs_at_once():
    import threading
    import time

    busy = set()
    lock = threading.Lock()
    clashes = []

    def task(job, core):
        with lock:
            if core in busy:
                clashes.append((job, core))
            busy.add(core)
        # the first job is slow, so the later ones queue behind the free core
        time.sleep(0.05 if job == 0 else 0.005)
        with lock:
            busy.discard(core)
        return job, core

    results = cost.run_all(list(range(8)), [4, 5], task)
    assert [job for job, _ in results] == list(range(8))
    assert clashes == []


def test_table_has_one_line_a_run():
    summary = dict(label="ramp", devices=663, setup_s=1.05, analysis_s=0.96, iterations=628, points=210,
                   iteration_ms=1.1785, iterations_per_point=2.9905, point_ms=3.5244, gmin=1)
    lines = cost.table([summary, dict(summary, label="sweep")]).splitlines()
    assert len(lines) == 4
    assert lines[2] == "| ramp | 663 | 1.05 | 0.96 | 628 | 210 | 1.179 | 2.99 | 3.52 | 1 |"
    assert all(line.count("|") == 11 for line in lines)


# command line

def arguments(tmp_path, **changes):
    values = {"--pdk-root": "/opt/pdk", "--comparator": str(tmp_path / "comparator.spice"),
              "--array": str(tmp_path / "interp_array.spice"), "--ladder": str(tmp_path / "ladder.spice"),
              "--comparator-deck": str(STUDIES / "cost_comparator.spice"),
              "--dc-deck": str(STUDIES / "cost_array_dc.spice"), "--ramp-deck": str(STUDIES / "cost_array_ramp.spice"),
              "--workdir": str(tmp_path / "work"), "--cores": "4 5"}
    values.update(changes)
    argv = []
    for name, value in values.items():
        argv += [name, *value.split()]
    return argv


def test_missing_netlist_fails(tmp_path, capsys):
    assert cost.main(arguments(tmp_path)) == 1
    assert "comparator.spice" in capsys.readouterr().err


def test_core_named_twice_is_refused(tmp_path, capsys):
    assert cost.main(arguments(tmp_path, **{"--cores": "4 4"})) == 1
    assert "each core once" in capsys.readouterr().err


def test_flash_scale_must_be_measured(tmp_path, capsys):
    netlist = "X0 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5\n"
    for name in ("comparator", "interp_array", "ladder"):
        (tmp_path / f"{name}.spice").write_text(netlist)
    assert cost.main(arguments(tmp_path, **{"--counts": "1 5"})) == 1
    assert "--flash-scale 23" in capsys.readouterr().err


def test_whole_study_on_stand_ins(tools, monkeypatch, capsys):
    netlist = "X0 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5\nX1 a b c sky130_fd_pr__res_high_po_0p35 l=3\n"
    for name in ("comparator", "interp_array", "ladder"):
        (tools / f"{name}.spice").write_text(netlist)
    (tools / "bin" / "ngspice").write_text(
        "#!/bin/sh\n"
        f"if grep -q '^.dc' deck.spice; then cat {CASES}/out_array_dc.txt > cost.out\n"
        f"elif grep -q pwl deck.spice; then cat {CASES}/out_array_ramp.txt > cost.out\n"
        f"else cat {CASES}/out_comparator_01.txt > cost.out; fi\n")
    assert cost.main(arguments(tools, **{"--counts": "23 1"})) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" | ")[0:2] for line in lines[2:6]] == [
        ["| 1 comparator, tran 4 ns at 20 ps", "2"],
        ["| 23 comparators, tran 4 ns at 20 ps (flash_core scale)", "46"],
        ["| interp_array and ladder, dc sweep at 5 mV", "4"],
        ["| interp_array and ladder, ramp at 5 mV a step", "4"]]
    assert lines[6].startswith("wall s of all runs: ")
    assert sorted(path.name for path in (tools / "work").iterdir()) == [
        "array_dc", "array_ramp", "comparator_01", "comparator_23"]
    assert (tools / "work" / "comparator_23" / "deck.spice").read_text().count("\nXDUT") == 23
