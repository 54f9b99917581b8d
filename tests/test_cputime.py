"""CPU time table of the sign-off runs"""

import pytest

from thresh import cputime


def test_run_folders_map_to_their_bench():
    assert cputime.bench_of("bei_thresh/spec/linearity/ss_cold_s3") == ("bei_thresh", "linearity")
    assert cputime.bench_of("bei_thresh/spec/loop/tt") == ("bei_thresh", "loop")
    assert cputime.bench_of("thresh_array/drc/magic") == ("thresh_array", "drc")


def test_report_sums_processes(tmp_path, capsys):
    table = tmp_path / "cpu.tsv"
    table.write_text("configuration\tbench\tprocesses\tcpu_s\n"
                     "bei_thresh\tloop\t3\t150.0\nbei_thresh\tlinearity\t126\t5000.5\n")
    cputime.report(table)
    last = capsys.readouterr().out.strip().splitlines()[-1].split()
    assert last == ["total", "129", "5150.5"]


def test_empty_table_fails(tmp_path):
    table = tmp_path / "cpu.tsv"
    table.write_text("configuration\tbench\tprocesses\tcpu_s\n")
    with pytest.raises(SystemExit):
        cputime.report(table)


def test_own_process_is_seen(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "bei_thresh" / "spec" / "loop").mkdir(parents=True)
    monkeypatch.chdir(tmp_path / "bei_thresh" / "spec" / "loop")
    found = cputime.processes(str(tmp_path))
    assert ("bei_thresh", "loop") in {cputime.bench_of(folder) for folder, _ in found.values()}
