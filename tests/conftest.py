import pytest

BENCH_VDD = 1.8


# A post script's folder and supply, as signoff sets them
@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(BENCH_VDD))
    return tmp_path
