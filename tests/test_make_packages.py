import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_packages(tmp_path, installed, user_id):
    """make packages with dpkg-query and id replaced: `installed` lists the packages present"""
    tools = tmp_path / "bin"
    tools.mkdir()
    query = tools / "dpkg-query"
    query.write_text("#!/bin/sh\nfor last; do :; done\ncase \" %s \" in *\" $last \"*) printf 'install ok installed';; "
                     "*) exit 1;; esac\n" % " ".join(installed))
    identity = tools / "id"
    identity.write_text("#!/bin/sh\necho %d\n" % user_id)
    for script in (query, identity):
        script.chmod(0o755)
    return subprocess.run(["make", "-s", "--no-print-directory", "packages"], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "PATH": f"{tools}:{os.environ['PATH']}"})


def listed_packages():
    for line in (ROOT / "Makefile").read_text().splitlines():
        if line.startswith("debian_packages :="):
            return line.split(":=", 1)[1].split()
    raise AssertionError("the Makefile lists no debian_packages")


def test_nothing_missing_passes(tmp_path):
    result = run_packages(tmp_path, listed_packages(), 1000)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == ""


def test_missing_package_without_root_names_the_command(tmp_path):
    present = [package for package in listed_packages() if package != "rsync"]
    result = run_packages(tmp_path, present, 1000)
    assert result.returncode != 0
    assert "missing Debian packages; run: sudo apt-get install rsync" in result.stdout
