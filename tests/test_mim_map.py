# ----------------------------------------------------------------------------
# test_mim_map.py : maps a MiM array accepts or refuses
# ----------------------------------------------------------------------------
import pytest

from conftest import CASES, MAPS, REAL_MAPS
from pipsah import maps
from pipsah.prims import mim


@pytest.mark.parametrize("name", REAL_MAPS)
def test_real_map_accepted(name):
    mim.check_map(maps.load(MAPS / f"{name}.map"))


@pytest.mark.parametrize("name, line, says", [
    ("group_c.map", 5, "not C"),
    ("only_a.map", 4, "both groups A and B"),
    ("open_ring.map", 5, "ring of dummy units"),
])
def test_map_refused(name, line, says):
    path = CASES / name
    with pytest.raises(maps.MapError) as caught:
        mim.check_map(maps.load(path))
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert says in str(caught.value)
