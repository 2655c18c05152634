from pathlib import Path

from tcam import build
from tcam.cli import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN_SIZES = ROOT / "design" / "sizes.toml"


def error_lines(capsys):
    captured = capsys.readouterr()
    assert captured.out == ""
    return captured.err.splitlines()


def test_other_kit(tmp_path, capsys):
    assert main(["build", "--sizes", str(CASES / "sizes_nokit.toml"), "--out", str(tmp_path)]) == 2
    lines = error_lines(capsys)
    assert len(lines) == 1
    assert lines[0].startswith("tcam: error: ") and "nokit" in lines[0]
    assert not any(tmp_path.iterdir())


def test_missing_sizes(tmp_path, capsys):
    assert main(["build", "--sizes", str(tmp_path / "absent.toml"), "--out", str(tmp_path)]) == 2
    lines = error_lines(capsys)
    assert len(lines) == 1 and "does not exist" in lines[0]


def test_garbled_sizes(tmp_path, capsys):
    assert main(["build", "--sizes", str(CASES / "sizes_garbled.toml"), "--out", str(tmp_path)]) == 2
    lines = error_lines(capsys)
    assert len(lines) == 1 and "not valid TOML" in lines[0]


def test_usage_errors(capsys):
    assert main([]) == 2
    assert main(["build", "--colour"]) == 2
    assert main(["erase"]) == 2


def test_full_build(tmp_path, capsys):
    assert hasattr(build, "write_layouts"), "tcam.build has no write_layouts"
    assert main(["build", "--sizes", str(DESIGN_SIZES), "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    names = ("tcam_cell", "tcam_dummy", "tcam_tile", "tcam_core")
    expected = [tmp_path / "spice" / f"{name}.spice" for name in names]
    expected += [tmp_path / "gds" / f"{name}.gds" for name in names]
    expected.append(tmp_path / "spice" / "periphery.spice")
    assert sorted(printed) == sorted(str(path) for path in expected)
    for path in expected:
        assert path.stat().st_size > 0


def test_size_refuses_negative_generations(capsys):
    assert main(["size", "--generations", "-1"]) == 2
    assert "give 0 or more" in capsys.readouterr().err


def test_size_refuses_no_study_generations(capsys):
    assert main(["size", "--generations", "0", "--study-generations", "0"]) == 2
    assert "give 1 or more" in capsys.readouterr().err
