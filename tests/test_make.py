"""Make: missing tools, and targets named alone."""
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


# Each file target that make builds, and the step of its own recipe.
TARGETS = {
    "build/views/sizes.toml": "-m picketcells.sizing",
    "build/views/netlist/pk_sense_amp.spice": "pk_sense_amp.sch",
    "build/views/netlist/pk_bitcell_6t.spice": "pk_bitcell_6t.sch",
    "build/views/netlist/pk_fault_detector.spice": "pk_fault_detector.sch",
    "build/gds/pk_sense_amp.gds": "picketcells/cells/sense_amp.py",
    "build/gds/pk_bitcell_6t.gds": "picketcells/cells/bitcell.py",
    "build/gds/pk_fault_detector.gds": "picketcells/cells/fault_detector.py",
    "build/lef/pk_sense_amp.lef": "PK_CELL=pk_sense_amp",
    "build/lef/pk_bitcell_6t.lef": "PK_CELL=pk_bitcell_6t",
    "build/lef/pk_fault_detector.lef": "PK_CELL=pk_fault_detector",
    "build/extracted/pk_bitcell_6t.spice": "signoff extract",
    "build/views/bitline_load.spice": "-m picketcells.load",
}
# Steps that must come before a target's own step, when the target reads what they make
BEFORE = {
    "build/gds/": ["-m picketcells.sizing"],
    "build/lef/": ["-m picketcells.sizing", "-r picketcells/cells/"],
    "build/views/netlist/": ["-m picketcells.sizing"],
    "build/extracted/": ["-m picketcells.sizing", "picketcells/cells/bitcell.py"],
    "build/views/bitline_load": ["-m picketcells.sizing", "picketcells/cells/bitcell.py", "signoff extract"],
}


def fresh_copy(tmp_path):
    """The committed sources in a clean folder, with their times kept."""
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True)
    work = tmp_path / "work"
    for name in files.stdout.splitlines():
        src = os.path.join(ROOT, name)
        if not os.path.isfile(src):
            continue
        dst = work / name
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, dst)
    return work


def first_line(lines, text, target):
    found = [i for i, line in enumerate(lines) if text in line]
    assert found, f"make -n {target} shows no step with {text!r}"
    return found[0]


@pytest.mark.parametrize("target", sorted(TARGETS))
def test_a_named_target_plans_what_it_reads_first(target, tmp_path):
    work = fresh_copy(tmp_path)
    print(f"make -n {target} on a fresh copy")
    run = make("-n", target, cwd=work)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    own = first_line(lines, TARGETS[target], target)
    for prefix, steps in BEFORE.items():
        if target.startswith(prefix):
            for step in steps:
                assert first_line(lines, step, target) < own, f"{step!r} is not planned before {target}"


def test_the_order_check_finds_a_step_out_of_place():
    lines = ["klayout -zz -r picketcells/cells/sense_amp.py", "python -m picketcells.sizing --out build/views"]
    assert first_line(lines, "-m picketcells.sizing", "x") > first_line(lines, TARGETS["build/gds/pk_sense_amp.gds"], "x")
    with pytest.raises(AssertionError, match="no step"):
        first_line(lines, "signoff extract", "x")


def test_a_named_gds_builds_alone_in_a_clean_folder(tmp_path):
    """The Python environments are linked from this checkout's build, so that no package is fetched."""
    for env in ("build/venv/installed", "build/klayout-py/installed"):
        if not os.path.isfile(os.path.join(ROOT, env)):
            pytest.fail(f"{env} is missing: run make in {ROOT} first")
    work = fresh_copy(tmp_path)
    (work / "build").mkdir()
    for env in ("venv", "klayout-py"):
        (work / "build" / env).symlink_to(os.path.join(ROOT, "build", env))
    keep = ["-o", "build/venv/installed", "-o", "build/klayout-py/installed"]
    print("make build/gds/pk_sense_amp.gds in a clean folder")
    run = make(*keep, "build/gds/pk_sense_amp.gds", cwd=work)
    assert run.returncode == 0, run.stderr
    assert (work / "build/gds/pk_sense_amp.gds").stat().st_size > 0
    assert make(*keep, "-q", "build/gds/pk_sense_amp.gds", cwd=work).returncode == 0
    print("a newer sizes file makes the GDS out of date")
    sizes = work / "build/views/sizes.toml"
    later = os.stat(work / "build/gds/pk_sense_amp.gds").st_mtime + 10
    os.utime(sizes, (later, later))
    assert make(*keep, "-q", "build/gds/pk_sense_amp.gds", cwd=work).returncode == 1
