import hashlib
import os

import numpy as np
import pytest

from ifaged.spice.cache import Cache, CacheError, deck_key, point_key
from ifaged.spice.deck import DeckError, file_digest, included_files

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
VERSION = "ngspice-45"

DECK = """* nokit_dff testbench
.lib "models/corners.lib" tt
* .include nokit_missing.sp
.INCLUDE dut.sp
xdut clk d q vgnd vnb vpb vpwr nokit_dff
.end
"""

DUT = """.include "models/inner cells.spice"
.subckt nokit_dff clk d q vgnd vnb vpb vpwr
xinv d q vgnd vnb vpb vpwr nokit_inv
.ends
"""

INNER = """.subckt nokit_inv a y vgnd vnb vpb vpwr
r1 a y 100
.ends
"""

LIBRARY = """.lib tt
.inc 'parameters_tt.spice'
.endl tt
.lib ff
.param corner=2
.endl ff
"""

PARAMETERS = ".param corner=1\n"


@pytest.fixture
def tree(tmp_path):
    (tmp_path / "models").mkdir()
    files = {
        "dut.sp": DUT,
        "models/inner cells.spice": INNER,
        "models/corners.lib": LIBRARY,
        "models/parameters_tt.spice": PARAMETERS,
    }
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    return tmp_path


def key(base, deck=DECK, spiceinit=SPICEINIT, version=VERSION):
    return deck_key(deck, spiceinit, version, base)


def edit(path, old, new):
    text = path.read_text()
    assert len(old) == len(new) and old in text
    path.write_text(text.replace(old, new, 1))


# included files

def test_every_included_file_is_found(tree):
    found = included_files(DECK, tree)
    assert sorted(found) == sorted([
        tree / "dut.sp",
        tree / "models" / "inner cells.spice",
        tree / "models" / "corners.lib",
        tree / "models" / "parameters_tt.spice",
    ])
    assert len(found) == len(set(found))


def test_include_cycle_ends(tmp_path):
    (tmp_path / "a.sp").write_text(".include b.sp\n")
    (tmp_path / "b.sp").write_text(".include a.sp\n")
    assert included_files(".include a.sp\n", tmp_path) == [tmp_path / "a.sp", tmp_path / "b.sp"]


def test_absolute_include_ignores_base(tree, tmp_path_factory):
    elsewhere = tmp_path_factory.mktemp("elsewhere")
    deck = f".include {tree / 'dut.sp'}\n"
    assert tree / "dut.sp" in included_files(deck, elsewhere)


@pytest.mark.parametrize("name", [
    "dut.sp", "models/inner cells.spice", "models/corners.lib", "models/parameters_tt.spice"])
def test_missing_included_file_fails(tree, name):
    (tree / name).unlink()
    with pytest.raises(DeckError):
        key(tree)


def test_relative_include_is_read_from_base(tree, tmp_path_factory):
    with pytest.raises(DeckError):
        key(tmp_path_factory.mktemp("empty"))


def test_file_digest_is_sha256_of_the_contents(tree):
    path = tree / "dut.sp"
    assert file_digest(path) == hashlib.sha256(DUT.encode()).hexdigest()


# deck key

def test_same_deck_and_files_give_the_same_key(tree):
    first = key(tree)
    assert key(tree) == first
    (tree / "dut.sp").write_text(DUT)
    assert key(tree) == first


@pytest.mark.parametrize("name, old, new", [
    ("dut.sp", "nokit_inv", "nokit_inw"),
    ("models/inner cells.spice", "100", "101"),
    ("models/corners.lib", "corner=2", "corner=3"),
    ("models/parameters_tt.spice", "corner=1", "corner=4"),
])
def test_one_character_in_an_included_file_changes_the_key(tree, name, old, new):
    before = key(tree)
    edit(tree / name, old, new)
    assert key(tree) != before


def test_edit_that_keeps_the_modification_time_changes_the_key(tree):
    path = tree / "models" / "inner cells.spice"
    before = key(tree)
    times = path.stat()
    edit(path, "100", "101")
    os.utime(path, ns=(times.st_atime_ns, times.st_mtime_ns))
    assert key(tree) != before


def test_a_copy_of_the_tree_gives_the_same_key(tree, tmp_path_factory):
    import shutil
    copy = tmp_path_factory.mktemp("copy") / "tree"
    shutil.copytree(tree, copy)
    assert key(copy) == key(tree)
    absolute = DECK.replace(".INCLUDE dut.sp", f".INCLUDE {{}}")
    assert key(tree, absolute.format(tree / "dut.sp")) == key(copy, absolute.format(copy / "dut.sp"))


def test_two_files_that_swap_contents_change_the_key(tree):
    deck = ".include dut.sp\n.include other.sp\n"
    (tree / "other.sp").write_text(INNER)
    before = key(tree, deck)
    (tree / "dut.sp").write_text(INNER)
    (tree / "other.sp").write_text(DUT)
    assert key(tree, deck) != before


@pytest.mark.parametrize("change", [
    {"deck": DECK.replace("xdut clk", "xdut clK")},
    {"spiceinit": SPICEINIT.replace("=1", "=2")},
    {"version": "ngspice-44"},
])
def test_deck_spiceinit_and_version_change_the_key(tree, change):
    assert key(tree, **change) != key(tree)


# point key

ALTERS = ["alter @vd[pwl] = [ 0 0 1 0 ]", "alter cload_q = 1.000000e-15", "tran 1e-12 4e-09 0 1e-11"]


def test_same_alters_give_the_same_point_key():
    assert point_key("deck", list(ALTERS)) == point_key("deck", ALTERS)


@pytest.mark.parametrize("alters", [
    ALTERS[:1] + ["alter cload_q = 1.000000e-14"] + ALTERS[2:],
    ALTERS[:-1],
    ALTERS + [""],
    ALTERS[1:] + ALTERS[:1],
    ["".join(ALTERS)],
])
def test_changed_alters_change_the_point_key(alters):
    assert point_key("deck", alters) != point_key("deck", ALTERS)


def test_deck_key_changes_the_point_key():
    assert point_key("deck1", ALTERS) != point_key("deck2", ALTERS)


# staged cache

def files_under(root):
    return sorted(path for path in root.rglob("*") if path.is_file())


def run(first=0.0, count=5):
    return {"time": np.linspace(first, first + 4e-9, count), "v(q)": np.linspace(0.0, 1.8, count)}


def same(left, right):
    return left.keys() == right.keys() and all(np.array_equal(left[k], right[k]) for k in left)


def test_each_run_is_on_disk_as_it_is_put(tmp_path):
    cache = Cache(tmp_path / "cache")
    cache.put("ab12", run())
    assert files_under(tmp_path) == [tmp_path / "cache" / "ab" / "ab12.npz"]
    cache.put("cd34", run(1e-9, 7))
    other = Cache(tmp_path / "cache")
    assert same(other.get("ab12"), run())
    assert same(other.get("cd34"), run(1e-9, 7))
    assert cache.written == 2


def test_stored_vectors_keep_full_precision(tmp_path):
    cache = Cache(tmp_path / "cache")
    times = np.array([0.0, 1.0000000000001e-9, 1.0000000000002e-9])
    cache.put("ab12", {"time": times})
    assert np.array_equal(Cache(tmp_path / "cache").get("ab12")["time"], times)


def test_a_get_cannot_change_the_stored_run(tmp_path):
    cache = Cache(tmp_path / "cache")
    cache.put("ab12", run())
    cache.get("ab12")["v(q)"][0] = 9.0
    assert same(cache.get("ab12"), run())


def test_no_partial_file_is_left_beside_an_entry(tmp_path):
    cache = Cache(tmp_path / "cache")
    cache.put("ab12", run())
    cache.put("ab12", run(2e-9))
    assert files_under(tmp_path) == [tmp_path / "cache" / "ab" / "ab12.npz"]
    assert same(Cache(tmp_path / "cache").get("ab12"), run(2e-9))


@pytest.mark.parametrize("value", [
    {"delay": 1e-10},
    {"time": np.array([[0.0, 1.0]])},
    {"time": np.array(["0", "1"])},
    {},
    [np.zeros(3)],
])
def test_value_that_is_not_simulator_vectors_is_refused(tmp_path, value):
    cache = Cache(tmp_path / "cache")
    with pytest.raises(TypeError):
        cache.put("ab12", value)
    assert files_under(tmp_path) == []


@pytest.mark.parametrize("content", [b"", b"not a zip file", b"PK\x03\x04garbled"])
def test_garbled_entry_fails_naming_the_file(tmp_path, content):
    path = tmp_path / "cache" / "ab" / "ab12.npz"
    path.parent.mkdir(parents=True)
    path.write_bytes(content)
    with pytest.raises(CacheError, match="ab12.npz"):
        Cache(tmp_path / "cache").get("ab12")


def test_hits_count_runs_read_back(tmp_path):
    cache = Cache(tmp_path / "cache")
    assert cache.get("ab12") is None
    cache.put("ab12", run())
    cache.get("ab12")
    cache.get("ab12")
    assert cache.hits == 2
