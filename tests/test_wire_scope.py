import subprocess
import sys

from calef import cli, config
from calef.wires import run


def test_ci_scope_names_the_mission_cells_it_does_not_run():
    cfg = config.load()
    sample = cli.cells_of(cfg, "ci")
    assert run.not_run(cfg, sample) == [c for c in cfg["cells"]["mission"] if c not in sample]
    assert set(run.not_run(cfg, sample)) | set(sample) == set(cfg["cells"]["mission"])
    assert run.not_run(cfg, cli.cells_of(cfg, "built")) == []


def test_stage_fails_naming_a_missing_input(tmp_path):
    # a build with no idsat.csv: the stage stops before any simulation and names the file
    build = tmp_path / "build"
    (build / "data").mkdir(parents=True)
    code = ("import sys; from pathlib import Path; from calef import config; from calef.wires import run; "
            "cfg = config.load(); run.run(cfg, config.corner(cfg, 'tt'), ['inv_2'], 1, Path(sys.argv[1]))")
    done = subprocess.run([sys.executable, "-c", code, str(build)], capture_output=True, text=True)
    assert done.returncode != 0
    assert f"{build / 'data' / 'idsat.csv'}: not found" in done.stderr
    assert not (build / "runs").exists()
