import multiprocessing
import os
import sys
import time
import tomllib

import pytest

from dhape import shared_part

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import model  # noqa: E402

EXTRA = ["ser_latch", "ser_mux"]
HEADER = "* tt\n.include /kit/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n.param cfac=1.0\n.param cwire=1.5e-16\n"
CODES = {"zp": 41, "zn": 43, "w0": 1, "w1": 2, "w2": 1, "deemph": 5}


def bench_folder(base, bench="lane", corner="tt", cells=None, header=HEADER, extra=EXTRA):
    """A run folder base/spec/BENCH/CORNER with a header and a cells netlist of the part's cells and extra."""
    library = base / "cells"
    library.mkdir(parents=True, exist_ok=True)
    names = list(model.PART_CELLS) + list(extra)
    for name in names:
        path = library / f"{name}.sp"
        if not path.exists():
            path.write_text((cells or {}).get(name, f".subckt {name} a b\n.ends\n"))
    folder = base / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n"
                                        + "".join(f'.include "{library}/{name}.sp"\n' for name in names))
    return folder


def key_of(folder, vdd=0.7, cfac=1.0, cwire=0.15e-15):
    return model.part_key(str(folder), vdd, cfac, cwire)[0]


# KEY

def test_part_cells_are_the_model_benchs_cells():
    with open(os.path.join(ROOT, "signoff", "dhape.toml"), "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    assert model.PART_CELLS == benches["model"]["cell"]
    for bench in ("lane", "pe"):
        assert set(model.PART_CELLS) <= set(benches[bench]["cell"])


def test_key_follows_each_input(tmp_path):
    base = key_of(bench_folder(tmp_path / "a"))
    assert key_of(bench_folder(tmp_path / "b")) == base
    assert key_of(bench_folder(tmp_path / "c", header=HEADER.replace(".temp 25", ".temp 125"))) != base
    assert key_of(bench_folder(tmp_path / "d", cells={"drv_trim": ".subckt drv_trim a b\nR1 a b 1\n.ends\n"})) != base
    assert key_of(bench_folder(tmp_path / "e"), vdd=0.665) != base
    assert key_of(bench_folder(tmp_path / "f"), cfac=1.2) != base
    assert key_of(bench_folder(tmp_path / "g"), cwire=0.30e-15) != base


def test_key_ignores_cells_outside_the_part_and_header_comments(tmp_path):
    base = key_of(bench_folder(tmp_path / "a"))
    assert key_of(bench_folder(tmp_path / "b", bench="model", extra=[])) == base
    assert key_of(bench_folder(tmp_path / "c", cells={"ser_mux": ".subckt ser_mux a b\nR1 a b 1\n.ends\n"})) == base
    assert key_of(bench_folder(tmp_path / "d", header=HEADER.replace("* tt", "* tt cwire=1.5e-16"))) == base


def test_missing_cell_fails(tmp_path):
    folder = bench_folder(tmp_path)
    os.remove(tmp_path / "cells" / "pe_ff.sp")
    with pytest.raises(SystemExit, match="pe_ff"):
        key_of(folder)


def test_cell_left_out_of_the_netlist_fails(tmp_path):
    folder = bench_folder(tmp_path)
    lines = (folder / "cells.spice").read_text().splitlines(keepends=True)
    (folder / "cells.spice").write_text("".join(line for line in lines if "pad.sp" not in line))
    with pytest.raises(SystemExit, match="pad"):
        key_of(folder)


def test_missing_cells_netlist_fails(tmp_path):
    folder = bench_folder(tmp_path)
    os.remove(folder / "cells.spice")
    with pytest.raises(SystemExit, match="cells.spice"):
        key_of(folder)


def test_cells_come_in_the_order_asked(tmp_path):
    folder = bench_folder(tmp_path)
    paths = shared_part.cell_files(str(folder / "cells.spice"), ["ser_tgate", "drv_tap"])
    assert [os.path.basename(path) for path in paths] == ["ser_tgate.sp", "drv_tap.sp"]


# SCOPE

def test_shared_root_of_a_run_folder(tmp_path):
    folder = tmp_path / "build" / "signoff" / "dhape" / "spec" / "lane" / "ss_cwire_3e-16"
    assert shared_part.shared_root(str(folder)) == str(tmp_path / "build" / "signoff" / "dhape" / "spec" / "model_parts")


@pytest.mark.parametrize("folder", ["run/lane/tt", "run/spec/lane", "spec/tt", "run/spec/model_parts/key"])
def test_other_shapes_have_no_shared_root(tmp_path, folder):
    assert shared_part.shared_root(str(tmp_path / folder)) is None


# LOCK


def slow_part(folder, log, seconds):
    with open(log, "a") as handle:
        handle.write(f"{os.getpid()}\n")
    time.sleep(seconds)
    return {"codes": CODES, "maker": os.getpid()}


def ask(folder, log, queue):
    result, made = shared_part.obtain(folder, lambda place: slow_part(place, log, 1.0))
    queue.put((result, made))


def test_two_processes_make_the_part_once(tmp_path):
    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    log = tmp_path / "made.log"
    folder = str(tmp_path / "model_parts" / "key")
    workers = [context.Process(target=ask, args=(folder, str(log), queue)) for _ in range(2)]
    for worker in workers:
        worker.start()
    answers = [queue.get(timeout=60) for _ in workers]
    for worker in workers:
        worker.join(timeout=60)
        assert worker.exitcode == 0
    assert len(log.read_text().split()) == 1
    assert sorted(made for _, made in answers) == [False, True]
    assert answers[0][0] == answers[1][0]
    assert answers[0][0]["maker"] == int(log.read_text())


def test_failed_part_is_never_read(tmp_path):
    folder = str(tmp_path / "key")

    def failing(place):
        raise SystemExit("ngspice failed on stage.sp")

    with pytest.raises(SystemExit):
        shared_part.obtain(folder, failing)
    assert not os.path.exists(os.path.join(folder, shared_part.DONE))
    with pytest.raises(shared_part.PartFailed, match="stage.sp"):
        shared_part.obtain(folder, lambda place: {"codes": CODES})


def killed_maker(folder):
    def make(place):
        os._exit(3)
    shared_part.obtain(folder, make)


def test_part_of_a_killed_maker_is_made_again(tmp_path):
    folder = str(tmp_path / "key")
    worker = multiprocessing.get_context("fork").Process(target=killed_maker, args=(folder,))
    worker.start()
    worker.join(timeout=60)
    assert worker.exitcode == 3
    assert sorted(os.listdir(folder)) == [shared_part.LOCK]
    result, made = shared_part.obtain(folder, lambda place: {"codes": CODES})
    assert made and result == {"codes": CODES}


def test_unwritable_result_is_a_failure(tmp_path):
    folder = str(tmp_path / "key")
    with pytest.raises(TypeError):
        shared_part.obtain(folder, lambda place: {"codes": object()})
    assert os.path.exists(os.path.join(folder, shared_part.FAILED))
    assert not os.path.exists(os.path.join(folder, shared_part.DONE))


# BENCHES


def stand_in_run(calls):
    def run(folder, vdd, cfac, cwire, on_codes=None):
        calls.append(folder)
        assert (open(os.path.join(folder, "header.spice")).read()) == HEADER
        included = open(os.path.join(folder, "cells.spice")).read()
        assert "ser_mux" not in included and "ser_tgate" in included
        if on_codes is not None:
            on_codes(CODES["zp"], CODES["zn"])
        return {"codes": dict(CODES), "figures": {"eye_width_ui": 0.9, "cpu_real_stage_s": 150.0, "cpu_icarus_s": 20.0},
                "params": os.path.join(folder, "params.txt"), "steps": os.path.join(folder, "steps.txt"),
                "window": (1e-9, 2e-9)}
    return run


def test_second_bench_reads_the_part_and_hears_the_codes(tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(model, "run", stand_in_run(calls))
    lane = bench_folder(tmp_path)
    bench = bench_folder(tmp_path, bench="model", extra=[])
    made = model.part(str(lane), 0.7, 1.0, 0.15e-15)
    heard = []
    read = model.part(str(bench), 0.7, 1.0, 0.15e-15, on_codes=lambda zp, zn: heard.append((zp, zn)))
    assert len(calls) == 1
    assert heard == [(41, 43)]
    assert read["codes"] == made["codes"] and read["window"] == made["window"] == (1e-9, 2e-9)
    assert made["figures"]["cpu_real_stage_s"] == 150.0
    assert read["figures"] == {"eye_width_ui": 0.9}
    assert read["made_by"] == str(lane)
    shared = os.path.join(str(tmp_path), "spec", "model_parts", key_of(lane))
    assert os.path.realpath(bench / model.PART_FOLDER) == os.path.realpath(shared)
    out = capsys.readouterr().out
    assert f"model part: read from {shared}, made by the bench in {lane}" in out


def test_other_wire_load_makes_its_own_part(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(model, "run", stand_in_run(calls))
    model.part(str(bench_folder(tmp_path)), 0.7, 1.0, 0.15e-15)
    model.part(str(bench_folder(tmp_path, corner="tt_cwire_3e-16")), 0.7, 1.0, 0.30e-15)
    assert len(calls) == 2 and calls[0] != calls[1]


def test_folder_of_another_shape_makes_its_own(tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(model, "run", stand_in_run(calls))
    folder = bench_folder(tmp_path)
    other = tmp_path / "by_hand"
    os.rename(folder, other)
    result = model.part(str(other), 0.7, 1.0, 0.15e-15)
    assert calls == [str(other / model.PART_FOLDER)]
    assert result["figures"]["cpu_real_stage_s"] == 150.0
    assert "not a sign-off run folder" in capsys.readouterr().out
    assert not os.path.exists(tmp_path / "spec" / "model_parts")


def test_failed_shared_part_is_made_again_here(tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(model, "run", stand_in_run(calls))
    lane = bench_folder(tmp_path)
    shared = tmp_path / "spec" / "model_parts" / key_of(lane)
    shared.mkdir(parents=True)
    (shared / shared_part.FAILED).write_text("SystemExit: ngspice failed on stage.sp\n")
    result = model.part(str(lane), 0.7, 1.0, 0.15e-15)
    assert calls == [str(lane / model.PART_FOLDER)]
    assert result["codes"] == CODES
    out = capsys.readouterr().out
    assert "failed (SystemExit: ngspice failed on stage.sp)" in out
    assert f"made by this bench in {lane / model.PART_FOLDER}" in out
    assert not (shared / shared_part.DONE).exists()
