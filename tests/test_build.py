# ----------------------------------------------------------------------------
# test_build.py : Makefile source lists and the fault builds' sizes
# ----------------------------------------------------------------------------
import ast
import json
import shutil
import subprocess

import pytest

from conftest import MAPS, ROOT
from pipsah import maps, schematic, sizing

SIZES = ROOT / "build" / "sizes.json"
ARRAYS = [ROOT / "build" / "netlist" / f"{name}.spice" for name in ("tha_hold", "tha_out", "tha_boost")]


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def module_file(name):
    path = ROOT.joinpath(*name.split("."))
    if path.with_suffix(".py").is_file():
        return path.with_suffix(".py")
    if (path / "__init__.py").is_file():
        return path / "__init__.py"
    return None


def closure(module):
    # the package's files that importing the module reads
    seen, waiting = set(), [module]
    while waiting:
        name = waiting.pop()
        path = module_file(name)
        if path is None or path in seen:
            continue
        seen.add(path)
        parts = name.split(".")
        waiting += [".".join(parts[:count]) for count in range(1, len(parts))]
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == "pipsah":
                waiting.append(node.module)
                waiting += [f"{node.module}.{alias.name}" for alias in node.names]
            elif isinstance(node, ast.Import):
                waiting += [alias.name for alias in node.names if alias.name.split(".")[0] == "pipsah"]
    return {str(path.relative_to(ROOT)) for path in seen}


def make_variable(tmp_path, name):
    helper = tmp_path / "show.mk"
    helper.write_text(f"include {ROOT / 'Makefile'}\nshow:\n\t@echo $({name})\n")
    done = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "-f", str(helper), "show"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return set(done.stdout.split())


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make first")
    return path


# ----------------------------------------------------------------------------
# Source lists
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("variable, module", [
    ("MIM_SOURCES", "pipsah.prims.mim"),
    ("MOS_SOURCES", "pipsah.prims.mos"),
    ("RES_SOURCES", "pipsah.prims.res"),
    ("RENDER", "pipsah.schematic"),
    ("SIZING", "pipsah.sizing"),
])
def test_source_list_is_the_import_closure(tmp_path, variable, module):
    listed = make_variable(tmp_path, variable)
    found = closure(module)
    assert listed == found, f"{variable}: missing {sorted(found - listed)}, extra {sorted(listed - found)}"


def test_closure_leaves_out_what_is_not_imported():
    # the helper itself: the sizing imports neither the resistor string
    # nor the beat-frequency module, and the MiM compiler not the MOS one
    assert not {"pipsah/fmcw.py", "pipsah/prims/res.py"} & closure("pipsah.sizing")
    assert "pipsah/prims/mos.py" not in closure("pipsah.prims.mim")


# ----------------------------------------------------------------------------
# Sizes of a fault's copy
# ----------------------------------------------------------------------------
def test_design_values_render_the_built_block(tmp_path, kit):
    # without a patch, the block made from the design values alone equals
    # the one made from the whole sizing
    quick = tmp_path / "sizes.json"
    quick.write_text(json.dumps(sizing.design_sizes()))
    arrays = [built(path) for path in ARRAYS]
    full = schematic.render(ROOT / "schematic" / "pipsah_tha.spice.j2", [built(SIZES)], arrays, kit)
    alone = schematic.render(ROOT / "schematic" / "pipsah_tha.spice.j2", [quick], arrays, kit)
    assert alone == full


def test_design_values_follow_a_map(tmp_path):
    for name in ("tha_hold", "tha_out"):
        shutil.copy(MAPS / f"{name}.map", tmp_path)
    (tmp_path / "tha_boost.map").write_text("DDDD\nDAAD\nDAAD\nDAAD\nDDDD\n")
    values = sizing.design_sizes(tmp_path)["values"]
    assert values["cb_units"] == 6
    assert values["cs_units"] == maps.load(MAPS / "tha_hold.map").count("A")


def test_design_values_refuse_a_garbled_map(tmp_path):
    for name in ("tha_hold", "tha_out"):
        shutil.copy(MAPS / f"{name}.map", tmp_path)
    (tmp_path / "tha_boost.map").write_text("DDDD\nDA?D\nDDDD\n")
    with pytest.raises(maps.MapError):
        sizing.design_sizes(tmp_path)


def test_design_values_command_line(tmp_path):
    out = tmp_path / "sizes.json"
    assert sizing.main(["--design-values", "--sizes", str(out), "--runs", str(tmp_path / "runs")]) == 0
    written = json.loads(out.read_text())
    assert written["generated by"] == "python -m pipsah.sizing --design-values"
    assert {key: written["values"][key] for key in sizing.DESIGN} == sizing.DESIGN
    assert not (tmp_path / "runs").exists()
