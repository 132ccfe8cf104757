# ----------------------------------------------------------------------------
# test_build.py  cell list and recipe lookup of the Makefile
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

from exsumma import block

ROOT = Path(__file__).resolve().parents[1]


def project_copy(tmp_path, cells):
    for name in ("Makefile", "exsumma"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, tmp_path / name)
    for name, recipe in cells.items():
        folder = tmp_path / "cells" / name
        folder.mkdir(parents=True)
        if recipe:
            shutil.copy(recipe, folder / "layout.py")
    return tmp_path


def make(folder, *arguments):
    return subprocess.run(["make", f"PYTHON={sys.executable}", *arguments], cwd=folder,
                          capture_output=True, text=True, timeout=300)


def test_every_cell_folder_is_drawn(tmp_path):
    recipe = ROOT / "tests" / "cases" / "inverter_pair" / "layout.py"
    folder = project_copy(tmp_path, {"exs_fa_one": recipe, "exs_ha_two": recipe})
    result = make(folder, "-n", "build/gds/exs_fa_one.gds")
    assert result.returncode == 0, result.stderr
    commands = [line for line in result.stdout.splitlines() if "exsumma.layout" in line]
    assert len(commands) == 1
    assert "cells/exs_fa_one" in commands[0] and "cells/exs_ha_two" in commands[0]


def test_folder_without_recipe_fails(tmp_path):
    recipe = ROOT / "tests" / "cases" / "inverter_pair" / "layout.py"
    folder = project_copy(tmp_path, {"exs_fa_one": recipe, "exs_ha_two": None})
    result = make(folder, "build/gds/exs_fa_one.gds")
    assert result.returncode != 0
    assert "cells/exs_ha_two" in result.stderr and "layout.py" in result.stderr
    assert not (folder / "build" / "gds").exists() or not list((folder / "build" / "gds").iterdir())


def test_make_writes_the_rtl_of_an_added_adder(tmp_path):
    # the case record of exs_fa_con_n_1 has Liberty, unlike the committed one
    folder = project_copy(tmp_path, {})
    added = ROOT / "tests" / "cases" / "registry" / "pair" / "exs_fa_con_n_1" / "cell.toml"
    for record in sorted((ROOT / "cells").glob("*/cell.toml")):
        (folder / "cells" / record.parent.name).mkdir(parents=True)
        shutil.copy(added if record.parent.name == added.parent.name else record, folder / "cells" / record.parent.name)
    result = make(folder, "build/block/exs_demo.v")
    assert result.returncode == 0, result.stderr
    text = (folder / "build" / "block" / "exs_demo.v").read_text()
    assert sorted(set(block.instances(text))) == ["exs_fa_con_n_1", "exs_fa_mirror_1", "exs_fa_mirror_2"]
    assert (folder / "build" / "block" / "cells").read_text().split() == \
        ["exs_fa_con_n_1", "exs_fa_mirror_1", "exs_fa_mirror_2"]
