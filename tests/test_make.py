"""Make stops on a missing tool."""
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOLS = ["klayout", "xschem", "ngspice", "magic", "netgen", "signoff"]


def make(*args, path=None, cwd=ROOT):
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    if path is not None:
        env["PATH"] = path
    return subprocess.run(["make", *args], cwd=cwd, env=env, capture_output=True, text=True,
                          timeout=120)


def path_without(tool, tmp_path):
    """A PATH of links to every tool but one, then the system's folders."""
    links = tmp_path / "bin"
    links.mkdir()
    for name in TOOLS + ["python3"]:
        if name == tool:
            continue
        found = shutil.which(name)
        if found is None:
            pytest.fail(f"{name} is not on PATH")
        (links / name).symlink_to(found)
    return f"{links}:/usr/bin:/bin"


def executable(path, text):
    path.write_text(text)
    path.chmod(0o755)
    return path


def test_dry_run_passes_with_every_tool():
    run = make("-n", "sizes")
    assert run.returncode == 0, run.stderr
    assert "must provide" not in run.stderr


@pytest.mark.parametrize("tool", ["ngspice", "magic", "netgen", "signoff"])
def test_a_missing_tool_stops_make_in_one_line(tool, tmp_path):
    run = make("-n", "all", path=path_without(tool, tmp_path))
    assert run.returncode != 0
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1, run.stderr
    assert f"must provide {tool} on PATH" in lines[0]


@pytest.mark.parametrize("variable, message", [
    ("KLAYOUT", "must provide {} on PATH"),
    ("XSCHEM", "must provide {} on PATH"),
    ("PDK_ROOT", "IHP SG13G2 kit at {}/ihp-sg13g2"),
])
def test_a_missing_program_or_kit_is_named(variable, message, tmp_path):
    nokit = tmp_path / "nokit"
    if variable == "PDK_ROOT":
        nokit.mkdir()
    run = make("-n", "all", f"{variable}={nokit}")
    assert run.returncode != 0
    assert message.format(nokit) in run.stderr


def test_clean_needs_no_tool(tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    shutil.copy(os.path.join(ROOT, "Makefile"), work)
    shutil.copytree(os.path.join(ROOT, "mk"), work / "mk")
    (work / "build").mkdir()
    run = make("clean", path=path_without("ngspice", tmp_path), cwd=work)
    assert run.returncode == 0, run.stderr
    assert not (work / "build").exists()


def test_klayout_python_without_an_interpreter_fails(tmp_path):
    klayout = executable(tmp_path / "klayout", "#!/bin/sh\necho /nowhere/bin/python3.13\n")
    target = tmp_path / "klayout-py"
    run = make(f"KLAYOUT={klayout}", f"KLAYOUT_PY={target}", f"{target}/installed")
    assert run.returncode != 0
    assert "KLayout's Python interpreter was not found (/nowhere/bin/python3.13)" in run.stderr
    assert not target.exists()


def test_klayout_python_without_pip_fails(tmp_path):
    python = executable(tmp_path / "python3.13", "#!/bin/sh\nexit 1\n")
    klayout = executable(tmp_path / "klayout", f"#!/bin/sh\necho {python}\n")
    target = tmp_path / "klayout-py"
    run = make(f"KLAYOUT={klayout}", f"KLAYOUT_PY={target}", f"{target}/installed")
    assert run.returncode != 0
    assert f"KLayout's Python ({python}) has no pip" in run.stderr
    assert not target.exists()
