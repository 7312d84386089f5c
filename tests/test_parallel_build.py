# ==============================================================================
# test_parallel_build.py     Two block layouts built at once
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

TARGETS = ["gds-trimcap", "gds-aafnet"]
ROUNDS = 10
TAIL_LINES = 40
TIMEOUT_S = 600


def checked_environment():
    environment = dict(os.environ)
    environment.setdefault("PYTHON_EXE", "/opt/eda/bin/python3")
    environment.setdefault("PDK_ROOT", "/opt/pdk")

    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    kit = Path(environment["PDK_ROOT"]) / "ihp-sg13g2"
    if not kit.is_dir():
        pytest.fail(f"no PDK at {kit}; set PDK_ROOT")
    python = Path(environment["PYTHON_EXE"])
    if not (python.is_file() and os.access(python, os.X_OK)):
        pytest.fail(f"PYTHON_EXE {python} is not an executable file")

    # The copy's Makefile must find every requirement in the Python running
    # this test, or it would build a virtual environment of its own.
    environment["PATH"] = os.pathsep.join([str(Path(sys.executable).parent), environment.get("PATH", "")])

    # A make that runs pytest hands down its jobserver, which the inner make must not join.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    return environment


def copy_tree(target):
    listing = subprocess.run(["git", "-C", str(ROOT), "ls-files", "-z"], capture_output=True, text=True)
    if listing.returncode != 0:
        pytest.fail(f"git ls-files failed in {ROOT}: {listing.stderr.strip()}")
    for name in listing.stdout.split("\0"):
        source = ROOT / name
        if not name or name.startswith("build/") or not source.is_file():
            continue
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target / name)


def test_two_blocks_build_at_once(tmp_path):
    environment = checked_environment()
    copy_tree(tmp_path)

    for round_number in range(1, ROUNDS + 1):
        shutil.rmtree(tmp_path / "build", ignore_errors=True)
        try:
            run = subprocess.run(["make", "-j2", *TARGETS], cwd=tmp_path, env=environment,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                 timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired as timeout:
            output = timeout.stdout or ""
            if isinstance(output, bytes):
                output = output.decode(errors="replace")
            tail = "\n".join(output.splitlines()[-TAIL_LINES:])
            pytest.fail(f"round {round_number}: make {' '.join(TARGETS)} ran past {TIMEOUT_S} s\n{tail}")
        if run.returncode != 0:
            tail = "\n".join(run.stdout.splitlines()[-TAIL_LINES:])
            pytest.fail(f"round {round_number}: make -j2 {' '.join(TARGETS)} exited {run.returncode}\n{tail}")

        for target in TARGETS:
            block = target.removeprefix("gds-")
            assert (tmp_path / f"build/gds/{block}.gds").is_file(), f"round {round_number}: no {block}.gds"
