"""Make targets on a fresh clone: each target that simulates the channel builds the core's GDS first."""
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Recipes that simulate with the channel's configurations, whose decks extract the drawn core
SIMULATES = re.compile(r"\$\(SIM\)|\$\(CONFIGS\)|crossings\.toml|model_records\.py")


def recipe_targets(makefile_text):
    """Named targets whose recipe simulates the channel, read from the Makefile's rules. Pattern
    rules and variable names are reached through a named target, which is checked instead."""
    targets, current = set(), None
    for line in makefile_text.splitlines():
        rule = re.match(r"^([A-Za-z0-9_.$()/%-]+)\s*:(?!=)", line)
        if rule:
            current = rule[1]
        elif line.startswith("\t") and current and SIMULATES.search(line):
            if not re.search(r"[%$]", current):
                targets.add(current)
    return targets


def fresh_copy(tmp_path):
    """The tracked files alone, as a clone has them."""
    listed = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in listed.stdout.splitlines():
        source = ROOT / name
        if source.is_file():
            target = tmp_path / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return tmp_path


def dry_run(clone, target):
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    done = subprocess.run(["make", "-n", target], cwd=clone, capture_output=True, text=True,
                          env=env, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout.splitlines()


def first(lines, pattern):
    for k, line in enumerate(lines):
        if re.search(pattern, line):
            return k
    return None


def test_targets_are_found():
    targets = recipe_targets((ROOT / "Makefile").read_text())
    print(f"make targets that simulate the channel: {sorted(targets)}")
    assert {"channel", "signoff", "crossings", "selftest-mismatch"} <= targets


def test_rule_reader_on_a_known_makefile():
    text = ("a: b\n\t$(SIM) channel\nb:\n\techo b\nc := 1\nd: e\n\tsignoff run $(CONFIGS)\n"
            "out/%.log:\n\tsignoff sim crossings.toml x\n")
    assert recipe_targets(text) == {"a", "d"}


@pytest.mark.parametrize("target", sorted(recipe_targets((ROOT / "Makefile").read_text())))
def test_core_gds_before_simulation(tmp_path, target):
    assert shutil.which("make") and shutil.which("git"), "make and git are needed"
    clone = fresh_copy(tmp_path)
    assert not (clone / "build").exists()
    lines = dry_run(clone, target)
    print(f"make -n {target}: {len(lines)} lines")

    # the core's GDS comes from Magic, before any signoff command
    magic = first(lines, r"\bmagic\b.*ca_core\.tcl")
    simulation = first(lines, r"\bsignoff (sim|run)\b|model_records\.py")
    assert simulation is not None, f"make -n {target} runs no simulation"
    assert magic is not None, f"make -n {target} does not build build/layout/ca_core.gds"
    assert magic < simulation, f"make -n {target} simulates before the GDS is built"
