import sys
from pathlib import Path

from tb import simulation

ROOT = Path(__file__).resolve().parents[1]


def test_project_root_leads_the_path_for_the_runner(monkeypatch):
    benches = str(ROOT / "benches")
    monkeypatch.setattr(sys, "path", [benches, "/elsewhere", str(ROOT), benches])
    with simulation.project_first():
        assert sys.path[0] == str(ROOT)
        assert sys.path.count(str(ROOT)) == 1
        assert sys.path.index(benches) > 0
    assert sys.path == [benches, "/elsewhere", str(ROOT), benches]


def test_path_is_restored_after_an_error(monkeypatch):
    monkeypatch.setattr(sys, "path", ["/a", "/b"])
    try:
        with simulation.project_first():
            raise RuntimeError("stop")
    except RuntimeError:
        pass
    assert sys.path == ["/a", "/b"]
