import glob
import os
import subprocess

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def dry_run(target):
    done = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_signoff_runs_every_configuration():
    configurations = [os.path.relpath(path, ROOT) for path in glob.glob(os.path.join(ROOT, "signoff", "*.toml"))
                      if not path.endswith(".limits.toml")]
    commands = dry_run("signoff")
    assert len(configurations) >= 2
    for configuration in configurations:
        assert f" {configuration} " in commands or f" {configuration};" in commands
    assert ".limits.toml" not in commands


def test_tests_build_the_logic_netlist_first():
    assert "flow/logic_netlist.py" in dry_run("test")
