import pytest

from benches import ngspice_cpu


def stat_line(pid, name, parent, user, system):
    fields = ["S", str(parent)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 10
    return f"{pid} ({name}) " + " ".join(fields) + "\n"


def proc_tree(tmp_path, processes):
    for pid, name, parent, user, system in processes:
        (tmp_path / str(pid)).mkdir()
        (tmp_path / str(pid) / "stat").write_text(stat_line(pid, name, parent, user, system))
    return tmp_path


def test_stat_fields_add_user_and_system_ticks():
    assert ngspice_cpu.stat_fields(stat_line(7, "ngspice", 3, 150, 50)) == ("ngspice", 3, 200)


def test_stat_fields_keep_a_name_with_spaces_and_brackets():
    assert ngspice_cpu.stat_fields(stat_line(7, "a (b) c", 3, 1, 2)) == ("a (b) c", 3, 3)


def test_the_nearest_ngspice_ancestor_is_read(tmp_path):
    proc = proc_tree(tmp_path, [(40, "python3", 30, 5, 1), (30, "sh", 20, 0, 0),
                                (20, "ngspice", 10, 900, 100), (10, "ngspice", 1, 7, 7)])
    assert ngspice_cpu.ngspice_ticks(40, proc) == 1000


def test_no_ngspice_ancestor_fails(tmp_path):
    proc = proc_tree(tmp_path, [(40, "python3", 30, 5, 1), (30, "sh", 1, 0, 0)])
    with pytest.raises(LookupError):
        ngspice_cpu.ngspice_ticks(40, proc)


def test_garbled_stat_fails(tmp_path):
    (tmp_path / "40").mkdir()
    (tmp_path / "40" / "stat").write_text("40 (ngspice) S\n")
    with pytest.raises(IndexError):
        ngspice_cpu.ngspice_ticks(40, tmp_path)
    with pytest.raises(FileNotFoundError):
        ngspice_cpu.ngspice_ticks(41, tmp_path)
