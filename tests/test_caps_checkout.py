# ---------------------------------------------------------------------------
# test_caps_checkout.py  benches run from a checkout path with capitals
# ---------------------------------------------------------------------------
"""ngspice lowercases most .control lines, so a restore that took the checkout's
path through them fails under a folder named with capitals. The project's
files (tracked, or new and not ignored, as they stand in the work tree) are
copied under CapsCheck/HopBias, built there, and the main job (func) and the
shortest command bench (tc, about 25 s at tt against 36 s for model and 80 s
for trim) run there at tt; each must print its figure, with the resistor TC
restored."""

import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/hopbias.toml"
RESTORED = re.compile(r"restore_tc: tc1 (\S+) tc2 (\S+) dtemp (\S+); (\S+) reads back")


def project_files():
    done = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, f"git cannot list the project's files: {done.stderr}"
    names = [name for name in done.stdout.split("\0") if name]
    assert "benches/restore_tc.inc" in names and CONFIG in names
    return names


def copy_tree(tmp_path):
    tree = tmp_path / "CapsCheck" / "HopBias"
    for name in project_files():
        source = ROOT / name
        if source.is_file():
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tree / name)
    assert not Path(str(tree).lower()).exists()
    return tree


def run(tree, *command, timeout):
    done = subprocess.run(list(command), cwd=tree, capture_output=True, text=True, timeout=timeout,
                          stdin=subprocess.DEVNULL)
    return done.returncode, done.stdout + done.stderr


def figure(output, bench, name):
    found = re.findall(rf"(?m)^{bench} tt: .*\b{name}=(\S+?)(?:,|$)", output)
    assert len(found) == 1, f"{bench} printed no single {name}:\n{output[-3000:]}"
    value = float(found[0])
    assert math.isfinite(value)
    return value


def restored_in(path):
    """A run's log shows the body TC restored (kit tc1 below 0, reference moved by 2 C)."""
    log = path.read_text(errors="replace")
    restored = RESTORED.search(log)
    assert restored and float(restored[1]) < 0 and float(restored[3]) == 2.0, f"{path}:\n{log[-3000:]}"


def test_main_job_and_a_command_bench_under_capitals(tmp_path):
    tree = copy_tree(tmp_path)
    status, log = run(tree, "make", "netlist", "layout", timeout=600)
    assert status == 0, log[-3000:]

    status, output = run(tree, "signoff", "sim", CONFIG, "func", "--corner", "tt", timeout=900)
    assert status == 0 and "not measured" not in output, output[-3000:]
    assert figure(output, "func", "imean_na") > 0
    restored_in(tree / "build/signoff/hopbias.sim.func/spec/func/tt/run.log")

    status, output = run(tree, "signoff", "sim", CONFIG, "tc", "--corner", "tt", timeout=1800)
    assert status == 0 and "not measured" not in output, output[-3000:]
    assert figure(output, "tc", "tc_ppm") > 0
    assert figure(output, "tc", "code") in range(16)
    for deck in ("search", "temps"):
        restored_in(tree / "build/signoff/hopbias.sim.tc/spec/tc/tt" / deck / "run.log")
