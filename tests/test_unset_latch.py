import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "unset_latch.patch"
MARGINS = ("write_margin_mv", "read_snm_mv")
HOLD = ("last_row_t90_ns",)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the latch checks cannot be shown to work")
    return path


def copy_project(target):
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    for name in listed.stdout.decode().split("\0"):
        if name and (ROOT / name).is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target / name)
    # the tile benches simulate the drawn array, whose GDS is built, never committed
    tool("klayout")
    built = subprocess.run(["make", "layout"], cwd=target, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return target


def simulate(project, bench):
    out = f"build/{bench}_tt"
    command = [tool("signoff"), "sim", "signoff/tile.toml", bench, "--corner", "tt", "-j", "1",
               "--out", out]
    if bench == "margins":
        command += ["--samples", "0"]
    result = subprocess.run(command, cwd=project, capture_output=True, text=True)
    log = project / out / "spec" / bench / "tt" / "run.log"
    assert log.is_file(), result.stdout + result.stderr
    return result.stdout + result.stderr, log.read_text()


def printed(names, log, summary):
    return [name for name in names if re.search(rf"^{name} = \S+", log, re.M) or f"{name}=" in summary]


# Each copy builds the layout, so a module's tests share their copies.
@pytest.fixture(scope="module")
def intact(tmp_path_factory):
    tool("ngspice")
    return copy_project(tmp_path_factory.mktemp("intact"))


def patched_copy(target, patch):
    tool("ngspice")
    project = copy_project(target)
    applied = subprocess.run([tool("patch"), "-p1", "--batch", "-i", str(patch)], cwd=project,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return project


@pytest.fixture(scope="module")
def unset(tmp_path_factory):
    return patched_copy(tmp_path_factory.mktemp("unset"), PATCH)


def test_intact_margins_print_their_figures(intact):
    summary, log = simulate(intact, "margins")
    assert printed(MARGINS, log, summary) == list(MARGINS), summary
    assert "checks failed: 0" in log


def test_unset_latch_stops_the_margins(unset):
    summary, log = simulate(unset, "margins")
    assert printed(MARGINS, log, summary) == [], summary
    assert "latch does not hold a one at the first point" in log
    assert "latch does not hold a zero at the first point" in log


def test_unset_latch_stops_the_hold_bench(unset):
    summary, log = simulate(unset, "hold")
    assert printed(HOLD, log, summary) == [], summary
    assert "latches not holding ones: 1" in log
    assert "measures failed: 0" in log
