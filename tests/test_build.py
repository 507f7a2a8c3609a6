# ----------------------------------------------------------------------------
# test_build.py : Makefile source lists and the fault builds' sizes
# ----------------------------------------------------------------------------
import ast
import json
import shutil
import subprocess
from pathlib import Path

import jinja2
import pytest

from conftest import MAPS, ROOT
from pipsah import maps, schematic, sizing

SIZES = ROOT / "build" / "sizes.json"
BLOCK = ROOT / "build" / "netlist" / "pipsah_tha.spice"
ARRAYS = {name: ROOT / "build" / "netlist" / f"{name}.spice" for name in ("tha_hold", "tha_out", "tha_boost")}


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


def prerequisites(target):
    # what make's database lists for the target
    done = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "-pnq", target],
                          capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.startswith(f"{target}:")]
    assert lines, done.stderr
    return {word for line in lines for word in line.split(":", 1)[1].split()}


def loaded(monkeypatch, action):
    # the templates that Jinja reads while the action runs
    names, original = set(), jinja2.FileSystemLoader.get_source

    def get_source(self, environment, template):
        source = original(self, environment, template)
        names.add(str(Path(source[1]).relative_to(ROOT)))
        return source

    monkeypatch.setattr(jinja2.FileSystemLoader, "get_source", get_source)
    action()
    return names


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


def test_sizes_depend_on_every_template_the_sizing_renders(monkeypatch, kit):
    read = loaded(monkeypatch, lambda: sizing.design_netlist(kit))
    assert read == {"schematic/pipsah_tha.spice.j2", "schematic/logic.spice.j2",
                    *(f"schematic/{cell}.spice.j2" for cell in schematic.CELLS)}
    assert read <= prerequisites("build/sizes.json")


@pytest.mark.parametrize("cell", [*schematic.CELLS, "pipsah_tha"])
def test_netlist_depends_on_its_templates(monkeypatch, kit, cell):
    read = loaded(monkeypatch, lambda: schematic.render_text(
        schematic.TEMPLATES / f"{cell}.spice.j2", sizing.DESIGN, kit, "the design values"))
    assert read <= prerequisites(f"build/netlist/{cell}.spice")
    assert ("schematic/logic.spice.j2" in read) == (cell in ("tha_bootstrap", "tha_clock"))


def test_block_holds_each_cell_once():
    # the block's netlist is made of the cell netlists and the arrays, each
    # cell netlist with the arrays it holds
    needed = prerequisites("build/netlist/pipsah_tha.spice")
    parts = [f"build/netlist/{name}.spice" for name in [*schematic.CELLS, *schematic.ARRAYS]]
    assert set(parts) <= needed
    assert "build/netlist/tha_boost.spice" in prerequisites("build/netlist/tha_bootstrap.spice")
    text = built(BLOCK).read_text()
    for name in ["pipsah_tha", *schematic.CELLS, *schematic.ARRAYS, "tha_boost"]:
        assert text.count(f".subckt {name} ") == 1, name


@pytest.mark.parametrize("cell", ["tha_bootstrap", "tha_gates", "tha_clock", "tha_rail"])
def test_drawn_cell_depends_on_its_sources(tmp_path, cell):
    # the rule of a cell's GDS lists its netlist and every file its
    # command imports, and make builds it as one of the layouts
    needed = prerequisites(f"build/gds/{cell}.gds")
    assert f"build/netlist/{cell}.spice" in needed
    assert closure(f"pipsah.block.{cell.removeprefix('tha_')}") <= needed
    assert f"build/gds/{cell}.gds" in make_variable(tmp_path, "LAYOUTS")


def test_closure_leaves_out_what_is_not_imported():
    # the helper itself: the sizing imports neither the ring check nor the
    # beat-frequency module, and the MiM compiler not the MOS one
    assert not {"pipsah/fmcw.py", "pipsah/checks/rings.py"} & closure("pipsah.sizing")
    assert "pipsah/prims/mos.py" not in closure("pipsah.prims.mim")


# ----------------------------------------------------------------------------
# Sizes of a fault's copy
# ----------------------------------------------------------------------------
def test_design_values_render_the_built_block(kit):
    # without a patch, the block made from the design values alone equals
    # the one made from the whole sizing, the one make built, and the one
    # the sizing's design runs simulate
    arrays = {name: built(path).read_text() for name, path in ARRAYS.items()}
    full = schematic.block_text(schematic.load_sizes(built(SIZES)), kit, "the sizes", arrays)
    alone = schematic.block_text(sizing.design_sizes()["values"], kit, "the design values", arrays)
    assert alone == full == built(BLOCK).read_text() == sizing.design_netlist(kit)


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
